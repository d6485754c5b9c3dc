* ALRIC tspc_div8, CML-to-CMOS converter and resettable TSPC divide-by-8

* inverter with junction areas from its widths
.subckt tspc_div8_inv vdd vss in out wn=0.42 wp=0.84 l=0.15
XMN out in vss vss sky130_fd_pr__nfet_01v8 L={l} W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L={l} W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tspc_div8_inv


* TSPC toggle stage, q toggles on every rising clk edge
* While rst is high the stage is set (x = 0, y = 1, qb = 0, q = 1) with the clock
* running or stopped in either phase. The pull-up of x is cut during reset to avoid
* fighting the clear device, because the fed-back qb = 0 would otherwise charge x.
.subckt tspc_div8_stage vdd vss clk rst rst_n q

* input latch, x = not qb while clk is low
* three pfets in series, 1.2 um each so x still charges within a half period at ss
XMP1 cut rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMP2 stack qb cut vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMP3 x clk stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN1 x qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clears x in reset, minimum as its pull-up is cut
XMN2 x rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge stage, y = not x while clk is high
* 0.84 um, twice the minimum for the series pull-down
XMP4 y clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3 y x foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 foot clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* holds y high in reset when clk is stopped high, minimum as nothing fights it
XMP5 y rst_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage, qb = not y while clk is high
* 1.2 um pull-up to match the two 0.84 um nfets in series
XMP6 qb y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN5 qb clk tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN6 tail y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clears qb in reset, qb is dynamic while clk is low, minimum as y = 1 turns off XMP6
XMN7 qb rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter, minimum, drives the next stage clock (about 6 fF)
Xout vdd vss qb q tspc_div8_inv wn=0.42 wp=0.84
.ends tspc_div8_stage


* release delay after the top's retime flop
* Part of it is a res_high_po into gate capacitance, which moves less over the corners
* than an inverter chain of the same delay.
.subckt tspc_div8_delay vdd vss in out
Xfirst vdd vss in slowb tspc_div8_inv
* about 2 kOhm
XR slowb slow vss sky130_fd_pr__res_high_po W=0.35 L=2
* about 30 fF together, nmos and pmos keep the load even over the swing
XCN vss slow vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP vdd slow vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the three stages' rst_n gates and the reset inverter
Xsecond vdd vss slow out tspc_div8_inv wn=0.84 wp=1.68
.ends tspc_div8_delay


.subckt tspc_div8 vdd vss inp inn rst_n fb

* mid-rail reference, a shorted copy of the input inverters at half width and current
* A feedback resistor across each input inverter would need about 300 kOhm (Miller
* divides it by the gain), which is over 300 um of res_high_po. A replica and a
* 41 kOhm bias resistor give the same operating point with a short resistor.
Xreplica vdd vss mid mid tspc_div8_inv wn=0.63 wp=1.26

* input coupling, about 53 fF, passes 0.86 of the swing to the gate
XCP inp gatep sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN inn gaten sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* about 41 kOhm, high-pass near 65 MHz with the gate node
XRP mid gatep vss sky130_fd_pr__res_high_po w=0.35 l=40
XRN mid gaten vss sky130_fd_pr__res_high_po w=0.35 l=40

* input inverters biased at their trip point
* sized for jitter, about 0.5 ps rms an edge from .noise at the trip point,
* which leaves the input at 8.5 fF (tt)
Xampp vdd vss gatep ampp tspc_div8_inv wn=1.26 wp=2.52
Xampn vdd vss gaten ampn tspc_div8_inv wn=1.26 wp=2.52

* second inverters, weak cross-coupled pair aligns their crossings
* keepers at minimum width and double length, about a fifth of the second inverters
Xsqp vdd vss ampp sqp tspc_div8_inv wn=0.84 wp=1.68
Xsqn vdd vss ampn sqn tspc_div8_inv wn=0.84 wp=1.68
Xkeepp vdd vss sqp sqn tspc_div8_inv wn=0.42 wp=0.42 l=0.3
Xkeepn vdd vss sqn sqp tspc_div8_inv wn=0.42 wp=0.42 l=0.3

* clock driver for about 9 fF of stage-1 clock gates and wire
* The matching inverter on sqp keeps both sides equally loaded.
Xckdrv vdd vss sqn ck tspc_div8_inv wn=0.84 wp=1.68
Xckdummy vdd vss sqp ckdummy tspc_div8_inv wn=0.84 wp=1.68

* reset release delayed
* A relock starts with the held frequency error, whose tail on the loop's slow pole
* cancels that of a late start. In model sweeps the worst relock over the 640 MHz phase
* and the pull range was least with the count starting 0.6 to 0.7 ns after the release
* at tt and ss, and the relock was tuned with the count starting 0.48 ns (tt) and
* 0.69 ns (ss) after the reference edge. rst_n now comes from the top's retime flop,
* whose clock to output is 0.21 ns at tt, 0.30 ns at ss and 0.16 ns at ff, so this delay
* was shortened to keep the start from the reference edge. The clear of the stages
* follows the reference edge by 0.59 ns at tt, 0.82 ns at ss and 0.45 ns at ff, against
* 0.60, 0.74 and 0.49 ns from rst_n before. The flop slows more at ss than the delay
* can give back, so ss starts about 0.08 ns later than it was tuned for.
Xrelease vdd vss rst_n rst_n_late tspc_div8_delay

* reset, active high copy for the nfet clears, sized for six gates across the block
Xrstinv vdd vss rst_n_late rst tspc_div8_inv wn=0.84 wp=1.68

* ripple divide-by-8, every stage set in reset
* Reset holds q1 = q2 = q3 = 1, which is the state just after an fb rising edge. After
* the release, fb falls at the 4th and rises at the 8th rising edge of ck, so the first
* fb edge arrives one reference period after rst_n_late. fb is high during reset.
Xstage1 vdd vss ck rst rst_n_late q1 tspc_div8_stage
Xstage2 vdd vss q1 rst rst_n_late q2 tspc_div8_stage
Xstage3 vdd vss q2 rst rst_n_late q3 tspc_div8_stage

* output buffer, 1 um / 2 um last stage for 10 fF plus a kit cell input (100 ps edges)
Xbuf1 vdd vss q3 q3b tspc_div8_inv wn=0.42 wp=0.84
Xbuf2 vdd vss q3b fb tspc_div8_inv wn=1 wp=2

* wire loads (estimate)
Cw_gatep gatep vss 1f
Cw_gaten gaten vss 1f
Cw_mid mid vss 2f
Cw_ck ck vss 3f
Cw_rst rst vss 5f
Cw_rst_n rst_n vss 2f
Cw_rst_n_late rst_n_late vss 5f
Cw_q1 q1 vss 2f
Cw_q2 q2 vss 2f
Cw_q3 q3 vss 1f
Cw_fb fb vss 3f
.ends tspc_div8

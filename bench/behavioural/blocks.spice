* ALRIC behavioural blocks, same names and ports as circuits/

* Internal logic runs on nodes normalised to 0..1 V against node 0, so the
* latches below work the same at every supply.
.func logic(x) {0.5*(1+tanh(8*(x-0.5)))}
.func level(x, hi, lo) {(x-lo)/(hi-lo)}
.func rail(x) {tanh(max(x, 0)/0.1)}

* clocked latch
* Transparent while clk is high (or low with low=1), regenerative while opaque,
* forced to the reset value while rst is high. clk and rst must arrive as
* sharp 0..1 levels. Squashing them in here as well costs run time, since
* ngspice expands every function call into each derivative.
.subckt logic_latch d clk rst q params: tau=10p low=0 invert=0 reset=0
Cq q 0 1p
Bq 0 q I = {1p/tau}*((1-v(rst))*(({low}+({1-2*low})*v(clk))*({invert}+({1-2*invert})*v(d))
+ + ({1-low}-({1-2*low})*v(clk))*logic(v(q))) + v(rst)*({reset}) - v(q))
.ends logic_latch

* rising-edge toggle stage
.subckt logic_toggle clk rst q params: reset=0
Bclock c 0 V = logic(v(clk))
Xmaster q c rst m logic_latch low=1 invert=1 reset={reset}
Xslave m c rst q logic_latch reset={reset}
.ends logic_toggle

* delay and edge shaper
* The line is driven by a buffer and terminated in its own impedance, so
* nothing reflects and the latch feeding it is not loaded. The RC edge after
* it keeps every output edge wider than the time step, because a sharper edge
* through the pump moves its charge by a few ps of phase from cycle to cycle.
.subckt logic_delay in out params: delay=100p rise=20p
Bin a 0 V = v(in)
Tline a 0 line 0 Z0=50 TD={delay}
Rterm line 0 50
Bshape 0 out I = {1p/rise}*(v(line)-v(out))
Cshape out 0 1p
.ends logic_delay

* phase-frequency detector
.subckt pfd vdd vss ref fb rst arm up upb dn dnb hold wide late params: delay=0.3n reset_delay=0.2n window=1n
Bref r 0 V = logic(level(v(ref), v(vdd), v(vss)))
Bfb f 0 V = logic(level(v(fb), v(vdd), v(vss)))
Brst x 0 V = logic(level(v(rst), v(vdd), v(vss)))
Vone one 0 1

Xup_master one r clear up_m logic_latch low=1
Xup_slave up_m r clear up_q logic_latch
Xdn_master one f clear dn_m logic_latch low=1
Xdn_slave dn_m f clear dn_q logic_latch

* delayed reset
Bboth both 0 V = logic(v(up_q))*logic(v(dn_q))
Xreset both both_late logic_delay delay={reset_delay}
Bclear clear 0 V = max(v(x), logic(v(both_late)))

* output stage delay
Xup_out up_q up_late logic_delay delay={delay}
Xdn_out dn_q dn_late logic_delay delay={delay}
Bup up vss V = (v(vdd)-v(vss))*v(up_late)
Bupb upb vss V = (v(vdd)-v(vss))*(1-v(up_late))
Bdn dn vss V = (v(vdd)-v(vss))*v(dn_late)
Bdnb dnb vss V = (v(vdd)-v(vss))*(1-v(dn_late))

* hold on a missing ref edge
* dn is sampled after its output delay, so an fb edge sees the state left by
* the previous fb edge. Every ref edge sets up_q, which clears hold.
Bhold_clear hold_clear 0 V = max(v(x), logic(v(up_q)))
Xhold_master dn_late f hold_clear hold_m logic_latch low=1
Xhold_slave hold_m f hold_clear hold_q logic_latch
Bhold hold vss V = (v(vdd)-v(vss))*logic(v(hold_q))

* phase window
* Each flop state is sampled once more after its own edge, delayed by the
* window plus the reset delay, so wide holds for one cycle.
Xref_window r ref_late logic_delay delay={window+reset_delay}
Xfb_window f fb_late logic_delay delay={window+reset_delay}
Xwide_up_master up_q ref_late x wide_up_m logic_latch low=1
Xwide_up_slave wide_up_m ref_late x wide_up logic_latch
Xwide_dn_master dn_q fb_late x wide_dn_m logic_latch low=1
Xwide_dn_slave wide_dn_m fb_late x wide_dn logic_latch
Bwide wide vss V = (v(vdd)-v(vss))*max(logic(v(wide_up)), logic(v(wide_dn)))

* race sampler
* While armed, each fb edge stores early = !up_q; while not, it keeps early.
* rst clears early, so late is high from the reset until the armed edge.
Barm a 0 V = logic(level(v(arm), v(vdd), v(vss)))
Brace_d race_d 0 V = v(a)*(1-logic(v(up_q))) + (1-v(a))*logic(v(early))
Xrace_master race_d f x race_m logic_latch low=1
Xrace_slave race_m f x early logic_latch
Blate late vss V = (v(vdd)-v(vss))*(1-logic(v(early)))
.ends pfd

* charge pump
.subckt chargepump vdd vss up upb dn dnb en hold icp0 icp1 icp2 icp3 icp4 icp5 ib vctrl vc1 params: lsb=4.17u
Rib vdd ib 35k
Bcode code 0 V = u(v(icp0)-v(vdd)/2) + 2*u(v(icp1)-v(vdd)/2) + 4*u(v(icp2)-v(vdd)/2)
+ + 8*u(v(icp3)-v(vdd)/2) + 16*u(v(icp4)-v(vdd)/2) + 32*u(v(icp5)-v(vdd)/2)
Bgate gate 0 V = logic(level(v(en), v(vdd), v(vss)))*(1-logic(level(v(hold), v(vdd), v(vss))))

* pump current with soft compliance
* The switch fractions follow the edges of up and dn linearly, so the charge
* of a pulse is exact to within the edge shape, which is the same for both.
Bpump vss vctrl I = v(gate)*v(code)*{lsb}*(
+ 0.5*(1+(v(up)-v(upb))/(v(vdd)-v(vss)))*rail(v(vdd)-v(vctrl)-0.1)
+ - 0.5*(1+(v(dn)-v(dnb))/(v(vdd)-v(vss)))*rail(v(vctrl)-v(vss)-0.1))
.ends chargepump

* loop filter
.subckt loopfilter vdd vss vctrl vc1 vcal rsel0 rsel1 rsel2 rsel3 rsel4 preset params: unit=0.9k c1=50p c2=1.3p
Bcode code 0 V = u(v(rsel0)-v(vdd)/2) + 2*u(v(rsel1)-v(vdd)/2) + 4*u(v(rsel2)-v(vdd)/2)
+ + 8*u(v(rsel3)-v(vdd)/2) + 16*u(v(rsel4)-v(vdd)/2)
Bzero vctrl vc1 I = (v(vctrl)-v(vc1))/({unit}*max(v(code), 1))
C1 vc1 vss {c1}
C2 vctrl vss {c2}

* preset switches
Bpreset_ctrl vctrl vcal I = logic(level(v(preset), v(vdd), v(vss)))*(v(vctrl)-v(vcal))/200
Bpreset_c1 vc1 vcal I = logic(level(v(preset), v(vdd), v(vss)))*(v(vc1)-v(vcal))/200
.ends loopfilter

* LC oscillator
* Only the offset from f0 is integrated (in cycles, on a 1 nF node), and f0 is
* applied through time, so the phase node stays small and keeps its accuracy.
.subckt vco vdd vss vctrl band0 band1 band2 band3 ib tail_fast lp ln lct params: f0=2.56g kvco=150meg v0=0.9 band=8 step=24meg amp=0.5 vcm=0.6
Rib vdd ib 35k
Bcode code 0 V = u(v(band0)-v(vdd)/2) + 2*u(v(band1)-v(vdd)/2) + 4*u(v(band2)-v(vdd)/2) + 8*u(v(band3)-v(vdd)/2)
Boffset 0 phase I = 1n*({kvco}*(v(vctrl)-{v0}) - {step}*(v(code)-{band}))
Cphase phase 0 1n
Bp lp vss V = {vcm} + {amp}*sin(2*pi*({f0}*time + v(phase)))
Bn ln vss V = {vcm} - {amp}*sin(2*pi*({f0}*time + v(phase)))
Bct lct vss V = {vcm}
.ends vco

* CML divide by 4
.subckt cml_div4 vdd vss inp inn ib outp outn
Rib vdd ib 35k
Bclock clock 0 V = 0.5*(1+tanh((v(inp)-v(inn))/0.15))
Vlow low 0 0
Xfirst clock low half logic_toggle
Xsecond half low quarter logic_toggle
Boutp outp vss V = v(vdd)-v(vss)-0.6+0.5*v(quarter)
Boutn outn vss V = v(vdd)-v(vss)-0.6+0.5*(1-v(quarter))
.ends cml_div4

* TSPC divide by 8
* The reset state is count 4, so fb is high in reset, falls on the fourth
* input edge after release and first rises on the eighth.
.subckt tspc_div8 vdd vss inp inn rst_n fb params: delay=1.7n
Bclock clock 0 V = 0.5*(1+tanh((v(inp)-v(inn))/0.15))
Breset x 0 V = 1-logic(level(v(rst_n), v(vdd), v(vss)))
Bclock2 clock2 0 V = 1-v(bit0)
Bclock3 clock3 0 V = 1-v(bit1)
Xbit0 clock x bit0 logic_toggle reset=0
Xbit1 clock2 x bit1 logic_toggle reset=0
Xbit2 clock3 x bit2 logic_toggle reset=1
Xout bit2 late logic_delay delay={delay}
Bfb fb vss V = (v(vdd)-v(vss))*v(late)
.ends tspc_div8

* output buffer
.subckt outbuf vdd vss inp inn ib out
Rib vdd ib 35k
Bout out vss V = (v(vdd)-v(vss))*0.5*(1+tanh((v(inp)-v(inn))/0.15))
.ends outbuf

* bias
.subckt bias vdd vss en ib_cp ib_vco ib_div ib_buf vcal params: vcal=0.9
Bon on 0 V = logic(level(v(en), v(vdd), v(vss)))
Bcp ib_cp vss I = 20u*v(on)
Bvco ib_vco vss I = 20u*v(on)
Bdiv ib_div vss I = 20u*v(on)
Bbuf ib_buf vss I = 20u*v(on)
Bvcal vcal vss V = {vcal}*v(on)
.ends bias

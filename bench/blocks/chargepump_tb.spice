* chargepump testbench: Iup and Idn against vctrl, hold leakage, charge per cycle into the loop filter
.include ../../build/blocks/corner.spice
.include ../../build/blocks/standard_cells.spice
.include ../../circuits/chargepump.spice
.include ../../circuits/loopfilter.spice

.param tref=12.5n tpulse=200p tdiff=100p tstart=20n

* supplies
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vcal vcal 0 0.9

* Two runs: pulses first, then one run for the ramps at codes 38, 16 and 63 (0 to 42 us)
* and the hold levels (42 to 43 us). A .dc sweep needs gmin stepping at every point here.
Vhi hi_in 0 {vdd}
Vlo lo_in 0 0
Vc0 c0_in 0 pwl(0 0 28u 0 28.01u {vdd})
Vc12 c12_in 0 pwl(0 {vdd} 14u {vdd} 14.01u 0 28u 0 28.01u {vdd})
Vc4 c4_in 0 pwl(0 0 14u 0 14.01u {vdd})
Vc5 c5_in 0 pwl(0 {vdd} 14u {vdd} 14.01u 0 28u 0 28.01u {vdd})
Vhold hold_in 0 pwl(0 0 42u 0 42.01u {vdd})
XBHI hi_in 0 0 vlogic vlogic hi sky130_fd_sc_hd__buf_2
XBLO lo_in 0 0 vlogic vlogic lo sky130_fd_sc_hd__buf_2
XBC0 c0_in 0 0 vlogic vlogic c0 sky130_fd_sc_hd__buf_2
XBC12 c12_in 0 0 vlogic vlogic c12 sky130_fd_sc_hd__buf_2
XBC4 c4_in 0 0 vlogic vlogic c4 sky130_fd_sc_hd__buf_2
XBC5 c5_in 0 0 vlogic vlogic c5 sky130_fd_sc_hd__buf_2
XBH hold_in 0 0 vlogic vlogic hold sky130_fd_sc_hd__buf_2

* compliance: up on (a) and dn on (b), vctrl and vc1 moved together at 0.1 V/us
* The ramp is slow because the cascode drains follow vctrl and their charge shows up as current.
Vsw sw 0 pwl(0 0.2 14u 1.6 28u 0.2 42u 1.6 42.01u 0.4 42.3u 0.4 42.31u 0.9 42.6u 0.9 42.61u 1.3 43u 1.3)
Vua sw ua 0
Vub sw ub 0
Iba iba 0 20u
Ibb ibb 0 20u
XUA vdd 0 hi lo lo hi hi hold c0 c12 c12 c0 c4 c5 iba ua sw chargepump
XUB vdd 0 lo hi hi lo hi hold c0 c12 c12 c0 c4 c5 ibb ub sw chargepump

* 200 ps pulses at 80 MHz, equal (e) and up 100 ps longer (d), code 38, R code 16
Vupe upe_in 0 pulse(0 {vdd} {tstart} 50p 50p {tpulse} {tref})
Vupbe upbe_in 0 pulse({vdd} 0 {tstart} 50p 50p {tpulse} {tref})
Vupd upd_in 0 pulse(0 {vdd} {tstart} 50p 50p {tpulse+tdiff} {tref})
Vupbd upbd_in 0 pulse({vdd} 0 {tstart} 50p 50p {tpulse+tdiff} {tref})
Vdn dn_in 0 pulse(0 {vdd} {tstart} 50p 50p {tpulse} {tref})
Vdnb dnb_in 0 pulse({vdd} 0 {tstart} 50p 50p {tpulse} {tref})
Vpre pre_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
XBUE upe_in 0 0 vlogic vlogic upe sky130_fd_sc_hd__buf_2
XBUBE upbe_in 0 0 vlogic vlogic upbe sky130_fd_sc_hd__buf_2
XBDE dn_in 0 0 vlogic vlogic dne sky130_fd_sc_hd__buf_2
XBDBE dnb_in 0 0 vlogic vlogic dnbe sky130_fd_sc_hd__buf_2
XBUD upd_in 0 0 vlogic vlogic upd sky130_fd_sc_hd__buf_2
XBUBD upbd_in 0 0 vlogic vlogic upbd sky130_fd_sc_hd__buf_2
XBDD dn_in 0 0 vlogic vlogic dnd sky130_fd_sc_hd__buf_2
XBDBD dnb_in 0 0 vlogic vlogic dnbd sky130_fd_sc_hd__buf_2
XBPRE pre_in 0 0 vlogic vlogic preset sky130_fd_sc_hd__buf_2

Vdde vdd dde 0
Ibe ibe 0 20u
Vqe pe fe 0
XPE dde 0 upe upbe dne dnbe hi lo lo hi hi lo lo hi ibe pe c1e chargepump
XFE vdd 0 fe c1e vcal lo lo lo lo hi preset loopfilter

Ibd ibd 0 20u
Vqd pd fd 0
XPD vdd 0 upd upbd dnd dnbd hi lo lo hi hi lo lo hi ibd pd c1d chargepump
XFD vdd 0 fd c1d vcal lo lo lo lo hi preset loopfilter

* Gear, because trapezoidal ringing on the capacitive vctrl node biases the charge integral.
.option method=gear

.control
set noaskquit

echo "== pulses at code 38: charge per cycle (fC), cycles 6 to 10"
tran 5p 145n 0 20p
meas tran qe integ i(vqe) from=82.5n to=145n
meas tran qd integ i(vqd) from=82.5n to=145n
meas tran isup avg i(vdde) from=82.5n to=145n
meas tran rep_max max v(xpe.rep) from=82.5n to=145n
meas tran rep_min min v(xpe.rep) from=82.5n to=145n
let q_equal_fc = qe / 5 * 1e15
let q_diff_fc = qd / 5 * 1e15
let supply_ua = isup * 1e6
print q_equal_fc q_diff_fc supply_ua

* pulses off for the slow run
alter @vupe[pulse] = [ 0 0 20n 50p 50p 200p 1 ]
alter @vupd[pulse] = [ 0 0 20n 50p 50p 300p 1 ]
alter @vdn[pulse] = [ 0 0 20n 50p 50p 200p 1 ]
alter @vupbe[pulse] = [ 1.8 1.8 20n 50p 50p 200p 1 ]
alter @vupbd[pulse] = [ 1.8 1.8 20n 50p 50p 300p 1 ]
alter @vdnb[pulse] = [ 1.8 1.8 20n 50p 50p 200p 1 ]
tran 10n 43u 0 50n
let iup = -i(vua) * 1e6
let idn = i(vub) * 1e6
* The small term keeps the first point, where both currents are zero, from dividing by zero.
let mis = (iup - idn) / (iup + idn + 1e-9) * 200
let vtop = v(vdd)[0] - 0.4

echo "== code 38 ramp: Iup, Idn (uA) and mismatch (%)"
meas tran iup38_0v4 find iup when v(sw)=0.4 rise=1
meas tran idn38_0v4 find idn when v(sw)=0.4 rise=1
meas tran iup38_0v65 find iup when v(sw)=0.65 rise=1
meas tran idn38_0v65 find idn when v(sw)=0.65 rise=1
meas tran iup38_0v75 find iup when v(sw)=0.75 rise=1
meas tran idn38_0v75 find idn when v(sw)=0.75 rise=1
meas tran iup38_0v9 find iup when v(sw)=0.9 rise=1
meas tran idn38_0v9 find idn when v(sw)=0.9 rise=1
meas tran iup38_0v95 find iup when v(sw)=0.95 rise=1
meas tran idn38_0v95 find idn when v(sw)=0.95 rise=1
meas tran iup38_top find iup when v(sw)=vtop rise=1
meas tran idn38_top find idn when v(sw)=vtop rise=1
meas tran t38a when v(sw)=0.4 rise=1
meas tran t38b when v(sw)=vtop rise=1
meas tran mis38_max max mis from=t38a to=t38b
meas tran mis38_min min mis from=t38a to=t38b

echo "== code 16 ramp"
meas tran iup16_0v4 find iup when v(sw)=0.4 fall=1
meas tran idn16_0v4 find idn when v(sw)=0.4 fall=1
meas tran iup16_0v9 find iup when v(sw)=0.9 fall=1
meas tran idn16_0v9 find idn when v(sw)=0.9 fall=1
meas tran iup16_top find iup when v(sw)=vtop fall=1
meas tran idn16_top find idn when v(sw)=vtop fall=1
meas tran t16a when v(sw)=vtop fall=1
meas tran t16b when v(sw)=0.4 fall=1
meas tran mis16_max max mis from=t16a to=t16b
meas tran mis16_min min mis from=t16a to=t16b

echo "== code 63 ramp"
meas tran iup63_0v4 find iup when v(sw)=0.4 rise=2
meas tran idn63_0v4 find idn when v(sw)=0.4 rise=2
meas tran iup63_0v9 find iup when v(sw)=0.9 rise=2
meas tran idn63_0v9 find idn when v(sw)=0.9 rise=2
meas tran iup63_top find iup when v(sw)=vtop rise=2
meas tran idn63_top find idn when v(sw)=vtop rise=2
meas tran t63a when v(sw)=0.4 rise=2
meas tran t63b when v(sw)=vtop rise=2
meas tran mis63_max max mis from=t63a to=t63b
meas tran mis63_min min mis from=t63a to=t63b

echo "== held pump at code 63: current into vctrl (pA) at 0.4, 0.9, 1.3 V"
let ileak = -i(vua) * 1e12
meas tran leak_0v4 find ileak at=42.29u
meas tran leak_0v9 find ileak at=42.59u
meas tran leak_1v3 find ileak at=42.99u
.endc
.end

* outbuf testbench, tank-like sine in, 100 fF CMOS out
.include ../../build/blocks/corner.spice
.include ../../circuits/outbuf.spice

.param fin=2.56G amp=0.5 vcm=0.6 vos=0 h2=0

Vdd vdd 0 {vdd}
Iib ib 0 20u

* tank drive through 50 Ohm, vos is a differential DC offset, h2 a common-mode second harmonic
Vsp srcp hp SIN({vcm+vos/2} {amp} {fin} 0 0 0)
Vsn srcn hp SIN({vcm-vos/2} {amp} {fin} 0 0 180)
Vh2 hp 0 SIN(0 {h2} {2*fin} 0 0 90)
Rsp srcp inp 50
Rsn srcn inn 50

XDUT vdd 0 inp inn ib out outbuf

Cload out 0 100f

.option method=trap
.tran 7.8p 30n 0 7.8p

.control
run

* frequency, duty, swing and supply over steady cycles
meas tran vsup avg v(vdd) from=10n to=30n
let vhalf = vsup / 2
meas tran t0 when v(out)=vhalf rise=1 td=10n
meas tran t20 when v(out)=vhalf rise=21 td=10n
meas tran t40 when v(out)=vhalf rise=41 td=10n
meas tran f0 when v(out)=vhalf fall=1 td=t0
meas tran f20 when v(out)=vhalf fall=1 td=t20
meas tran f40 when v(out)=vhalf fall=1 td=t40
let period = (t40 - t0) / 40
let fout_mhz = 1e-6 / period
let duty_pct = 100 * (f0 + f20 + f40 - t0 - t20 - t40) / (3 * period)
meas tran vmax max v(out) from=t0 to=t40
meas tran vmin min v(out) from=t0 to=t40
meas tran iavg avg i(vdd) from=t0 to=t40
let swing_ratio = (vmax - vmin) / vsup
let idd_ma = -1000 * iavg
meas tran vib avg v(ib) from=t0 to=t40
let ib_below_vdd = vsup - vib

* input capacitance and resistance per side from the input current
meas tran vinp avg v(inp) from=t0 to=t40
let vsine = v(srcp) - v(hp)
meas tran tz when vsine=vinp rise=1 td=t0
meas tran tz2 when vsine=vinp rise=26 td=t0
let wsrc = 2 * pi * 25 / (tz2 - tz)
let iin = (v(srcp) - v(inp)) / 50
let iq = iin * cos(wsrc * (time - tz))
let vq = (v(inp) - vinp) * sin(wsrc * (time - tz))
meas tran iqa integ iq from=tz to=tz2
meas tran vqa integ vq from=tz to=tz2
let ip = iin * sin(wsrc * (time - tz))
meas tran ipa integ ip from=tz to=tz2
let cin_ff = 1e15 * iqa / (vqa * wsrc)
let rin_kohm = 1e-3 * vqa / ipa
print fout_mhz duty_pct swing_ratio vmax vmin idd_ma cin_ff rin_kohm ib_below_vdd
.endc
.end

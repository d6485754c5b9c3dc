* cml_div4 testbench, tank-like sine in, 640 MHz CML out
.include ../../build/blocks/corner.spice
.include ../../circuits/cml_div4.spice

.param fin=2.56G amp=0.5 vcm=0.6

Vdd vdd 0 {vdd}
Iib ib 0 20u

* tank drive through 50 Ohm
Vsp srcp 0 SIN({vcm} {amp} {fin} 0 0 0)
Vsn srcn 0 SIN({vcm} {amp} {fin} 0 0 180)
Rsp srcp inp 50
Rsn srcn inn 50

XDUT vdd 0 inp inn ib outp outn cml_div4

* converter input of the TSPC divider
Clp outp 0 10f
Cln outn 0 10f

.option method=trap
.tran 7.8p 30n 0 7.8p

.control
run

* frequency, duty, swing and supply over steady cycles
meas tran t0 when v(outp)=v(outn) rise=1 td=10n
meas tran t1 when v(outp)=v(outn) rise=9 td=10n
meas tran tf when v(outp)=v(outn) fall=1 td=t0
let period = (t1 - t0) / 8
let fout_mhz = 1e-6 / period
let duty_pct = 100 * (tf - t0) / period
meas tran vmax max v(outp) from=t0 to=t1
meas tran vmin min v(outp) from=t0 to=t1
meas tran vavg avg v(outp) from=t0 to=t1
meas tran vsup avg v(vdd) from=t0 to=t1
meas tran iavg avg i(vdd) from=t0 to=t1
let swing_v = vmax - vmin
let cm_below_vdd = vsup - vavg
let idd_ma = -1000 * iavg
meas tran vib avg v(ib) from=t0 to=t1
let ib_below_vdd = vsup - vib

* input capacitance and resistance per side from the input current
meas tran vinp avg v(inp) from=t0 to=t1
meas tran tz when v(srcp)=vinp rise=1 td=t0
let iin = (v(srcp) - v(inp)) / 50
meas tran tz2 when v(srcp)=vinp rise=26 td=t0
let wsrc = 2 * pi * 25 / (tz2 - tz)
let iq = iin * cos(wsrc * (time - tz))
let vq = (v(inp) - vinp) * sin(wsrc * (time - tz))
meas tran iqa integ iq from=tz to=tz2
meas tran vqa integ vq from=tz to=tz2
let ip = iin * sin(wsrc * (time - tz))
meas tran ipa integ ip from=tz to=tz2
let cin_ff = 1e15 * iqa / (vqa * wsrc)
let rin_kohm = 1e-3 * vqa / ipa
print fout_mhz duty_pct swing_v vmax vmin cm_below_vdd idd_ma cin_ff rin_kohm ib_below_vdd
.endc
.end

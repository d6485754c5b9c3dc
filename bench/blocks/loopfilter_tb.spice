* loopfilter testbench: ladder R, preset settling, impedance at vctrl
.include ../../build/blocks/corner.spice
.include ../../build/blocks/standard_cells.spice
.include ../../circuits/loopfilter.spice

* supplies
Vdd vdd 0 {vdd}
Vcal vcal 0 0.9

* control bits through kit buffers
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 {vdd}
Vpre pre 0 pulse(0 {vdd} 10n 100p 100p 1 2)
XB0 b0 0 0 vdd vdd rsel0 sky130_fd_sc_hd__buf_2
XB1 b1 0 0 vdd vdd rsel1 sky130_fd_sc_hd__buf_2
XB2 b2 0 0 vdd vdd rsel2 sky130_fd_sc_hd__buf_2
XB3 b3 0 0 vdd vdd rsel3 sky130_fd_sc_hd__buf_2
XB4 b4 0 0 vdd vdd rsel4 sky130_fd_sc_hd__buf_2
XBP pre 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2

* ladder R: 10 mV across vctrl to vc1, swept over the common level
Vlev lev 0 0.9
Vdiff ra lev 0.01
Vra ra ar 0
Vrb lev br 0
Vcalr vcal calr 0
XR vdd 0 ar br calr rsel0 rsel1 rsel2 rsel3 rsel4 zero loopfilter
Vzero zero 0 0

* preset from 0 V, tied to vcal = 0.9 V at 10 ns
XP vdd 0 pc pv vcal rsel0 rsel1 rsel2 rsel3 rsel4 preset loopfilter

* impedance at vctrl: 1 A ac, held at 0.9 V dc through 1 GOhm
XZ vdd 0 zc zv vcal rsel0 rsel1 rsel2 rsel3 rsel4 zero loopfilter
Iac 0 zc dc 0 ac 1
Rdc zc lev 1G

.option method=trap
.ic v(pc)=0 v(pv)=0

.control
set wr_singlescale
echo "== R vs code (kOhm) at vctrl = 0.5, 0.9, 1.3 V"
let codes = vector(32)
let r05 = vector(32)
let r09 = vector(32)
let r13 = vector(32)
let code = 0
while code < 32
  let b = code
  let bit0 = b - 2*floor(b/2)
  let b = floor(b/2)
  let bit1 = b - 2*floor(b/2)
  let b = floor(b/2)
  let bit2 = b - 2*floor(b/2)
  let b = floor(b/2)
  let bit3 = b - 2*floor(b/2)
  let bit4 = floor(b/2)
  alter vb0 = $&bit0 * 1.8
  alter vb1 = $&bit1 * 1.8
  alter vb2 = $&bit2 * 1.8
  alter vb3 = $&bit3 * 1.8
  alter vb4 = $&bit4 * 1.8
  alter vlev = 0.5
  op
  let r05[code] = 0.01 / i(vra) / 1000
  alter vlev = 0.9
  op
  let r09[code] = 0.01 / i(vra) / 1000
  alter vlev = 1.3
  op
  let r13[code] = 0.01 / i(vra) / 1000
  let codes[code] = code
  let code = code + 1
end
print codes r05 r09 r13 > r_vs_code.txt
shell cat r_vs_code.txt
let err16 = (r09[16] - 14.4) / 14.4 * 100
print r05[16] r09[16] r13[16] err16

* back to code 16 for the rest
alter vb0 = 0
alter vb1 = 0
alter vb2 = 0
alter vb3 = 0
alter vb4 = 1.8
alter vlev = 0.9

echo "== preset off leakage from vcal = 0.9 V, filter at 0.4 and 1.4 V"
alter vlev = 0.4
op
let leak_at_0v4 = i(vcalr)
print leak_at_0v4
alter vlev = 1.4
op
let leak_at_1v4 = i(vcalr)
print leak_at_1v4
alter vlev = 0.9

echo "== preset settling"
tran 0.1n 1.5u
meas tran t_vctrl when v(pc)=0.899 rise=1
meas tran t_vc1 when v(pv)=0.899 rise=1
let tset_vctrl = t_vctrl - 10n
let tset_vc1 = t_vc1 - 10n
print tset_vctrl tset_vc1

echo "== impedance at vctrl, code 16"
ac dec 20 10k 10G
let rr = r09[16] * 1000
let c1i = 50p
let c2i = 1.3p
let s = j(2 * pi * frequency)
let zideal = 1 / (s * c2i + 1 / (rr + 1 / (s * c1i)))
let zmag = abs(v(zc))
let zratio = abs(v(zc)) / abs(zideal)
let dphase = (cph(v(zc)) - cph(zideal)) * 180 / pi
meas ac z100k find zratio at=100k
meas ac z1m find zratio at=1meg
meas ac z10m find zratio at=10meg
meas ac z100m find zratio at=100meg
meas ac z1g find zratio at=1g
meas ac p1m find dphase at=1meg
meas ac p10m find dphase at=10meg
meas ac p100m find dphase at=100meg
meas ac zabs1m find zmag at=1meg
meas ac zabs10m find zmag at=10meg
.endc
.end

* bias cell testbench, vcal against the oscillator's span midpoint
.include ../../build/blocks/corner.spice
.include ../../build/blocks/standard_cells.spice
.include ../../circuits/vco.spice
.include ../../circuits/bias.spice
.include ../coil.spice

* lock band at each corner: 7 at tt, 4 at ss, 11 at ff
.param band=7

* supplies
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vbias vbias 0 {vdd}
Ven en 0 {vdd}

* bias cell, feeding the oscillator's own ib
Xbias vbias 0 en ib_cp ib_vco ib_div ib_buf vcal bias
XLcp ib_cp ib_cp vbias vbias sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLdiv ib_div ib_div vbias vbias sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLbuf ib_buf ib_buf vbias vbias sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control voltage and band bits
Vctrl vctrl_source 0 0.9
Rctrl vctrl_source vctrl 1k
Vband0 band_in0 0 {vdd*(band - 2*floor(band/2))}
Vband1 band_in1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vband2 band_in2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vband3 band_in3 0 {vdd*floor(band/8)}
Xbuf0 band_in0 0 0 vlogic vlogic band0 sky130_fd_sc_hd__buf_2
Xbuf1 band_in1 0 0 vlogic vlogic band1 sky130_fd_sc_hd__buf_2
Xbuf2 band_in2 0 0 vlogic vlogic band2 sky130_fd_sc_hd__buf_2
Xbuf3 band_in3 0 0 vlogic vlogic band3 sky130_fd_sc_hd__buf_2

* tail filter bypass open, as in a running loop
Vtail_fast tail_fast_in 0 0
Xbuf_tail tail_fast_in 0 0 vlogic vlogic tail_fast sky130_fd_sc_hd__buf_2

* oscillator, coil and the divider and buffer inputs
Xvco vdd 0 vctrl band0 band1 band2 band3 ib_vco tail_fast lp ln lct vco
Xcoil lp ln lct 0 coil
Cload_p lp 0 25f
Cload_n ln 0 25f

.ic v(lp)=0.70 v(ln)=0.66
.option method=trap

.control
set noaskquit
op
set opplot = $curplot
setplot const
let supply = @vdd[dc]
let v_cal = {$opplot}.v(vcal)
let v_rep = {$opplot}.v(xbias.vrep)
let v_lct = {$opplot}.v(lct)
print v_cal v_rep v_lct

* The span runs between the control limits 0.4 V and vdd - 0.4 V. The midpoint is where the
* frequency is halfway between the two ends, found on a 50 mV grid from 0.6 to 1.2 V.
let grid = vector(15)
let freq = vector(15)
let k = 0
while k < 15
  let vc = 0.6 + 0.05*(k - 2)
  if k = 0
    let vc = 0.4
  end
  if k = 1
    let vc = supply - 0.4
  end
  let grid[k] = vc
  alter Vctrl dc = vc
  tran 7.8p 12n 0 7.8p
  set runplot = $curplot
  let f = 0
  let vd = v(lp) - v(ln)
  meas tran t_first when vd=0 rise=1 td=7n
  meas tran t_last when vd=0 rise=11 td=7n
  let f = 10/(t_last - t_first)
  setplot const
  let freq[k] = {$runplot}.f
  destroy $runplot
  let k = k + 1
end

let f_mid = (freq[0] + freq[1])/2
let v_mid = 0
let k = 2
while k < 14
  if freq[k] <= f_mid
    if freq[k+1] > f_mid
      let v_mid = grid[k] + (f_mid - freq[k])/(freq[k+1] - freq[k])*0.05
    end
  end
  let k = k + 1
end
let error_mv = 1000*(v_cal - v_mid)
print freq[0] freq[1] v_mid v_cal error_mv
.endc
.end

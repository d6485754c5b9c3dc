* vco testbench: band table at both control limits, Kvco at the lock band
.include ../../build/blocks/corner.spice
.include ../../build/blocks/standard_cells.spice
.include ../../circuits/vco.spice
.include ../coil.spice

* supplies and bias
* The buffers get their own supply, so i(vdd) is the oscillator alone.
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
* the bias cell's 100 uA oscillator reference
Ibias ib 0 100u

* control voltage through 1 kohm
Vctrl vctrl_source 0 0.9
Rctrl vctrl_source vctrl 1k

* band bits through kit buffers
Vband0 band_in0 0 0
Vband1 band_in1 0 0
Vband2 band_in2 0 0
Vband3 band_in3 0 0
Xbuf0 band_in0 0 0 vlogic vlogic band0 sky130_fd_sc_hd__buf_2
Xbuf1 band_in1 0 0 vlogic vlogic band1 sky130_fd_sc_hd__buf_2
Xbuf2 band_in2 0 0 vlogic vlogic band2 sky130_fd_sc_hd__buf_2
Xbuf3 band_in3 0 0 vlogic vlogic band3 sky130_fd_sc_hd__buf_2

* tail filter bypass open, as in a running loop
Vtail_fast tail_fast_in 0 0
Xbuf_tail tail_fast_in 0 0 vlogic vlogic tail_fast sky130_fd_sc_hd__buf_2

* oscillator, coil and loads
* 25 fF on each side stands for the divider and output buffer inputs.
Xvco vdd 0 vctrl band0 band1 band2 band3 ib tail_fast lp ln lct vco
Xcoil lp ln lct 0 coil
Cload_p lp 0 25f
Cload_n ln 0 25f

* small kick, so every run is also a start-up check
.ic v(lp)=0.70 v(ln)=0.66
.option method=trap

.control
set noaskquit
let supply = @vdd[dc]
let low_limit = 0.4
let high_limit = supply - 0.4

* Each run times 10 rising zero crossings of lp - ln after 7 ns. Windows up to 35 ns agree
* within 0.6 MHz, the rest is the slow settling of the varactor gate bias. Results are copied
* to the const plot before the run is destroyed, and f is preset to zero, so a failed measure
* never leaves an old value.
echo "BAND band vctrl_V f_Hz vpp_diff_V cm_V idd_A"
let lock_band = 0
let best = 1e12
let code = 0
while code < 16
  let bit = code
  let index = 0
  while index < 4
    let level = (bit % 2) * supply
    if index = 0
      alter Vband0 dc = level
    end
    if index = 1
      alter Vband1 dc = level
    end
    if index = 2
      alter Vband2 dc = level
    end
    if index = 3
      alter Vband3 dc = level
    end
    let bit = floor(bit / 2)
    let index = index + 1
  end

  let end_index = 0
  while end_index < 2
    let vc = low_limit
    if end_index = 1
      let vc = high_limit
    end
    alter Vctrl dc = vc
    tran 7.8p 12n 0 7.8p
    set runplot = $curplot
    let f = 0
    let vd = v(lp) - v(ln)
    let vm = (v(lp) + v(ln)) / 2
    meas tran t_first when vd=0 rise=1 td=7n
    meas tran t_last when vd=0 rise=11 td=7n
    meas tran vpp pp vd from=7n to=12n
    meas tran cm avg vm from=7n to=12n
    meas tran idd avg i(vdd) from=7n to=12n
    let f = 10 / (t_last - t_first)
    echo "BAND $&code $&vc $&f $&vpp $&cm $&idd"
    setplot const
    let f_end = {$runplot}.f
    destroy $runplot
    if end_index = 0
      let f_low = f_end
    else
      let f_high = f_end
    end
    let end_index = end_index + 1
  end

  let distance = abs(sqrt(f_low * f_high) - 2.56e9)
  if distance < best
    let best = distance
    let lock_band = code
  end
  let code = code + 1
end

* control sweep at the band whose centre is nearest 2.56 GHz
echo "LOCKBAND $&lock_band"
let bit = lock_band
let index = 0
while index < 4
  let level = (bit % 2) * supply
  if index = 0
    alter Vband0 dc = level
  end
  if index = 1
    alter Vband1 dc = level
  end
  if index = 2
    alter Vband2 dc = level
  end
  if index = 3
    alter Vband3 dc = level
  end
  let bit = floor(bit / 2)
  let index = index + 1
end

echo "SWEEP vctrl_V f_Hz vpp_diff_V cm_V"
let vc = low_limit
while vc < high_limit + 0.001
  alter Vctrl dc = vc
  tran 7.8p 12n 0 7.8p
  set runplot = $curplot
  let f = 0
  let vd = v(lp) - v(ln)
  let vm = (v(lp) + v(ln)) / 2
  meas tran t_first when vd=0 rise=1 td=7n
  meas tran t_last when vd=0 rise=11 td=7n
  meas tran vpp pp vd from=7n to=12n
  meas tran cm avg vm from=7n to=12n
  let f = 10 / (t_last - t_first)
  echo "SWEEP $&vc $&f $&vpp $&cm"
  setplot const
  destroy $runplot
  let vc = vc + 0.05
end
.endc

.end

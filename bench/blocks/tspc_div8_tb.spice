* tspc_div8 testbench, release delay and reset behaviour
.include ../../build/blocks/corner.spice
.include ../../build/blocks/standard_cells.spice
.include ../../circuits/tspc_div8.spice

.param fin=640e6 amp=0.25 vcm='vdd-0.25'
.param trel=4n tassert=30n

Vdd vdd 0 {vdd}

* cml_div4 outputs, 0.5 V single-ended swing below vdd
Vsp srcp 0 SIN({vcm} {amp} {fin} 0 0 0)
Vsn srcn 0 SIN({vcm} {-amp} {fin} 0 0 0)
Rsp srcp inp 200
Rsn srcn inn 200

* reset released at trel, asserted again at tassert
Vrst rstin 0 PWL(0 0 {trel} 0 {trel+100p} {vdd} {tassert} {vdd} {tassert+100p} 0)
Xrstbuf rstin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

XDUT vdd 0 inp inn rst_n fb tspc_div8

* detector input
Cfb fb 0 10f
Xfbload fb 0 0 vdd vdd fbload sky130_fd_sc_hd__buf_2

.option method=trap

.control

* input capacitance, divider held in reset
alter @vsp[acmag] = 1
ac lin 3 560e6 720e6
let cin_ff = 1e15 * imag((v(srcp) - v(inp)) / 200 / v(inp)) / (2 * pi * frequency)
print frequency cin_ff
alter @vsp[acmag] = 0

* release swept over one input period, then reset asserted again
* Each release is followed by a reset assertion at a later point of the fb
* period, so the assertions also walk over every divider state.
echo
echo "fin_mhz step trel_ns delay_ns fall_ns period_ns fb_duty ck_duty idd_ua fb_min_high fb_max_low assert_ns fb_min_assert falls_assert"
foreach fmhz 640 560 720
  setplot const
  let fhz = $fmhz * 1e6
  let tin = 1 / fhz
  let nsteps = 4
  if $fmhz = 640
    let nsteps = 8
  end
  let dmin = 1e3
  let dmax = 0
  let dsum = 0
  let k = 0
  while k < nsteps
    setplot const
    let tr = 4e-9 + k * tin / nsteps
    let ta = tr + 17 * tin + 1e-9 + k * 8 * tin / nsteps
    let tstop = ta + 3e-9
    let w4 = ta + 1.5e-9
    alterparam fin = $&fhz
    alterparam trel = $&tr
    alterparam tassert = $&ta
    reset
    tran 20p $&tstop 0 20p

    * edges after the release
    let vhalf = v(vdd)[0] / 2
    let trst = -1
    let tf1 = -1
    let tr1 = -1
    let tf2 = -1
    let tr2 = -1
    let tas = -1
    let ckr = -1
    let ckf = -1
    meas tran trst when v(rst_n)=$&vhalf rise=1
    meas tran tf1 when v(fb)=$&vhalf fall=1 td=$&trst
    meas tran tr1 when v(fb)=$&vhalf rise=1 td=$&trst
    meas tran tf2 when v(fb)=$&vhalf fall=1 td=$&tr1
    meas tran tr2 when v(fb)=$&vhalf rise=1 td=$&tf2
    meas tran tas when v(rst_n)=$&vhalf fall=1 td=$&tr2
    meas tran ckr when v(xdut.ck)=$&vhalf rise=1 td=$&tr1
    meas tran ckf when v(xdut.ck)=$&vhalf fall=1 td=$&ckr

    * runts that stay on one side of vdd/2
    let w1 = tf1 - 0.3e-9
    let w2 = tf1 + 0.3e-9
    let w3 = tr1 - 0.3e-9
    meas tran hmin min v(fb) from=1e-9 to=$&w1
    meas tran lmax max v(fb) from=$&w2 to=$&w3
    meas tran amin min v(fb) from=$&const.w4 to=$&const.tstop
    meas tran iavg avg i(vdd) from=$&tr1 to=$&tr2

    * fb must not fall after the assertion, tx stays -1 (out of interval) when it holds
    let nfall = 0
    let tx = -1
    meas tran tx when v(fb)=$&vhalf fall=1 td=$&tas
    if tx > 0
      let nfall = 1
    end

    let delay_ns = 1e9 * (tr1 - trst)
    let fall_ns = 1e9 * (tf1 - trst)
    let period_ns = 1e9 * (tr2 - tr1)
    let fb_duty = 100 * (tf2 - tr1) / (tr2 - tr1)
    let ck_duty = 100 * (ckf - ckr) * $&const.fhz
    let idd_ua = -1e6 * iavg
    let trel_ns = 1e9 * trst
    let tas_ns = 1e9 * (tas - tr2)
    echo "RESULT $fmhz $&const.k $&trel_ns $&delay_ns $&fall_ns $&period_ns $&fb_duty $&ck_duty $&idd_ua $&hmin $&lmax $&tas_ns $&amin $&nfall"

    * delay statistics
    set delay_text = "$&delay_ns"
    setplot const
    let delay = $delay_text
    if delay < dmin
      let dmin = delay
    end
    if delay > dmax
      let dmax = delay
    end
    let dsum = dsum + delay
    destroy all
    let k = k + 1
  end
  let dmean = dsum / nsteps
  let dspread = dmax - dmin
  echo "DELAY $fmhz MHz: min $&dmin max $&dmax mean $&dmean spread $&dspread ns"
end
.endc
.end

* pfd and chargepump together: switch timing and charge per cycle at the lock voltage

.include ../../build/blocks/corner.spice
.include ../../build/blocks/standard_cells.spice
.include ../../circuits/pfd.spice
.include ../../circuits/chargepump.spice
.include ../../circuits/loopfilter.spice

* vlock is the corner's lock voltage
.param vlock=0.75 code=38
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

* supplies
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* ref and fb through the same gates, coincident at the pins
Vref ref_in 0 PULSE(0 {vdd} 2n 100p 100p 6.15n 12.5n)
Vfb fb_in 0 PULSE(0 {vdd} 2n 100p 100p 6.15n 12.5n)
Vrst rst_in 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
XBREF ref_in 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_2
XBFB fb_in 0 0 vlogic vlogic fb sky130_fd_sc_hd__buf_2
XBRST rst_in 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2

* static controls
Vhi hi_in 0 {vdd}
Vlo lo_in 0 0
XBHI hi_in 0 0 vlogic vlogic hi sky130_fd_sc_hd__buf_2
XBLO lo_in 0 0 vlogic vlogic lo sky130_fd_sc_hd__buf_2
V0 c0 0 {b0*vdd}
V1 c1 0 {b1*vdd}
V2 c2 0 {b2*vdd}
V3 c3 0 {b3*vdd}
V4 c4 0 {b4*vdd}
V5 c5 0 {b5*vdd}
Vcal vcal 0 {vlock}

* detector, pump and filter at the lock voltage, rsel code 16
Ib ib 0 20u
Xpfd vdd 0 ref fb rst 0 up upb dn dnb hold wide late pfd
* race sampler disarmed, late into the synchroniser's load
Clate late 0 5f
Xpump vdd 0 up upb dn dnb hi hold c0 c1 c2 c3 c4 c5 ib pump_out vc1 chargepump
Vq pump_out vctrl 0
Xfilter vdd 0 vctrl vc1 vcal lo lo lo lo hi lo loopfilter
Cwide wide 0 5f

* charge counter, 1 V per nC
Fq 0 charge Vq 1
Ccharge charge 0 1n
Rcharge charge 0 1e15

.ic v(vctrl)={vlock} v(vc1)={vlock} v(charge)=0
.option method=trap trtol=1

.control
set noaskquit

* Charge per cycle over cycles 3 to 8, read on the counter before each ref
* edge. The vctrl-side switch currents give the on and off instants in cycle 8
* (ref at 102 ns). Case 5 repeats case 2 at the settling run's maximum step
* (100 ps) and ngspice's default trtol of 7.
foreach case 1 2 3 4 5
  set level = 0.75
  set code = 38
  if $case eq 1
    set level = 0.65
  end
  if $case eq 3
    set level = 0.90
  end
  if $case eq 4
    set code = 0
  end
  alterparam vlock = $level
  alterparam code = $code
  reset
  save all @m.xpump.xmnuo.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump.xmpuo.msky130_fd_pr__pfet_01v8_lvt[id]
  save @m.xpump.xmndo.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump.xmpdo.msky130_fd_pr__pfet_01v8_lvt[id]
  if $case eq 5
    option trtol=7
    tran 10p 115n 0 100p
  else
    option trtol=1
    tran 5p 115n 0 20p
  end
  echo "=== charge per cycle, case $case: vctrl $level V, code $code"
  let vh = v(vdd)[0]/2
  let q_start = -1
  let q_end = -1
  meas tran q_start find v(charge) at=38.5n
  meas tran q_end find v(charge) at=113.5n
  let q_fc = (q_end - q_start) * 1e-9 / 6 * 1e15
  set q_case_$case = "$&q_fc"
  let on_up = @m.xpump.xmnuo.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xpump.xmpuo.msky130_fd_pr__pfet_01v8_lvt[id]
  let on_dn = @m.xpump.xmndo.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xpump.xmpdo.msky130_fd_pr__pfet_01v8_lvt[id]
  let half = $code * 4.17e-6 / 2
  let t_ref = -1
  let up_on = -1
  let up_off = -1
  let dn_on = -1
  let dn_off = -1
  let upg_r = -1
  let upgb_f = -1
  let dng_r = -1
  let dngb_f = -1
  let upg_f = -1
  let upgb_r = -1
  let dng_f = -1
  let dngb_r = -1
  meas tran t_ref when v(ref)=$&vh rise=1 td=101n
  meas tran upg_r when v(xpump.upg)=$&vh rise=1 td=101n
  meas tran upgb_f when v(xpump.upgb)=$&vh fall=1 td=101n
  meas tran dng_r when v(xpump.dng)=$&vh rise=1 td=101n
  meas tran dngb_f when v(xpump.dngb)=$&vh fall=1 td=101n
  meas tran upg_f when v(xpump.upg)=$&vh fall=1 td=101n
  meas tran upgb_r when v(xpump.upgb)=$&vh rise=1 td=101n
  meas tran dng_f when v(xpump.dng)=$&vh fall=1 td=101n
  meas tran dngb_r when v(xpump.dngb)=$&vh rise=1 td=101n
  if $code gt 0
    meas tran up_on when on_up=$&half rise=1 td=101n
    meas tran up_off when on_up=$&half fall=1 td=101n
    meas tran dn_on when on_dn=$&half rise=1 td=101n
    meas tran dn_off when on_dn=$&half fall=1 td=101n
  end
  let gate_skew_on = upg_r - dng_r
  let gate_skew_off = upg_f - dng_f
  let pair_skew_up = upg_r - upgb_f
  let pair_skew_dn = dng_r - dngb_f
  let switch_on_skew = up_on - dn_on
  let switch_off_skew = up_off - dn_off
  let up_width = up_off - up_on
  let dn_width = dn_off - dn_on
  let gate_delay = upg_r - t_ref
  let ripple = v(vctrl) - v(vc1)
  let replica_offset = v(xpump.rep) - v(vc1)
  let on_up_peak = -1
  let on_dn_peak = -1
  meas tran on_up_peak max on_up from=101n to=104n
  meas tran on_dn_peak max on_dn from=101n to=104n
  meas tran spike max ripple from=101n to=104n
  meas tran after find ripple at=110n
  meas tran replica find replica_offset at=101.5n
  print q_fc
  print gate_delay gate_skew_on gate_skew_off pair_skew_up pair_skew_dn
  print switch_on_skew switch_off_skew up_width dn_width
  print spike after replica on_up_peak on_dn_peak
end

* Charge per cycle to static phase error at the nominal 158 uA, positive when
* fb lags
echo "=== summary"
let q_lock_065_fc = $q_case_1
let q_lock_075_fc = $q_case_2
let q_lock_090_fc = $q_case_3
let q_code0_fc = $q_case_4
let q_settling_step_fc = $q_case_5
let error_065_ps = 0 - q_lock_065_fc / 158e-3
let error_075_ps = 0 - q_lock_075_fc / 158e-3
let error_090_ps = 0 - q_lock_090_fc / 158e-3
print q_lock_065_fc q_lock_075_fc q_lock_090_fc q_code0_fc q_settling_step_fc
print error_065_ps error_075_ps error_090_ps
.endc

.end

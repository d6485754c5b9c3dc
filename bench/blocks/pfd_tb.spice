* pfd testbench: reset pulse, transfer, phase window, lost reference and clear

.include ../../build/blocks/corner.spice
.include ../../build/blocks/standard_cells.spice
.include ../../circuits/pfd.spice

* Every stop and force time defaults past the end of the run. step = 1 swaps
* the periodic fb for a list of edges with a new offset every cycle.
.param step=1
.param ref_stop=1u ref_back=2u
.param ref_high=1u ref_high_end=2u
.param fb_stop=1u fb_delay=2n fb_period=12.5n
.param rst_on=1u rst_off=2u rst2_on=3u rst2_off=4u
.param period=12.5n width=6.15n edge=100p
.csparam vhalf={vdd/2}

* supplies
Vdd vdd 0 {vdd}
Vpfd vdd_pfd 0 {vdd}

* reference path
Vrefpulse refpulse 0 PULSE(0 {vdd} 2n {edge} {edge} {width} {period})
Vrefen refen 0 PWL(0 {vdd} {ref_stop} {vdd} {ref_stop+50p} 0 {ref_back} 0 {ref_back+50p} {vdd})
Vrefforce refforce 0 PWL(0 0 {ref_high} 0 {ref_high+50p} {vdd} {ref_high_end} {vdd} {ref_high_end+50p} 0)
Xrefand refpulse refen 0 0 vdd vdd refgated sky130_fd_sc_hd__and2_1
Xrefor refgated refforce 0 0 vdd vdd refforced sky130_fd_sc_hd__or2_1
Xrefbuf refforced 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

* feedback path
* Same gates as the reference path, so a zero offset is coincident at the pins.
* Offsets by cycle from 2 ns: 0, 0, 0, +1 ns, -1 ns, +20, -20, +10, -10, +5, -5 ps.
Vfbpulse fbpulse fbstep PULSE(0 {vdd*(1-step)} {fb_delay} {edge} {edge} {width} {fb_period})
Vfbstep fbstep 0 PWL(0 0 2000p 0 2100p {vdd*step} 8250p {vdd*step} 8350p 0 14500p 0 14600p
+ {vdd*step} 20750p {vdd*step} 20850p 0 27000p 0 27100p {vdd*step} 33250p {vdd*step} 33350p 0 40500p 0
+ 40600p {vdd*step} 46750p {vdd*step} 46850p 0 51000p 0 51100p {vdd*step} 57250p {vdd*step} 57350p 0
+ 64520p 0 64620p {vdd*step} 70770p {vdd*step} 70870p 0 76980p 0 77080p {vdd*step} 83230p {vdd*step}
+ 83330p 0 89510p 0 89610p {vdd*step} 95760p {vdd*step} 95860p 0 101990p 0 102090p {vdd*step} 108240p
+ {vdd*step} 108340p 0 114505p 0 114605p {vdd*step} 120755p {vdd*step} 120855p 0 126995p 0 127095p
+ {vdd*step} 133245p {vdd*step} 133345p 0)
Vfben fben 0 PWL(0 {vdd} {fb_stop} {vdd} {fb_stop+50p} 0)
Xfband fbpulse fben 0 0 vdd vdd fbgated sky130_fd_sc_hd__and2_1
Xfbor fbgated 0 0 0 vdd vdd fbforced sky130_fd_sc_hd__or2_1
Xfbbuf fbforced 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* clear
* Held for the first nanosecond so that every run starts from a cleared state.
Vrstin rstin 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 {rst_on} 0 {rst_on+100p} {vdd} {rst_off} {vdd} {rst_off+100p} 0
+ {rst2_on} 0 {rst2_on+100p} {vdd} {rst2_off} {vdd} {rst2_off+100p} 0)
Xrstbuf rstin 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* device under test, race sampler disarmed
Xpfd vdd_pfd 0 ref fb rst 0 up upb dn dnb hold wide late pfd

* charge pump switch gates
Cup up 0 15f
Cupb upb 0 15f
Cdn dn 0 15f
Cdnb dnb 0 15f
Chold hold 0 5f

* synchroniser inputs
Cwide wide 0 5f
Clate late 0 5f

.option method=trap

.control
set noaskquit
let vh = vhalf

* A failed meas keeps the old vector, so each one is preset to an
* impossible value first.

* transfer, one offset a cycle
echo "=== lock and transfer"
tran 10p 137n 0 10p
compose offsets values 0 0 0 1e-9 (-1e-9) 20e-12 (-20e-12) 10e-12 (-10e-12) 5e-12 (-5e-12)
let k = 2
while k < 11
  let start = 2n + k*12.5n - 1.5n
  let up_width = -1
  let dn_width = -1
  meas tran up_width trig v(up) val=$&vh rise=1 td=$&start targ v(up) val=$&vh fall=1 td=$&start
  meas tran dn_width trig v(dn) val=$&vh rise=1 td=$&start targ v(dn) val=$&vh fall=1 td=$&start
  let offset = offsets[$&k]
  let difference = up_width - dn_width
  let error = difference - offset
  echo "cycle $&k offset $&offset up $&up_width dn $&dn_width difference $&difference error $&error"
  let k = k + 1
end

* crossings and current in the coincident cycle at 27 ns
let t_up_r = -1
let t_upb_f = -1
let t_up_f = -1
let t_upb_r = -1
let t_dn_r = -1
let t_dnb_f = -1
let t_dn_f = -1
let t_dnb_r = -1
let t_ref = -1
meas tran t_up_r when v(up)=$&vh rise=1 td=25.5n
meas tran t_upb_f when v(upb)=$&vh fall=1 td=25.5n
meas tran t_up_f when v(up)=$&vh fall=1 td=25.5n
meas tran t_upb_r when v(upb)=$&vh rise=1 td=25.5n
meas tran t_dn_r when v(dn)=$&vh rise=1 td=25.5n
meas tran t_dnb_f when v(dnb)=$&vh fall=1 td=25.5n
meas tran t_dn_f when v(dn)=$&vh fall=1 td=25.5n
meas tran t_dnb_r when v(dnb)=$&vh rise=1 td=25.5n
meas tran t_ref when v(ref)=$&vh rise=1 td=25.5n
meas tran i_avg avg i(vpfd) from=14n to=39n
meas tran hold_max max v(hold) from=1.5n to=137n
* wide in lock, away from the two 1 ns cycles and the cycle after each
meas tran wide_lock_a max v(wide) from=1.5n to=39n
meas tran wide_lock_b max v(wide) from=68n to=137n
* late keeps the high that the clear left, since arm is low
meas tran late_lock min v(late) from=1.5n to=137n
let width_mismatch = (t_up_f - t_up_r) - (t_dn_f - t_dn_r)
let skew_up_rise = t_up_r - t_upb_f
let skew_up_fall = t_up_f - t_upb_r
let skew_dn_rise = t_dn_r - t_dnb_f
let skew_dn_fall = t_dn_f - t_dnb_r
let ref_to_up = t_up_r - t_ref
let supply_ua = -i_avg * 1e6
print width_mismatch ref_to_up
print skew_up_rise skew_up_fall skew_dn_rise skew_dn_fall
print supply_ua hold_max wide_lock_a wide_lock_b late_lock

* fb drifts 50 ps a cycle from 0.5 ns late, then from 0.5 ns early. wide is
* read 6 ns after each ref edge, when both window flops have sampled. Note
* that > redirects output in a control line, so comparisons use gt and lt.
echo "=== phase window"
alterparam step = 0
foreach side 1 -1
  let fb_delay_side = 2n + $side*0.5n
  let fb_period_side = 12.5n + $side*50p
  alterparam fb_delay = $&fb_delay_side
  alterparam fb_period = $&fb_period_side
  reset
  tran 20p 290n 0 20p
  let last_low = -1
  let first_high = -1
  let reversals = 0
  let k = 1
  while k lt 22
    let start = 2n + k*12.5n - 3n
    let at = 2n + k*12.5n + 6n
    let t_ref_k = -1
    let t_fb_k = -1
    let wide_k = -1
    meas tran t_ref_k when v(ref)=$&vh rise=1 td=$&start
    meas tran t_fb_k when v(fb)=$&vh rise=1 td=$&start
    meas tran wide_k find v(wide) at=$&at
    let offset = t_fb_k - t_ref_k
    echo "cycle $&k offset $&offset wide $&wide_k"
    if k eq 1
      let inside = wide_k
    end
    if k eq 20
      let outside = wide_k
    end
    if wide_k gt vh
      if first_high lt 0
        let first_high = abs(offset)
      end
    else
      let last_low = abs(offset)
      if first_high gt 0
        let reversals = reversals + 1
      end
    end
    let k = k + 1
  end
  let window = -1
  if first_high gt 0
    let window = (last_low + first_high) / 2
  end
  * Vectors belong to the plot of one run, so the results leave as variables.
  if $side gt 0
    set late = ( $&window $&inside $&outside $&reversals )
  else
    set early = ( $&window $&inside $&outside $&reversals )
  end
end
let window_late = $late[1]
let wide_inside_late = $late[2]
let wide_outside_late = $late[3]
let reversals_late = $late[4]
let window_early = $early[1]
let wide_inside_early = $early[2]
let wide_outside_early = $early[3]
let reversals_early = $early[4]
print window_late window_early reversals_late reversals_early
print wide_inside_late wide_inside_early wide_outside_late wide_outside_early

* fb 2 MHz fast (82 MHz) from 2 ns early, drifting to 8 ns early. rst covers
* the first ref edge so that the first comparison starts 2 ns apart.
echo "=== acquisition"
alterparam fb_delay = 12.5n
let fb_period_fast = 1/82e6
alterparam fb_period = $&fb_period_fast
alterparam rst_on = 1.5n
alterparam rst_off = 10n
reset
tran 20p 262n 0 20p
meas tran hold_acquisition max v(hold) from=12n to=262n
print hold_acquisition
alterparam fb_delay = 2n
alterparam fb_period = 12.5n
alterparam rst_on = 1u
alterparam rst_off = 2u

* ref stopped low after 27 ns and back at 114.5 ns, then stopped high after
* 127 ns and back at 214.5 ns
echo "=== lost reference"
alterparam step = 0
alterparam ref_stop = 35n
alterparam ref_back = 110n
alterparam ref_high = 130n
alterparam ref_high_end = 210n
reset
tran 20p 222n 0 50p
let t_hold_r1 = -1
let t_hold_f1 = -1
let t_hold_r2 = -1
let t_hold_f2 = -1
meas tran t_hold_r1 when v(hold)=$&vh rise=1 td=27n
meas tran t_hold_f1 when v(hold)=$&vh fall=1 td=100n
meas tran t_hold_r2 when v(hold)=$&vh rise=1 td=127n
meas tran t_hold_f2 when v(hold)=$&vh fall=1 td=200n
meas tran hold_lock max v(hold) from=1.5n to=50n
let low_hold_rise = t_hold_r1 - 27n
let low_hold_fall = t_hold_f1 - 114.5n
let high_hold_rise = t_hold_r2 - 127n
let high_hold_fall = t_hold_f2 - 214.5n
let hold_fb_periods_low = low_hold_rise / 12.5n
let hold_fb_periods_high = high_hold_rise / 12.5n
print hold_lock low_hold_rise low_hold_fall high_hold_rise high_hold_fall
print hold_fb_periods_low hold_fb_periods_high

* rst with dn and hold high at 80 ns, then with up high at 110 ns (fb stopped)
echo "=== clear"
alterparam ref_stop = 35n
alterparam ref_back = 100n
alterparam ref_high = 1u
alterparam ref_high_end = 2u
alterparam fb_stop = 98n
alterparam rst_on = 80n
alterparam rst_off = 90n
alterparam rst2_on = 110n
alterparam rst2_off = 118n
reset
tran 20p 122n 0 50p
meas tran dn_set find v(dn) at=79n
meas tran hold_set find v(hold) at=79n
meas tran up_set find v(up) at=108n
meas tran dn_rst max v(dn) from=81n to=90n
meas tran dnb_rst min v(dnb) from=81n to=90n
meas tran hold_rst max v(hold) from=81n to=90n
meas tran up_rst max v(up) from=111n to=118n
meas tran upb_rst min v(upb) from=111n to=118n
print dn_set hold_set up_set
print dn_rst dnb_rst hold_rst up_rst upb_rst
.endc

.end

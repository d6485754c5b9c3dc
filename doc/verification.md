# ALRIC verification

Every row of the specification is judged by `signoff` from the project's benches, at the corners of the specification: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low). Every bench takes the drawn divider from its extraction and every other block from its schematic.

## Benches

Every bench is a command of `bench/characterise.py`, which only dispatches to the bench's own file. The benches share no results, and each block simulation that a bench needs is run again in that bench at that corner. Their code is in two layers, and no bench file imports another.

| Layer | Files | What they hold |
|---|---|---|
| Benches | `oscillator.py`, `loop.py`, `detector.py`, `settled.py`, `model.py`, `pump.py`, `divider.py`, `logic.py`, `flow.py` | One bench each, its runs and the figures it prints |
| Shared runs | `runs.py`, `realnumber.py`, `oscillator_noise.py`, `loop_noise.py` | ngspice runs that more than one bench makes (oscillator points, the lock point, the oscillator's drift and lag, the detector's operating point and offset sweep, the pump and filter), the Icarus runs of the model, and the noise simulations |
| Decks and measurements | `decks.py`, `measure.py`, `tuning.py`, `simulation.py` | Each block's deck lines and stimulus on the corner's prelude from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, the measurements, and the ngspice runner |

`model/noise.py` builds the noise budget from what `bench/oscillator_noise.py` and `bench/loop_noise.py` simulate.

### Oscillator bench

The transistor oscillator with its coil, bias, dividers and output buffer is run in every band at both ends of the control range (0.4 V and vdd - 0.4 V), and in the searched band in 50 mV steps.

Every tuning point of every bench is read on the settled curve. Several nodes of the oscillator sit behind large resistors: the varactor gates (about 50 kΩ to their taps), the off bank units' plates (36 kΩ), the tail gate (the filter of about 370 kΩ) and `vctrl` itself (14.4 kΩ to its source in the oscillator bench). The swing pulls each of them off its DC value as it builds, and they take hundreds of ns to return, so a point read 10 ns after the start was a few MHz off. The tank therefore starts from a 1 mA, 100 ps current kick with every node at its operating point, and while the swing builds a servo in the deck holds the mean of each of those nodes at its DC value (each pair of varactor gates at its tap, each unit's plates at their bias, the tail gate at the bias line, `vctrl` at its source). The servos let go at 8 to 9 ns, and the point is read from 10 to 14.5 ns. Each bench prints `tuning_drift_mhz`, the largest change of frequency over a read window, and a point that drifts by more than 0.5 MHz fails its bench. A read window of 4.5 ns cannot show a slow drift, so the servos were checked on two points run for 300 ns outside CI (band 6 at 0.70 V at tt, band 9 at 0.90 V at ff): after its read window the frequency moved by 0.12 MHz at tt and 0.05 MHz at ff over the rest of the run. The detector bench's stepped tuning run keeps the gate, plate and tail servos on throughout, so that the gates follow each step. The oscillator noise runs of the model bench still start from the older kick (`lp` at 0.9 V and `ln` at 0.3 V) and do not hold these nodes. The band search is replayed with `vctrl` at `vcal`. The bench gives the tuning rows, the output's swing and duty cycle into 100 fF at the lock point, and the project's row `drift_after_calibration`, where the searched band is run at the other temperature extreme.

### Loop bench

The whole loop on transistors costs about 22 ms of CPU per 7.8 ps time step, so the 5.5 µs that it needs to settle at ss would take about three hours at each corner. The loop bench therefore uses the two-run form of the specification, and each figure names its run.

1. The transistor oscillator is measured at the corner. The band search is replayed on it with `vctrl` at `vcal`, its settled tuning curve in that band gives the lock voltage, and the charge that each control step draws gives the control input's capacitance (1.4 to 1.8 pF). Beside the curve's runs, three longer runs (shared with the model bench's code, described there) give the oscillator's drift after the transistor loop's own start and its lag behind a `vctrl` step.
2. Settling run: detector, pump, filter and bias on transistors, with the oscillator and dividers replaced by a phase integrator that follows the measured tuning curve and a capacitor of the measured input capacitance on `vctrl`. The integrator maps `vctrl` less its lag, (1 - `lag_share`)·`vctrl` + `lag_share`·(`vctrl` through a first-order lag of `lag_tau_s`), and adds the drift since the oscillator's start at time 0, `start_drift_hz`·exp(-t/`drift_tau_s`). `vctrl` and `vc1` start at the lock voltage and the first compared `fb` edge is about 1.3 ns late. The pump and resistor codes go through the fast-acquisition window as the logic drives them after reset: codes 63 and 13 from the detector's release, then 38 and 16 on the falling reference edge 81 periods later. The bits that switch are driven by kit buffers from sources with 100 ps edges (the pump's three falling bits share one buffer, each resistor bit has its own), and the bits that hold stay on tie cells. It runs for 5.5 µs at a 100 ps maximum step and `trtol` = 1, because at the default `trtol` the trapezoid rule adds about 3 fC to every pump pulse, which showed as 25 to 38 ps of static phase error in the first loop. This run gives `lock_wander_ps` and `start_error_ps`.
3. The real-number model runs from the same start and code schedule, with the same tuning curve, lag and drift, pump current, resistor and capacitors, and `model_error_pct` is the largest cycle-by-cycle difference between its phase error and the settling run's, as a share of the start error. `model_error_window_pct` is the same over the window and the 20 cycles after it, and `switch_back_error_ps` the settling run's phase error at the switch-back. A short DC deck prints the pump's UP and DN currents at codes 63 and 38 at the lock voltage.
4. Transistor run, beside the settling run: every block on transistors with the same codes and preset, the divider released on a reference edge and the detector on the falling edge between, about 200 ps of start error and ten reference cycles. It must count 32 output edges in every `fb` period and move `vc1` the way that corrects the error. It gives `power_mw`.

`make loop-compare WHOLE=folder` runs the loop bench again with its settling run and model started from the preset of an earlier whole run in that folder, and prints the same `whole_*` gaps against its recorded phase errors without running it again.

`make loop-whole` adds a fifth run beside the others, which no row judges: every block on transistors, the extracted divider included, for 3.5 µs from the settling run's preset, band, release and start error (the reference is moved so that the first compared `fb` edge is as late as in the settling run). It prints its lock figure and static phase error, and the largest cycle-by-cycle gaps of the settling run and of the model from it as a share of its start error (`whole_*`). It runs from a configuration in `build/` that lengthens the loop bench's time-out.

The lock figure is the peak-to-peak phase error t(fb) - t(ref) over the last 40 reference cycles, raised to the peak-to-peak over the last 80 cycles or to the drift still to come from the means of the last three windows, whichever is larger.

### Detector bench

This is the open-loop method of the plan, run for each of 8 mismatch samples at each corner. A short band search and a three-point tuning run give the lock band, the lock voltage, Kvco there and the oscillator's control-input capacitance. Detector, pump (code 38) and filter (code 16) then run at the lock voltage with `ref` and `fb` from kit buffers at fixed offsets of -60, -20, +20 and +60 ps (further out when the charge keeps one sign), two settling and four measured cycles each. The net charge per cycle against the offset gives the static phase error at its zero, and the 80 MHz ripple of `vctrl` there, through Kvco, gives the reference spur as narrowband FM (β = Kvco·A1/f_ref, spur = 20 log10(β/2)).

Each sample's static error is then split by cause, each term being the offset that the cause alone would give. Two more decks list the same instances in the same order as the offset runs, so they carry the same mismatch. DC points give the UP and DN currents at the lock voltage, the held pump's leakage into `vctrl` and the replica buffer's offset (`rep` against `vctrl`). A short transient with `vctrl` held at the lock voltage and at ±50 mV from it gives the overlap of the UP and DN switch gates, the skew between the two paths, the capacitance that the switched nodes `pu` and `pd` carry between `rep` and `vctrl` (`switched_pf`) and the pump's switching charge. The terms are `term_mismatch_ps` (-overlap·(I_UP - I_DN)/Icp), `term_skew_ps`, `term_switching_ps`, `term_buffer_ps` (-C_sw·V_os/Icp) and `term_leakage_ps`, and `term_residual_ps` is what they leave of the static error. The residual has one sign in every sample. It is the difference between the pump's charge into a held `vctrl` and into the real filter, 0.1 to 0.6 fC a cycle at ss in the CI run of 09ec386, and no budget line covers it. `gain_ratio` is the slope of the pump's charge per cycle between the -20 and +20 ps offsets over Icp, which a dead zone would pull under 1.

### Settled bench

It runs for the row `static_error_slow_cold` at ss, -40 °C and 1.71 V, for each of 8 mismatch samples, where the searched band's pull range reaches lowest. The band search is replayed on the transistor oscillator at `vcal`, the bank's mean step comes from bands 0 and 15 there, and a tuning run in the searched band gives the control voltage where the band runs one step plus the counted race's 20 MHz below its frequency at `vcal`. That is the lock voltage of a part at the low end of the pull range (0.49 V for the nominal part), and the control input's capacitance there. The detector, pump and filter start with `vctrl` and `vc1` at that voltage and run free on the filter for 16 reference cycles at a fixed offset, with the detector's inputs driven as in the top level: `ref` from a kit buffer that also clocks the retime flop, and `fb` through the divider's own two output inverters, copied from its schematic. A short run first measures the pin skew of the two paths, so that the first two offsets fall about 30 ps either side of zero at the pins. The static error is the offset at the pins where the pump's charge over the last 6 cycles is zero, interpolated between the two nearest offsets, and the bench fails when that zero moves by more than 1 ps from the 6 cycles before. The runs use reltol 1e-4.

### Tank bench

The bench of `signoff/vco.toml`. It reads the drawn core's band-0 top with `vctrl` at vdd - 0.4 V on the settled oscillator (`fmax_ghz`, row `tank_top`), with the coil's pi model and the schematics of the bias cell, the dividers and the output buffer, and prints the wiring capacitance on lp and ln from the core's netlist. It takes about a minute of CPU a corner.

### Charge bench

The bench of `signoff/chargepump.toml`. Signoff gives it the drawn pump alone, and it includes the schematics of the detector, the filter, the bias cell and the oscillator core with its stages itself. The band search runs on the oscillator's schematic, and at that band's lock voltage the detector, pump and filter run open loop at fixed offsets as in the detector bench. The offset of zero net charge per cycle, in magnitude, is `static_error_ps` (row `pump_offset`, at most 10 ps, nominal part). A second deck drives single UP and DN pulses of 0.25, 0.5, 1 and 2 ns at codes 38 and 63 into `vctrl` held at the lock voltage, each pump from its own kit buffers, and prints each pulse's charge over Icp times its width at the pump's pins, Icp being read at the end of a 20 ns pulse. It takes about two minutes of CPU a corner.

### Pump bench

The pump and its bias alone, with one switch pair steered to the output at codes 38 and 63, and `vctrl` and `vc1` tied together on a slow ramp (a DC sweep would need gmin stepping at every point). It prints the UP and DN currents at `vcal` and `mismatch_pct`, the largest |UP - DN| over their mean from `vcal` - 0.3 V to `vcal` + 0.1 V, where the lock voltages of every corner and sample lie. The code-63 currents and their ratio to code 38 are printed and not judged. It takes about 15 s of CPU a corner.

### Model bench

The model bench simulates, at the corner and on the schematic, every parameter of the real-number model: the tuning of every band (every band at `vcal`, the searched band in 50 mV steps, combined with 1/f² linear in capacitance), the pump's currents at code 38 and their compliance, the filter's R, C1 and C2, the oscillator's control-input capacitance, the detector's reset pulse, `hold` delay, `wide` window and static offset (the detector bench's method without mismatch), the divider's first-edge delay after release at eight phases of the 640 MHz clock, the held voltage's shift over a 10 µs loss and the return, the preset's `vcal` and time constant, the start-up time, and the oscillator's drift and lag. It writes them to its run folder and then runs `alric_ctrl` with the model in Icarus for the cold start (reset to a phase error under 20 ps, calibration included) and the relock (10 µs reference loss, stored band, worst of eight 640 MHz phases), each with the target at 2.56 GHz and at both ends of the pull range of the searched band (the band held there by the override register, and the cold start counted as the 80 MHz search plus the held run's time from `band_valid`), the worse of which is the row; every one of these again with the detector's offset at +10 and -10 ps, for a part at either edge of the static error's bound, the worst with the part's own giving `cold_start_offset_us` and `relock_offset_us`; the cold start's timeline at 80 MHz (bias settling, each race, the pump's enable and the time to 20 ps); then cold starts at race 256 with the target in the middle of band 0 and of band 15, which are printed and not judged; and `model/loop.py`, with the oscillator's lag in its Kvco, for bandwidth and peaking at both ends of the pull range, at the registers' codes (the rows) and at the window's codes 63 and 13 (printed only). The divider's release is measured at eight phases of the 640 MHz clock, and the model counts from the release delay that fits them all (`div_release_ps`). These figures are estimates from the model.

The oscillator's drift and lag come from three runs at the lock voltage in the searched band. The first starts the oscillator as the transistor loop does (`lp` at 0.9 V and `ln` at 0.3 V) with `vctrl` on the filter's R, C1 and C2, and a fit of final + amplitude·exp(-t/τ) to its frequency from 10 ns to 300 ns gives `start_drift_mhz` and `drift_tau_ns` (the final value less the settled curve is `start_settled_offset_mhz`). The second flips the lowest band bit of a settled oscillator, and the amplitude per code of a relaxation with the same τ is `band_drift_mhz`. The third steps `vctrl` by 20 mV through 100 Ω, and the share of the frequency step that comes late, with its time constant, is `lag_share` and `lag_tau_ns`. A late share under 2 % that does not fix its own time constant takes the start's. The model and the linear loop carry all of them.

The bench then builds the noise budget at the same corner and prints `jitter_ps`, an estimate. The oscillator's phase noise comes from its impulse sensitivity, measured with 20 charge kicks of 5 fC in one transient, and from `.noise` of the current into each tank node with the nodes held at 12 bias points through the cycle. The pump, the loop resistor, the detector, the divider and the output buffer each get their own `.noise` run, and the reference is a -150 dBc/Hz floor. `model/noise.py` shapes each source with the loop's transfer functions and integrates from 10 kHz to 40 MHz. `doc/datasheet.md` describes the budget, and `make phase-noise` draws `doc/phase_noise_tt.png` from a model run's table.

### Logic bench

The logic bench synthesises `alric_ctrl` with Yosys (it fails on a latch), then runs the self-checking testbench `bench/logic/alric_tb.sv` around the model with typical parameters in Icarus, case by case. The cases and what each must show are in `doc/logic.md`, and `doc/design_review.rst` names them for each review finding.

### Flow bench

The flow bench runs `flow/run.sh`, the stock OpenROAD flow on `alric_ctrl` for sky130hd with the settings in `flow/config.mk` and the constraints in `flow/alric_ctrl.sdc`, into its own sign-off folder, and prints the worst setup and hold slack over the slow and fast corners, the detailed-route and antenna violations, and the cell count and area. It fails when a report that it reads is missing or holds no figure. No analog corner bears on it.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and each must fail its row.

| Fault | Slip | Row that must fail |
|---|---|---|
| `pump_reference_width` | the pump's NMOS reference drawn with eight unit fingers instead of four, which halves every DAC current | `bandwidth` (model bench) |
| `dn_dac_msb` | the most significant DN DAC unit copied from the bit below, so DN is 58 % of UP at code 38 | `pump_balance` (pump bench) |
| `lock_clean_run` | the lock detector's clean run left at the 64 cycles of an earlier plan | `logic_bench` |
| `cml_div4_hold_via` | the via1 on the qp side of every latch's hold-node bridge left out of the layout script, which splits the hold node | `lvs` of `signoff/cml_div4.toml` |

The two faults in the pump carry a `build` step that writes the wired netlist again from the faulted schematic, because the benches simulate the schematic's devices with the extraction's wiring. Both were caught in the CI runs of 424498a and 09ec386.

After the CI run of 171b41d the model bench was run outside CI on a copy with `pump_reference_width` applied, at ss and at ff, on commit f27392d. It printed a bandwidth of 1.14 to 1.19 MHz at ss and 1.05 to 1.24 MHz at ff, under the row's 1.4 MHz, so the row fails there as it must. The faulted cold start did not settle and printed its run's length (62.6 µs) as its bound.

## Results

### CI run of 09ec386, the static error at the low end of the pull range

The README's results table and the datasheet's rows come from `.ci/run` on a clean clone of commit 09ec386 on 8 cores, with `../shared` beside it and nothing else running, which took 84.2 minutes (4065 s on the rows of `signoff/alric.toml` and 928 s on its planted faults), over the 60 minutes that CI should keep to (see CPU time). Every configuration ended at SIGNOFF PASS: `signoff/alric.toml` with all 41 row items and all 3 planted faults, `signoff/chargepump.toml`, `signoff/vco.toml` and `signoff/cml_div4.toml`. Every bench simulated the drawn oscillator core and the drawn charge pump with their extractions' wiring, the divider from its extraction and every other block from its schematic. The new row `static_error_slow_cold` gives +6.7 to +22.0 ps for its 8 samples at ss, -40 °C and 1.71 V (sample 4 worst), against 50 ps. The detector bench's 8 samples lie within -6.1 to +3.2 ps at tt, -6.8 to +7.5 ps at ss and -4.7 to +3.8 ps at ff, and the nominal part at ff, 125 °C and 1.71 V at -4.2 ps. The pump's own configuration gives -1.3, +0.8 and -2.2 ps. The cold start takes 6.03, 7.17 and 5.46 µs, the search 3.26, 3.26 and 3.56 µs, the relock 1.56, 1.59 and 1.35 µs, and the every-part cold start and relock at most 7.77 and 2.18 µs. The model against the settling run is 14.5, 15.2 and 13.4 %, the lock's peak-to-peak phase error 0.22, 1.28 and 3.75 ps, the worst spur -80.1 dBc and the jitter estimate 0.35, 0.44 and 0.32 ps. An earlier CI run of c03d1c5, with the settled bench at 24 cycles, gave the same figures within 0.1 ps and failed only its lock check, because `signoff/pfd.limits.toml` had not been copied from the lock. Commits after 09ec386 change documents, the pump's layout plot and the wording of a pending row only.

### CI run of 424498a, the drawn charge pump

The results table and the datasheet's rows before the detector's input buffers and the pump's short switches came from `.ci/run` on a clean clone of commit 424498a on 8 cores, with `../shared` beside it and nothing else running, which took 51.3 minutes (2317 s on the rows of `signoff/alric.toml` and 732 s on its planted faults). Every configuration ended at SIGNOFF PASS: `signoff/alric.toml` with all 40 row items and all 3 planted faults, `signoff/chargepump.toml`, `signoff/vco.toml` and `signoff/cml_div4.toml`. Every bench simulated the drawn oscillator core and the drawn charge pump with their extractions' wiring, and the divider from its extraction. The pump's static error in its own configuration is +0.8, +4.5 and -3.2 ps at tt, ss and ff. The static error of the 8 mismatch samples lies within -5.7 to +3.5 ps at tt, -7.5 to +9.4 ps at ss and -7.9 to -0.9 ps at ff, and -7.9 ps for the nominal part at ff, 125 °C and 1.71 V, the same figures as the runs of 7addfc9 outside CI (see Drawn charge pump). The cold start takes 6.02, 7.09 and 5.22 µs and the relock 1.58, 1.66 and 1.16 µs. The model against the settling run moved from 13.8, 14.9 and 12.4 % in the run of 171b41d to 16.3, 17.6 and 14.6 %, inside the row's 20 %, and the lock's peak-to-peak phase error from 2.07, 2.14 and 4.83 ps to 3.20, 2.27 and 3.86 ps. The jitter estimate is 0.36, 0.44 and 0.32 ps. The charge bench took 184 to 198 s of CPU a corner. Commit 517a5c6 and those after it change documents and add the `make charge` target only.

### CI run of 171b41d, the drawn oscillator core

The results table and the datasheet's rows before the pump was drawn came from `.ci/run` on a clean clone of commit 171b41d on 8 cores, with `../shared` beside it and nothing else running, which took 55.1 minutes (2541 s on the rows and 733 s on the planted faults). `signoff/vco.toml` and `signoff/cml_div4.toml` ended at SIGNOFF PASS. In `signoff/alric.toml` every row item passed except `static_error_every_part`, listed in `signoff/pending`, and two of its three planted faults were caught. The third, `pump_reference_width`, was not: in the faulted copy the model bench stopped at ss and ff because its cold start under runts, a figure that no row judges, never settled with half the pump current, so no bandwidth came out there, and the verdict was SIGNOFF FAIL. The bench now prints a note for such a run and goes on (commit f27392d). Its faulted copy was then run at ss and at ff outside CI (see Planted faults), but no whole `.ci/run` has been made since. Every bench simulated the drawn oscillator core with its extraction's wiring. Every row met on the schematic core in the run of 9196a54 is met on the drawn core. The oscillator's range is 2.313 to 2.776, 2.227 to 2.711 and 2.376 to 2.807 GHz at tt, ss and ff, and the tank bench's band-0 top 2.778, 2.714 and 2.810 GHz. The cold start takes 6.20, 7.12 and 5.16 µs and the relock 1.43, 1.70 and 1.54 µs. The jitter estimate is 0.36, 0.45 and 0.32 ps and the oscillator's L(1 MHz) -118.8, -119.7 and -116.1 dBc/Hz. The static error of the 8 mismatch samples lies within -12.0 to +0.6 ps at tt, -7.8 to +7.1 ps at ss and -6.5 to +5.1 ps at ff, so sample 4 still misses the project's 10 ps at tt, and every ss sample is now inside it.

### CI run of 9196a54, the phase race signed off

This run still simulated the oscillator core's schematic. `.ci/run` on a clean clone of commit 9196a54, with `../shared` beside it, exited 0 after 62.9 minutes (2998 s on the rows and 751 s on the planted faults). Oscillator, detector and tank bench runs of this work ran beside it on the same 8 cores for about 25 minutes, so the time is longer than the run alone would take; the run of 396de37 before it took 55.2 minutes with only a layout script beside it. `signoff/cml_div4.toml` ended at SIGNOFF PASS, and `signoff/alric.toml` at SIGNOFF OPEN: 39 of its 40 row items and its 3 planted faults passed, and the one failed item, `static_error_every_part` at tt and ss, is listed in `signoff/pending`. The model bench met every model row with the phase race at tt, ss and ff and at the two crossings. The search takes 3.26 µs at each corner and the cold start 6.27, 7.34 and 5.23 µs (7.65 µs at ss, -40 °C, 1.71 V, and 5.72 µs at ff, 125 °C, 1.71 V), so the 12 µs stretch goal is met at every corner. The relock takes 1.40, 1.88 and 1.26 µs. The lock figure of the settling run is 0.12, 2.11 and 0.01 ps.

Two runs before it failed. In the run of 396de37 (55.2 minutes) the offset decks of ss mismatch sample 2 failed every stepping of the operating point, and ngspice's transient fallback dropped the `.ic` on `vctrl`. The same happened in the model bench's offset runs at tt under the planted `pump_reference_width`, so that fault was not caught. The decks now hold `vctrl` and `vc1` by switches through the operating point. In the run of 96ad6ef (51.4 minutes) those switches were fed from a net that is also the detector's `hold` output, which broke the detector bench at tt and ff, and they now have nets of their own (`doc/failures.md`).

The static error of the 8 mismatch samples lies within -11.6 to +3.3 ps at tt, -12.6 to +0.7 ps at ss and -5.6 to +5.3 ps at ff. Sample 4 misses the project's 10 ps at tt and ss, with switching charge of -14.7 and -13.6 ps, buffer offsets of -9.1 and -14.0 ps and residuals of +12.6 and +16.5 ps. The nominal part at ff, 125 °C and 1.71 V gives 8.9 ps.

### CI run of 5e064a7, the first with the phase race

`.ci/run` on a clean clone of commit 5e064a7, with `../shared` beside it, ran from 01:22 for 89 minutes, past the 60 minutes that CI must keep, and it ended at SIGNOFF FAIL for `signoff/alric.toml` (33 of 40 row items passed, the 3 planted faults caught) and SIGNOFF PASS for `signoff/cml_div4.toml`. Its model bench met every model row at tt, ss and ff and at the two crossings, with the phase race: `search_us` 3.26 µs at each corner (3.56 µs at ss, -40 °C, 1.71 V), cold start 6.27, 7.34 and 5.23 µs (7.65 µs at ss, -40 °C, 1.71 V, 5.72 µs at ff, 125 °C, 1.71 V), relock 1.40, 1.88 and 1.26 µs, and bandwidth, peaking and jitter as in the run of b725547 within 0.07 MHz, 0.03 dB and 0.01 ps. The loop bench stopped at ss, because its release run ended before the first `fb` edge, which the retime flop had moved to 1.61 ns after its buffered reference edge there, 0.07 ns past the run's end; the run now lasts half a period longer, its deck found the edge when run again that long, and the loop bench has not run whole at ss since. The detector bench stopped on tt mismatch samples 3 and 6, whose offset decks had failed every stepping of the operating point, so that ngspice's transient fallback dropped the `.ic` and the new check on the held `vctrl` failed them. Those decks converge with a gmin of 1e-10 (checked on the two decks alone and in the offset runs of a detector bench run at tt outside CI), which the held decks now use. `static_error_every_part` missed at tt (sample 4, -11.6 ps) and ss (sample 4, -18.4 ps) in the new mismatch draw and stands in `signoff/pending`. The model bench took 1880 to 1950 s of wall time a corner, much of it the sampler's rounds, and the loop bench 3600 to 3700 s, against about 2200 s before, beside it. The model bench now reads the sampler in one round. No whole `.ci/run` has been made since, so the run time of the present benches is not measured.

### CI run of b725547

The README's results table and the datasheet's rows come from `.ci/run` on a clean clone of commit b725547 on 8 cores, with `../shared` beside it, which took 51.8 minutes (2355 s of `signoff run` on the rows and 711 s on the planted faults). `signoff/cml_div4.toml` ended at SIGNOFF PASS. In `signoff/alric.toml` all 39 row items and the 3 planted faults passed, and its verdict was SIGNOFF FAIL only because `signoff/pending` still listed `static_error_every_part`, under which nothing failed. That row was removed in the next commit, and `.ci/run` was run again on a clean clone of it, 25f34bc. That run took 52.9 minutes (2466 s on the rows, 676 s on the faults), gave every row value identical to the first (values.csv compared), and ended with both configurations at SIGNOFF PASS.

The run is the first with the logic-driven tail bypass, the lock watchdog and 56 cycles of bias settling. Against the CI run of 94846db below, the oscillator rows moved by at most 0.002 GHz, the lock voltages by at most 5 mV, and the cold start fell by 0.06 to 0.19 µs at tt, ss and ff with the shorter settling (14.02 / 13.40 / 11.20 µs). At ff with 125 °C and 1.71 V it rose from 11.76 to 13.44 µs, because the search there now spends six races, one of them the repeat of a marginal race: a start 0.1 µs earlier moves the oscillator's phase at each gate. The tail bench's `tail_restart_pct` is 0.08 / 0.49 / 0.11 % against 2 %, worst after 10 µs off at ss. The model bench's cold start under a runt every 31 reference cycles for the first 15 µs, which no row judges, takes 33.5 / 30.9 / 33.7 µs. In the logic bench's same case at tt the search under the runts leaves band 3 instead of 6 and the lock watchdog replaces it. The jitter estimate and the oscillator noise are those of the model bench runs of 3b9c4de to within 0.01 ps and 0.1 dB. The static error of the 8 mismatch samples lies within 5.2 / 8.5 / 8.2 ps in magnitude, where sample 3 was at -11.7 and -11.5 ps at tt and ss before. The detector, pump and filter did not change; the oscillator's netlist lost the five devices of its bypass timer and gained one switch, and with the same seeds sample 3 at tt now searches band 7 and locks at 0.923 V. The samples therefore behave as a new draw, and the missing margin stands in `signoff/pending` as `static-error-margin`. The flow's setup slack fell from 0.500 to 0.333 ns with the watchdog's logic (1117 cells against 918), and the worst path is still the window's code switch on the falling reference edge.

### CI run of 94846db

The figures come from `signoff run` on `signoff/alric.toml` and `signoff/cml_div4.toml` inside `.ci/run`, at the corners of the specification: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low). The run was on a clean clone of commit 94846db on 8 cores, with one `make loop-compare` run beside it at low priority. It took 54 minutes and ended with `signoff/cml_div4.toml` at SIGNOFF PASS and `signoff/alric.toml` at SIGNOFF OPEN, not signed off: 34 of its 35 row items and its 3 planted faults passed, and the one failed item, `static_error_every_part` at tt and ss, is listed in `signoff/pending`. After it the oscillator's tail mirror and gate filter were changed (commit c44db34), and the jitter and oscillator noise of the present circuits come from model bench runs of commit 3b9c4de outside CI (see Oscillator noise by source). Every ngspice run is deterministic. `doc/datasheet.md` gives every row at each corner with its source (ngspice on the extraction and the schematics, the extraction alone, the real-number model, or the routed logic) and its bench, and the figures that no row judges. The open items are in `signoff/pending`.

In that run every binding row of the specification is met at tt, ss and ff, and so are the project's rows for fast lock in every part except the static error of one mismatch sample at tt and one at ss. The jitter estimate is 0.72 / 0.48 / 1.10 ps at tt / ss / ff against 1.5 ps, which also meets the 1.2 ps stretch goal. The cold start takes 14.08 / 13.50 / 11.39 µs against 20 µs (14.31 / 13.84 / 11.66 µs with the detector's offset at ±10 ps), so the 12 µs stretch goal is met at ff only. The relock takes 1.43 / 1.93 / 1.21 µs, within the project's 2 µs goal (2.02 / 2.29 / 1.71 µs at ±10 ps, against 4 µs). At ff with 125 °C and 1.71 V the nominal part's static error is -8.8 ps, its cold start 11.76 µs and its relock 1.05 µs, and at ss with -40 °C and 1.71 V the cold start is 13.48 µs. The static error of the 8 mismatch samples lies within -11.7 to +3.4 ps at tt, -11.5 to +2.8 ps at ss and -5.8 to +6.7 ps at ff, and sample 3 misses the 10 ps row at tt and at ss. The pump's UP/DN mismatch is at most 0.69 % and `gain_ratio` at least 0.89.

### Settled tuning

Every tuning point is now read on the oscillator's settled curve (see Oscillator bench above). Before, each point was read 8 to 14 ns after a start from `lp` at 0.9 V and `ln` at 0.3 V, while the varactor gates, the bank plates, the tail gate and `vctrl` were still relaxing, and the readings were a few MHz high. The table gives the oscillator bench's figures before (runs of commit 68f05dd outside CI, one a corner) and after (the CI run above).

| Figure | tt | ss | ff |
|---|---|---|---|
| Band that the search picks | 7 → 6 | 4 → 3 | 9 → 9 |
| `vcal` (V) | 0.951 → 0.952 | 0.878 → 0.880 | 1.037 → 1.038 |
| Lock voltage (V) | 0.929 → 0.785 | 0.861 → 0.702 | 0.903 → 0.929 |
| Kvco at the low end of the pull range (MHz/V) | 118 → 126 | 128 → 143 | 119 → 107 |
| Kvco at the high end (MHz/V) | 132 → 143 | 127 → 148 | 136 → 138 |
| Pull-range margin to 0.4 V (MHz) | 22.6 → 24.3 | 17.9 → 21.1 | 27.8 → 26.0 |
| Pull-range margin to vdd - 0.4 V (MHz) | 35.0 → 40.4 | 30.0 → 38.4 | 37.9 → 40.7 |
| Lowest frequency (GHz) | 2.3302 → 2.3265 | 2.2394 → 2.2329 | 2.3985 → 2.3967 |
| Highest frequency (GHz) | 2.8145 → 2.8148 | 2.7409 → 2.7429 | 2.8603 → 2.8587 |
| Worst overlap of adjacent bands | 0.788 → 0.795 | 0.738 → 0.754 | 0.822 → 0.826 |
| Margin after moving to the other temperature extreme (MHz) | 52.4 → 38.4 | 43.4 → 22.2 | 60.4 → 62.6 |
| Largest drift over a read window (MHz) | not read → 0.057 | not read → 0.067 | not read → 0.025 |

The search picks one band lower at tt and ss, because the settled curve is lower, and the lock voltage falls by 0.14 V at tt and 0.16 V at ss. The pull range's margins to the control limits grew at tt and ss and fell by 1.8 MHz at ff, and Kvco rose by 7 to 16 % at tt and ss. The margin after a move to the other temperature extreme fell most at ss, from 43.4 to 22.2 MHz, because the band searched at 125 °C now locks lower on its curve. Every oscillator row still holds at every corner. The lower lock voltage moved the detector's static error by up to about 5 ps, which is why a sample at tt now misses the every-part row.

### Static phase error in every part

The detector bench splits each mismatch sample's static phase error into the offset that each cause alone would give (see Detector bench above). The detector's flops and gates are 16 times the unit size behind matched input buffers, the switch drivers are 3 times larger, the buffer's input pairs and mirror loads and the PMOS reference branch are sized for matching, and the replica-side switch widths are fitted on the wired netlist (see Drawn charge pump). Ranges over the 8 samples in the CI run of 09ec386, each term being the offset that its cause alone gives (ps, fb - ref, positive when `fb` is late):

| Term | tt, 8 samples | ss, 8 samples | ff, 8 samples | ff, 125 °C, 1.71 V, nominal |
|---|---|---|---|---|
| Static error | -6.1 to +3.2 (6) | -6.8 to +7.5 (4) | -4.7 to +3.8 (2) | -4.2 |
| UP/DN current mismatch over the overlap | -2.6 to +3.6 (3) | -3.3 to +3.9 (5) | -2.2 to +2.6 (3) | -3.1 |
| Skew of the UP and DN paths | -2.7 to +3.5 (4) | -4.1 to +4.3 (4) | -1.9 to +2.2 (4) | -0.1 |
| Switching charge | +3.8 to +8.3 (8) | +3.8 to +12.3 (1) | +1.9 to +9.2 (1) | +13.0 |
| Buffer offset on the switched nodes | -5.1 to -0.0 (8) | -5.5 to +1.0 (8) | -5.0 to -1.0 (8) | -5.7 |
| Leakage onto vctrl | -0.00 to +0.00 | +0.01 to +0.01 | -0.00 to +0.00 | +0.01 |
| Residual | -5.6 to -1.2 (6) | -5.8 to -1.0 (1) | -5.1 to -1.1 (6) | -8.3 |
| Overlap (ps) | 230 to 232 | 294 to 297 | 167 to 168 | 243 |
| Buffer offset (mV) | +0.0 to +3.0 (8) | -0.5 to +2.6 (8) | +0.7 to +3.8 (8) | +3.7 |
| UP/DN mismatch at the lock voltage (%) | -1.56 to +1.12 (3) | -1.31 to +1.11 (5) | -1.53 to +1.32 (3) | +1.27 |
| gain_ratio | 0.92 to 0.96 | 0.91 to 0.94 | 0.86 to 1.05 | 0.95 |

The sample with the largest magnitude is in brackets. The switching charge and the residual each have one sign in every sample and cancel in part, and the buffer's offset is mostly of one sign, small against them. The residual is the difference between the pump's charge into the held `vctrl` of the split's decks and into the real filter, which no budget line covers.

The 10 ps of the row `static_error_every_part` holds these 8 samples at each corner's lock voltage and is no bound on every part. A run of the detector bench with 16 samples at tt and ss outside CI (`signoff sim signoff/alric.toml detector --corner ss,tt --samples 16` on the circuits of 09ec386, whose samples 1 to 8 are the CI draw) gave samples 9 to 16 at -7.7 to +4.5 ps at tt and -9.2 to +8.7 ps at ss, and at ss, -40 °C and 1.71 V at the low end of the pull range the settled bench's 8 samples settle at +6.7 to +22.0 ps. The ±10 ps of the rows `cold_start_every_part` and `relock_every_part` is an assumed offset, not a measured bound.

### Cold start and relock

The cold start's timeline at 80 MHz, from the model bench's nominal run at each corner in the CI run (µs from reset release, model):

| Event (µs) | tt | ss | ff | ss at -40 °C and 1.71 V |
|---|---|---|---|---|
| Bias settling ends | 0.82 | 0.82 | 0.82 | 0.82 |
| Race 1 | 0.88 to 2.48 (band 8) | 0.88 to 2.48 (band 8) | 0.88 to 2.48 (band 8) | 0.88 to 2.48 (band 8) |
| Race 2 | 2.59 to 4.19 (band 4) | 2.59 to 4.19 (band 4) | 2.59 to 4.19 (band 12) | 2.59 to 4.19 (band 4) |
| Race 3 | 4.31 to 5.91 (band 6) | 4.31 to 5.91 (band 4) | 4.31 to 5.91 (band 10) | 4.31 to 5.91 (band 4) |
| Race 4 | 6.02 to 7.62 (band 6) | 6.02 to 7.62 (band 6) | 6.02 to 7.62 (band 10) | 6.02 to 7.62 (band 6) |
| Race 5 | 7.73 to 9.33 (band 7) | 7.73 to 9.33 (band 5) | 7.73 to 9.33 (band 11) | 7.73 to 9.33 (band 5) |
| Race 6 | 9.44 to 11.04 (band 7) |  |  |  |
| Races, of which repeats | 6, 2 | 5, 1 | 5, 1 | 5, 1 |
| Pump enabled (`band_valid` just before) | 11.19 | 9.48 | 9.48 | 9.48 |
| Phase error under 20 ps | 11.83 | 10.23 | 10.23 | 11.83 |
| Acquisition, pump enabled to under 20 ps | 0.64 | 0.75 | 0.75 | 2.35 |
| Cold start, worst of three targets (`cold_start`) | 14.08 | 13.50 | 11.39 | 13.48 |
| Same with the detector offset at ±10 ps (`cold_start_every_part`) | 14.31 | 13.84 | 11.66 | 13.51 |

The search takes 1.71 µs a race at M = 128 (4 settle cycles, the 128-cycle gate and the handshakes). Which of its two counts a band near the target reads depends on the oscillator's phase at the gate, so a search spends one or two repeats of a marginal race, and one start phase of the model says little about the mean. In Icarus runs outside CI with the parameters of a tt model bench run made before the pump and detector were resized, over 24 start phases of the oscillator, the search averaged 5.38 races (10.06 µs) and the cold start 12.00 µs at 80 MHz (at most 13.27 µs), and the fast-acquisition window took the mean acquisition from 1.65 to 1.30 µs. The 12 µs stretch goal is met at ff and missed at tt and ss, where the row takes the worst of the three targets, and stands in `signoff/pending`.

Relock after a 10 µs loss at each of the eight 640 MHz phases of the release, target at 2.56 GHz (µs, model bench in the CI run):

| Phase of the 640 MHz clock at the release | tt | ss | ff | ss at -40 °C and 1.71 V |
|---|---|---|---|---|
| 0/8 | 0.59 | 0.65 | 0.38 | 1.06 |
| 1/8 | 0.38 | 0.54 | 0.47 | 0.62 |
| 2/8 | 0.51 | 0.38 | 0.80 | 0.49 |
| 3/8 | 0.85 | 0.68 | 0.94 | 0.38 |
| 4/8 | 1.01 | 0.95 | 1.04 | 0.69 |
| 5/8 | 1.14 | 1.82 | 1.12 | 2.17 |
| 6/8 | 1.09 | 1.57 | 0.80 | 1.98 |
| 7/8 | 0.80 | 0.99 | 0.66 | 1.71 |
| Worst of the phases and three targets (`relock`) | 1.43 | 1.93 | 1.21 | 2.30 |
| Same with the detector offset at ±10 ps (`relock_every_part`) | 2.02 | 2.29 | 1.71 | 2.31 |

At ss with -40 °C and 1.71 V, which only the cold-start row there judges, the worst relock is 2.30 µs, over the project's 2 µs goal.

With the divider's release delayed by about 0.5 ns, the start errors of the eight phases lie between about 0.45 ns early and 0.9 ns late at tt, and the tails of the phase step and of the held frequency error cancel over most of that range. Every cold start and relock also runs with the detector's offset at +10 and -10 ps, for a part at either edge of the static error's bound: the worst cold start is 14.31 µs (tt) and the worst relock 2.29 µs (ss) (rows `cold_start_every_part` and `relock_every_part`).

### Drawn divider

The CML divide-by-4 is drawn by `layout/cml_div4.py` (`make layout`), 80.35 by 34.93 µm, 2806 µm² as signoff reports it (reported, never binding). Its own configuration, `signoff/cml_div4.toml`, finds no DRC error in the kit's KLayout deck or in Magic's full rules, matches LVS (51 devices, 7 ports) and extracts 203 fF of wiring capacitance, 8 to 15 fF on each latch output. The divider bench drives it with antiphase sines of 0.2 V per side through 100 Ω around 0.52 V, sinks the bias block's `ib_div` current at the corner from `ib`, and loads it with `tspc_div8` from its schematic. It searches upwards from 2.2 GHz in 1 GHz steps and then cuts the gap into quarters down to 20 MHz, with three frequencies of each step run side by side.

| Highest input frequency divided by exactly 4 (GHz) | tt | ss | ff |
|---|---|---|---|
| Schematic without wire loads | not measured | not measured | not measured |
| Extraction, in the CI run | 6.98 | 5.11 | 9.12 |
| Bias current from `ib` (µA) | 20.1 | 16.2 | 25.0 |

The divider bench was not run on the schematic in its present form, so that row has no figures. An earlier form of the bench (a fixed 20 µA bias and a search up to 6 GHz) found that the schematic divided by exactly 4 up to 5.95 GHz, the highest frequency that its search reached, at every corner (commit 5bf4335 records it). Just above its limit the extracted divider gives 22 to 26 output edges in 128 input cycles where 32 are due, so it fails by dropping cycles.

![Drawn divider](cml_div4_layout.png)

### Drawn oscillator core

The oscillator core is drawn by `layout/vco.py` (`make layout`), 52883 µm² as signoff reports it (reported, never binding). Its configuration, `signoff/vco.toml`, finds no DRC error in the kit's KLayout deck or in Magic's full rules and matches LVS (121 devices, 12 ports). Magic's extraction has one instance per finger, 779 in all, so the benches simulate the core's schematic, flattened, with the extraction's 421 wiring capacitors (3484 fF in all), which `make wired` writes with `layout/wired.py` into `build/wired/vco.spice`. Both configurations name it as the core's extracted netlist. The plates of alike bank units are left unnamed by the match, because any order of the units of one bit matches, and `layout/wired.py` names each of them by the devices that it joins. Extraction is capacitance only.

The `tank` bench reads the band-0 top with `vctrl` at vdd - 0.4 V on the settled oscillator, with the coil's pi model, and with the schematics of the bias cell, the dividers and the output buffer that it includes itself, because signoff gives it the core alone. It also sums the wiring capacitors on each tank node. The first drawing put 464.5 fF of wiring on lp and 468.8 fF on ln, with the fixed capacitor's bottom plate on ln, and the band-0 top at ss fell from 2.743 GHz on the schematic to 2.580 GHz. The fixed capacitor was split into two halves with opposite plates (lp and ln then differ by 0.1 fF) and cut from 1.03 to 0.87 pF, after which the top is 2.778, 2.714 and 2.810 GHz at tt, ss and ff (runs of commit 454e548 outside CI), and every oscillator row holds at every corner on the drawn core (`doc/datasheet.md`, Drawn oscillator core).

![Drawn oscillator core](vco_layout.png)

### Drawn charge pump

The charge pump is drawn by `layout/chargepump.py` (`make layout`), 27543 µm² as signoff reports it. Its configuration, `signoff/chargepump.toml`, finds no DRC error in the kit's KLayout deck or in Magic's full rules and matches LVS, and Magic extracts the 16 shorted dummies of the DAC arrays, which LVS drops. As for the oscillator core, every bench simulates the pump's schematic, flattened, with the extraction's 658 wiring capacitors (2.75 pF), in `build/wired/chargepump.spice`, and the two planted faults in the pump rebuild that netlist from the faulted schematic. The switched nodes `pu` and `pd` carry 43.3 and 24.1 fF of that wiring.

The replica-side switch widths (NMOS 7 and 8.4 µm at 0.15 µm, PMOS 11.75 and 14.25 µm) were fitted on the wired netlist with scratch sweeps outside the benches, which call the benches' own run functions: the free-`vctrl` offset of the nominal part at the lock voltages of tt, ss, ff and ff at 125 °C and 1.71 V, and at 0.49 and 0.80 V at ss, -40 °C and 1.71 V, then the detector bench's 8 samples at ss for two PMOS pairs either side of the kept one. These sweeps are not repeated in CI. In the CI run of 09ec386 the pump's own configuration gives -1.3, +0.8 and -2.2 ps at tt, ss and ff (`pump_offset`), the detector bench's 8 samples lie within -6.1 to +3.2, -6.8 to +7.5 and -4.7 to +3.8 ps, the nominal part at ff, 125 °C and 1.71 V at -4.2 ps, and the settled bench's 8 samples at ss, -40 °C and 1.71 V at +6.7 to +22.0 ps (`doc/datasheet.md`, Drawn charge pump, with the terms of each cause).

The switching charge and the residual of the held decks are each of one sign in every sample, and of opposite signs (+1.9 to +12.3 ps and -5.8 to -1.0 ps over the three corners), and the buffer's offset term is mostly negative, so systematic terms of a few picoseconds cancel in the mean. The settled bench's samples all lie positive, at low ends from 0.42 to 0.55 V, and the largest error is that of sample 4, whose low end is the lowest (0.42 V). The others do not fall in the order of their low ends, so their mismatch adds to the dependence on the control voltage.

![Drawn charge pump](chargepump_layout.png)

### Whole transistor loop at tt

`make loop-whole` ran once in this work, on commit 64a16c2, whose circuits are those of the CI run. It runs every block on transistors, the extracted divider included, for 3.5 µs, from the band (7), preset (0.927 V), release and start error (1.33 ns) that the loop bench of that commit chose on the tuning curve read before the oscillator was settled. It took 4878 s of CPU (1394 s per µs) on one core. Its oscillator starts with the run, so its frequency drifts for the first few hundred ns as in the model bench's start run.

`make loop-compare` on commit 94846db then ran the loop bench with its settling run and the model in the whole run's band and from its preset, on that commit's settled curve of band 7, with the lag and the drift that the same bench measured (`start_drift_hz` 7.58 MHz with 121 ns, `lag_share` 0.079 with 118 ns), and compared both with the whole run's record cycle by cycle. It took 1762 s of CPU beside the CI run.

| Figure | Whole run | Settling run | Model |
|---|---|---|---|
| Start phase error (ps) | 1328 | 1288 | 1288 |
| Phase error left at cycle 8 (ps) | 603 | 525 | 335 |
| Deepest undershoot in the first 60 cycles (ps) | -54 | -90 | -116 |
| Lock, peak-to-peak over the last 40 cycles (ps) | 0.24 | 2.89 | |
| Static phase error, mean of the last 40 cycles (ps) | +14.5 | | |
| Largest gap per cycle from the whole run, share of its start error | | 6.5 % | 21.5 % |
| The same before the lag and drift were added (loop bench of 64a16c2) | | 13.0 % | 25.7 % |

With the lag and the drift the settling run follows the whole transistor loop within 6.5 % of the start error, and part of that is the 40 ps by which their start errors differ. The model still departs by up to 21.5 %, over the 20 % that the model agreement row allows against the settling run (15.8 % in the same bench), so the gap stands in `signoff/pending`. It is the model against the settling run in the first 12 cycles, where the model corrects faster. In `step_tb` runs by hand on the parameters of an earlier comparison, 2.3 points of it came from the pump's code-63 current, which is 4 % below the 63/38 of the code-38 current that the model scales, and the model needed about 15 % less pump charge a cycle to come within 13 % of the whole run. The next cause is therefore the transistor pump's charge per cycle in pulses of about 1 ns, which the model takes as its DC current times the pulse width and which no bench measures yet.

A second `make loop-whole` at tt ran on commit a4b9b12, which has the settled tuning curve, the oscillator's lag and drift in the settling run and the model, and the quieter tail. Its oscillator still had the analog bypass timer, whose switch is open once the loop runs, as the logic-driven switch is. The loop bench chose band 6 from 0.786 V with a start error of 1190 ps, and the whole run, the settling run and the model all started from there in one bench run. The settling run stayed within 6.4 % of the whole run's start error and the model within 19.7 %, just inside the 20 % allowed and still twice the 10 % goal, so the gap stays open in `signoff/pending`. The whole run's static phase error over its last 40 cycles was +6.9 ps and its lock figure 1.63 ps. It took 4286 s of CPU (1225 s per µs) at low priority beside the other runs of this work.

### Logic flow

`flow/run.sh` takes `alric_ctrl` through the stock OpenROAD flow on sky130hd (SystemVerilog read by slang), with `ref` at 12.5 ns and `fb` at 10.5 ns as asynchronous clock groups, repair and timing at the slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) Liberty corners and a 5 % derate. The `flow` bench runs it in its sign-off folder and reads the worst slack of each corner, the route and antenna violations and the cell count from the flow's reports. In the CI run it placed and routed 918 cells (10122 µm² without tap cells), with 0.500 ns of setup slack at the slow corner and 2.604 ns at the fast one, 0.358 and 0.088 ns of hold slack, and no route or antenna violation. The setup slack fell from 1.05 ns when the fast-acquisition window's code switch on the falling `ref` edge became the worst path, and the worst hold paths are the synchronisers at the fast corner. The flow took 279 s of CPU on 2 threads.

### Oscillator noise by source

The model bench splits the free-running oscillator's phase noise at 1 MHz by device, from each device's own `.noise` output at the 12 bias points through the same impulse sensitivity, and writes `oscillator_noise_sources.csv`. The table gives each source's share of the sum over devices. Before is the circuits of 94846db (tt from a model bench run of the bench code of 9f42331; ff from the same arithmetic in a script outside the bench, on the bias points of the CI run of 2e29b40). After is the present circuits, model bench runs of commit 3b9c4de at tt, ss and ff outside CI. These are estimates from simulated impulse sensitivity and device noise, not from a noisy transient.

| Source | tt before | ff before | tt after | ff after |
|---|---|---|---|---|
| Bias cell (reference, mirror input `XMn0`, oscillator sink `XMnvco`) | 50.8 % | 54.9 % | 1.6 % | 3.3 % |
| Gate filter resistor `XRT` | 38.9 % | 37.8 % | 7.0 % | 13.7 % |
| Tail mirror diode `XPB` | 5.3 % | 5.1 % | under 0.1 % | 0.1 % |
| Cross-coupled pair | 2.9 % | 1.3 % | 54.0 % | 50.0 % |
| Tail device `XPT` | 1.1 % | 0.7 % | 20.1 % | 23.4 % |
| Coil | 0.8 % | 0.2 % | 15.2 % | 8.5 % |
| Varactor bias resistors, bank switches and plates, others | under 0.2 % | under 0.1 % | 2.1 % | 1.0 % |
| L(1 MHz), dBc/Hz (`vco_noise_1mhz_dbchz`) | -107.4 | -103.1 | -118.8 | -116.9 |

The mend is at the cause. The tail mirror is now 1:45 from a 100 µA reference (1:225 from 20 µA before), and the gate filter is about 370 kΩ into about 50 pF (a 40 pF PMOS gate capacitor beside the tail gate), a corner near 9 kHz in place of 0.17 MHz. Jitter (`jitter_ps`) went from 0.72, 0.48 and 1.10 ps to 0.35, 0.45 and 0.31 ps at tt, ss and ff, and the figure of merit `jitter_fom_db` is -237.3, -236.1 and -237.5 dB with the lock power from the blocks' currents (15.0, 12.0 and 18.8 mW, which leaves out the detector's and logic's switching). At the crossings, model bench runs of commit c44db34 outside CI gave 0.386 ps at ss, -40 °C, 1.71 V and 0.400 ps at ss, 125 °C, 1.71 V with low R and C. The other two crossings (ff, 125 °C, 1.71 V and ff, -40 °C, 1.89 V with high R and C) were not run. At ss the pump (0.30 ps) and the divider (0.21 ps) now dominate.

With the analog bypass timer of that tail, a reset shorter than about 5 µs left the tail 8 to 11 % low for tens of µs. The logic now drives the bypass (`tail_fast`), and the tail bench judges the restart after 0.5 to 10 µs off at every corner (row `tail_restart`).

### Crossing corners

These runs were made on earlier circuits, before the detector and pump were resized, the divider's release was delayed and the logic's window was added, and they were not repeated on the present ones except where a row now gates the case. Each block bench ran once outside CI at the crossings of the specification's ranges, from a configuration in `build/` that includes `signoff/alric.toml` (or `signoff/cml_div4.toml`) and adds four corners. The circuits of the table were those of commit 07a89ed, before the oscillator's tail filter change of commit d29a9fb, which moves no operating point, and before the mends below. Each run is one sample without mismatch unless stated. Every run, here and below, takes the divider from its extraction and every other block from its schematic, and the model bench's cold start, relock, bandwidth, peaking and jitter are model figures (the real-number model, the linear loop and the noise budget) from block parameters simulated in the same run.

| Bench, figures | ss, -40 °C, 1.71 V | ff, 125 °C, 1.71 V | ss, 125 °C, 1.71 V, low R and C | ff, -40 °C, 1.89 V, high R and C |
|---|---|---|---|---|
| divider, `fmax_ghz` | 6.75 | 6.51 | 6.09 | 7.37 |
| detector, static error (ps) and spur (dBc) | 4.8, -69.7 | 28.9, -74.7; worst of 8 mismatch samples 46.1, -73.3 | 3.5, -67.0 | 12.4, -73.8 |
| oscillator, tuning (GHz) | 2.257 to 2.758 | 2.400 to 2.869 | 2.454 to 2.925 | 2.215 to 2.712 |
| oscillator, overlap, swing, duty (%), drift margin (MHz) | 0.73, 1.045, 47.3, 52.7 | 0.82, 1.035, 50.8, 36.7 | 0.79, 1.031, 50.0, 36.4 | 0.78, 1.044, 50.0, 70.3 |
| model, cold start and relock (µs) | not measured, the bench stopped | 68.9 and 60, missed | not measured, the bench stopped | 16.8 and 1.99 |
| model, bandwidth (MHz) and peaking (dB) at both ends of the pull range | not measured | 2.21, 2.65 (missed); 1.28, 1.15 | not measured | 2.14, 2.47; 0.99, 0.94 |
| Icp·R against tt | 0.94 | 0.99 | 0.96 | 1.05 |

Every divider, detector and oscillator row held at the four crossings in those runs, the detector's worst mismatch sample at ff and 125 °C with 3.9 ps to spare. Three cases failed in the model bench, and two of them are mended in the design:

- At ss and -40 °C, `vcal` fell to 0.751 V and the low end of the searched band's pull range lay 1.5 MHz beyond the 0.4 V control limit, so the model bench stopped. The `vcal` divider is now 10/22 of vdd instead of 10/23, about 65 mV higher. The row `cold_start_slow_cold` runs the model bench at ss, -40 °C and 1.71 V in every CI run, and gave 14.6 µs in the CI run of 9d95544.
- With low resistors and capacitors at ss the `wide` window is 0.825 ns, and the model bench's window run stopped because the window's delay line still carried the previous cycle. The run now has two cycles at zero offset between the early and late sides. One model run there outside CI, with the new `vcal` divider and the old pump, met every model row (cold start 12.9 µs, relock 1.60 µs, bandwidth 1.91 and 1.97 MHz, peaking 1.38 dB, jitter 0.78 ps). No row gates this case, because a row's `at` key cannot set the resistor and capacitor corner, so it stays listed in `signoff/pending`.
- At ff, 125 °C and 1.71 V the pump's UP current was 5 % above DN, because its PMOS reference cascode ran out of headroom. The PMOS DAC units and mirrors are now 10/2, which brings the mismatch there to +1.0 % in the model bench's pump deck and keeps it within ±1 % at the lock voltage at tt, ss, ff and ss with -40 °C. One model run there outside CI, with both changes, still settled at -22.5 ps, because the switching charge of the detector and pump is about 7 fC a cycle there against 2 fC at tt, so the cold start (70.6 µs) and relock (60 µs, the run's length) never reach 20 ps. Its bandwidth was 2.25 and 2.38 MHz, its peaking 1.27 dB and its jitter 0.79 ps. A first run of it beside a CI run reached the bench's time-out in the oscillator's `.noise` runs, which need gmin stepping at every bias point there, and alone the bench took 8.5 minutes. The first crossing run there had found no crossing in the output buffer's edge run of the noise budget, with the budget code before its commit, and neither of these runs met that again. The resized detector and pump mend it at its cause (static error -7.8 ps there), and the rows `static_error_hot_low`, `cold_start_hot_low` and `relock_hot_low` now run the detector and model benches at ff with 125 °C and 1.71 V in every CI run.

After the `vcal` change the detector bench was run again, one sample each, at ss with -40 °C (static error 5.0 ps, spur -69.9 dBc) and at ff with 125 °C (25.0 ps, -85.4 dBc, and 22.3 ps, -84.3 dBc with the new pump), and the oscillator bench at ss with -40 °C met every oscillator row. These runs used a copy of the oscillator from before its tail filter change. A model run at ss, -40 °C and 1.71 V with low resistors and capacitors, which is not one of the four crossings, stopped on the model bench's own check, because the low end of the pull range (0.435 V) lies within 0.05 V of the tuning table's end at the 0.4 V limit.

### CPU time

CPU time of each bench run in the CI run of 09ec386, each bench on one core or a few with the others beside it on 8 cores. CPU time is each bench's own and its finished child processes', as the benches print it. The detector bench runs once for each of 8 mismatch samples and once more, without mismatch, at ff with 125 °C and 1.71 V, and the settled bench once for each of 8 samples at ss with -40 °C and 1.71 V. The model bench also runs at ss with -40 °C and 1.71 V and at ff with 125 °C and 1.71 V for the rows there.

| Bench | tt | ss | ff |
|---|---|---|---|
| oscillator | 866 s | 795 s | 1008 s |
| loop, whole bench | 3002 s | 2744 s | 3243 s |
| loop, settling run (5.5 µs) | 1722 s | 1509 s | 1793 s |
| loop, ten-cycle transistor run | 375 s | 342 s | 413 s |
| detector, each sample | 153 to 249 s | 148 to 188 s | 189 to 219 s; 603 s at 125 °C and 1.71 V |
| settled, each sample | | 241 to 334 s (-40 °C, 1.71 V) | |
| pump | 19 s | 16 s | 18 s |
| tail | 12 s | 13 s | 13 s |
| model, whole bench | 1944 s | 1887 s | 2369 s |
| model at the crossings | | 2007 s (-40 °C, 1.71 V) | 1302 s (125 °C, 1.71 V) |
| charge (`signoff/chargepump.toml`) | 320 s | 315 s | 360 s |
| divider (`signoff/cml_div4.toml`) | 240 s | 201 s | 286 s |
| flow (no corner) | 463 s | | |

The whole `.ci/run` took 84.2 minutes and 589 minutes of CPU, 4065 s on the rows of `signoff/alric.toml` and 928 s on its planted faults, which follow the rows; the other three configurations ran beside them. The longest chain is the loop bench at ff, which ran from the start of the rows for 63 minutes of wall time, followed by the faults. The 60 minutes that CI should keep to are missed by 24 minutes. On the same circuits the oscillator bench took 795 to 1008 s of CPU here, against 569 to 719 s in the CI run of 171b41d, and the tail bench 12 to 13 s against 9 to 10 s, so this run's machine ran these benches 24 to 40 % slower. The settled bench adds 37 CPU-minutes, and the loop bench's settling run took 1509 to 1793 s against 931 to 1108 s, more than the machine alone explains, which points at the detector's input buffers and the pump's shorter switches, whose faster edges take more time steps; this was not measured apart. The CI run of 424498a took 51.3 minutes on 8 cores.

### Plots

![Tuning curves at tt](tuning_tt.png) ![Lock transient at tt](lock_tt.png)

Both plots come from the typical runs of the CI run of 94846db (`make plots` with `OSCILLATOR_RUN` and `LOOP_RUN` set to its folders).

## Commands

On a fresh machine of this kind (ngspice 45, Icarus Verilog 13, Yosys with `read_slang`, the SKY130 PDK under `$PDK_ROOT` and `signoff` installed), from the repository's root:

| What | Command |
|---|---|
| Main job: the typical closed loop | `make loop` |
| Tests: unit tests of the measurements, then `signoff run` on every configuration | `python3 -m pip install -r requirements.txt && make check` |
| One bench at tt | `make oscillator`, `make detector`, `make pump`, `make model`, `make logic` (the detector and model targets also run their rows' crossings, at tt with 1.71 V and -40 or 125 °C) |
| The drawn divider's, oscillator core's and charge pump's GDS, and their pictures | `make layout`, `make layout-plot` |
| The oscillator core's and charge pump's netlists for the benches: each schematic, flattened, with the wiring of its extraction | `make wired` |
| The tank bench at tt, on the drawn oscillator core | `make tank` |
| The charge bench at tt, on the drawn charge pump | `make charge` |
| The settled bench at its row's corner (ss, -40 °C, 1.71 V), nominal part | `make settled` |
| The logic through the OpenROAD flow | `make flow` |
| Phase noise by source from a typical model run | `make model && make phase-noise` (needs matplotlib) |
| The divider bench at tt, on the extracted divider | `make divider` |
| The whole transistor loop at tt for 3.5 µs, beside the loop bench (about 1.4 to 3 hours of one core) | `make loop-whole` |
| The loop bench's settling run and model against an earlier whole run, started alike | `make loop-compare WHOLE=build/loop_whole/spec/loop/tt` |
| One corner of every block testbench | `make blocks CORNER=ss` |
| Tuning and lock plots from the typical runs | `make oscillator loop && make plots` (needs matplotlib) |
| The behavioural loop with one block at a time on transistors | `make bringup` |

`.ci/run` does the same from a clean clone, installing what it needs first.

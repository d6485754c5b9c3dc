# Design failures

Each note gives what failed, its cause and the fix. They were met in schematic simulations of the circuits, in Icarus runs of the logic and the model, and in the benches, at the corner named where it mattered.

## Oscillator

- Loop gain was 1.1 at ss and 125 °C in band 15 with 3 mA and a 48 µm pair, because the coil's parallel resistance falls to about 245 Ω at 2.2 GHz. The tail was raised to 4.5 mA and the pair to 192 µm, and the varactor fingers were narrowed. The worst small-signal loop gain is now 2.35.
- The `cap_var_lvt` curve shifts by ±0.112 V at ss and ff. The slices now use `cap_var_hvt`, which shifts by ±0.074 V.
- Varactor fingers 5 µm wide had a Q of about 8 in accumulation and were a large part of the tank loss. Fingers of 2 µm give a Q of about 12.
- PMOS pull-ups on the bank plates would forward-bias their drain junctions at the top of the swing. The plates are biased through `res_high_po` resistors from the inverted bit instead.
- The larger swing smeared the varactor's C-V curve and shrank the span from 136 to 86 MHz. The varactor area was raised by 1.4 and the bias taps were spaced 0.28 V apart, which brought the span back to 135 MHz at tt.

## Bias and vcal

- A replica of the tank's common mode plus a fixed offset missed the varactor midpoint by about ±80 mV over corners, because the midpoint follows vdd and the varactor's own process shift is invisible at DC. `vcal` is now (20/23)·vdd minus the replica voltage, which lands within 8 mV of the midpoint at tt, ss and ff.
- A regular `pfet_01v8` needs 1.4 V of gate drive at L = 2 µm, so the reference's pass gate sat at 0.39 V and the opamp had no room. The PMOS mirror uses `pfet_01v8_lvt`.
- The first cascoded sinks fell out of saturation with a low-sitting diode load. They became wide-swing cascodes with 0.25 V on the bottom devices.
- Start-up sensed the NMOS mirror gate and let go too early, so a restart took 0.9 µs. It now senses the reference resistor's voltage, and a restart takes 40 to 90 ns.
- The reference resistor's unit differed in width from the loop resistor's, so head resistance moved their ratio by ±1 % over corners. Both are built from the same unit now.
- The preset step coupled through the `vcal` buffer's tail into the shared mirror gate and moved every output by about 10 %. The buffer tail has its own diode.
- The NMOS-input `vcal` buffer's tail went into triode near 0.75 V. It has a PMOS input pair.
- Summing inside the 51 pF buffer halved its bandwidth and preset settling at ss took over 900 ns. A small summing amplifier now sits ahead of a unity-gain buffer.

## Detector

- Pass-gate FETs had drain and gate swapped, so the complement node sat at mid-rail and the pulses were 1 ns wide. The pin order was corrected.
- The flop output drove the pass gate and the 3 µm driver directly, which gave reset pulses of about 1 ns. An output buffer was added and the clear path became one AOI21.
- `fb` clocked three flops against one on `ref`, so the buffer edge on `fb` was slower and the UP and DN widths differed by 55 ps in lock. The sample flops are clocked through two inverters and `ref` carries a dummy inverter.
- A minimum-size NOR turned the 240 ps UP pulse into a 120 ps clear of the sample flops, and `hold` did not fall when `ref` returned. The NOR was widened.
- Slow buffer edges shrank short pulses more than long ones, which gave a 21 ps transfer error at 1 ns. The output buffer was doubled (now 14 ps).
- `hold` rose three `fb` periods after the last reference edge, because two sample flops sat in series. One sample flop now gives 2.04 to 2.07 periods at tt, ss and ff.
- A delay chain of gates for the `wide` window moved 2:1 over the corners. A `res_high_po` resistor into about 100 fF of gate capacitance gives 0.975 to 1.075 ns.
- The whole-loop release run stopped on an overflow in the voltage coefficient of a `res_xhigh_po` delay resistor during the operating point. The delay lines use `res_high_po`.
- In the detector testbench's control block, `>` redirected output to a file instead of comparing. The comparisons use `gt` and `lt`.

## Dividers and output buffer

- The second CML stage stuck at its balanced point because its hold pair matched the sense pair and its loop gain was about 1.2. The hold pair is twice the sense pair.
- At 0.55 and 0.35 mA the first CML stage free-ran at 5.7 GHz and failed to divide 0.2 V inputs. The currents were cut to 0.3 and 0.2 mA, and the stage now free-runs near 2.6 GHz and divides down to 0.1 V per side.
- A perfectly symmetric CML divider has nothing to move it off its DC point in a noiseless simulation. Each master has one load 1 % longer.
- A scripted edit duplicated a `.subckt` and ngspice silently used the first copy. The file was repaired, with one definition per name.
- A `pfet_01v8` diode of W = 4, L = 1 put the divider's `ib` pin 1.37 V below vdd, too low for the bias cell's sinks. It became a `pfet_01v8_lvt` of W = 8, L = 1.
- A single self-biased input stage in `outbuf` gave 45.2 % duty at ss with 0.25 V inputs and a 20 mV offset. A second AC-coupled self-biased stage holds the worst case at 52.0 %.
- The first `outbuf` inverter stopped toggling at ss with 0.2 V inputs because the cross-coupled pairs held their state. The first two inverters were enlarged.
- A Miller feedback resistor across each TSPC input inverter would have been over 300 µm of `res_high_po`. The inverters are biased from a replica inverter through 41 kΩ resistors instead.
- A reset release delay of about 0.9 ns in `tspc_div8`, chosen from a model sweep at tt alone, became 1.08 ns at ss, where the divider's own delay is also longer, and the worst relock at ss rose to 2.43 µs against 2.14 µs with no delay. The delay is now about 0.4 ns at tt (0.5 ns at ss), chosen on the worse of the two corners, which gives 1.65 and 1.84 µs.

## Charge pump and loop filter

- A plain five-transistor replica buffer collapsed the replica node to 0.1 V, because it cannot source the whole pump current while both currents are steered into it. The buffer has a class-AB output stage with a floating control.
- A regular `pfet_01v8` has a threshold near 1.0 V, so the pump's `ib` pin sat 1.2 V below vdd and PMOS input pairs had no range. The PMOS side uses `pfet_01v8_lvt`.
- Regular-threshold bypass gates in the resistor ladder reached 1.1 kΩ at mid-rail. They are wider LVT gates of about 55 Ω.
- A cascode for each DAC bit put about 1 pF on the switched nodes, which did not settle within a 200 ps pulse. One shared cascode per side keeps them small.
- The PMOS source sat close to triode and the UP current sloped by about 4 µA/V with `vctrl`. The PMOS unit was widened and its cascode lengthened.
- One buffer driving `dn` of two pumps in the testbench skewed `dn` against `up`. Each pump instance has its own buffer.
- The settling runs ended 25 to 38 ps early (fb leading), which looked like +2 to +8 fC per cycle left by the pump. Most of it was numerical. At ngspice's default `trtol` of 7 and a 100 ps maximum step the trapezoid rule adds +2.8 to +3.9 fC to each pump pulse, while the same deck with 5 to 20 ps steps or `trtol` = 1 leaves -0.6 fC. The settling run and the detector bench run at `trtol` = 1. The detector bench's static error at tt fell from -22.9 to -5.9 ps with it, and the flat transfer between ±20 ps that it had shown went away.
- The pump still left +2.1 fC per cycle at ff at its 0.90 V lock voltage (-13 ps). Both switch pairs are off through the middle of each edge, and the channel charge that the replica-side PMOS releases into the floating `pu` and `pd` nodes reaches `vctrl` at the next make, more so at higher control voltages. The replica-side PMOS was halved to 8 µm and its NMOS trimmed to 15 µm, which leaves +3.9, +3.9 and -1.1 ps at the tt, ss and ff lock voltages in the detector and pump testbench.
- In 8 mismatch samples the static phase error spread from -12 to +28 ps at tt and -15 to +41 ps at ss, and the nominal part settled at -22.5 ps at ff, 125 °C and 1.71 V. The detector bench's split by cause put most of it in the random skew of the UP and DN paths through the minimum-size detector gates and switch drivers (about 16 ps one sigma at ss), then the switching charge and the replica buffer's offset on the switched nodes. We made the detector's gates 8 times and the switch drivers 3 times larger, the buffer's input pairs and mirror loads and the PMOS reference branch larger (attempt 1). The spread at ss fell to about 6 ps one sigma, but the faster driver edges moved the mean by about -13 ps at every corner (ss -23 to -3 ps).
- Attempt 2 refitted the replica-side switch widths from runs at 0.65 to 1.1 V at every corner, which centred the mean, but one ss sample stayed at +11.1 ps. Attempt 3 made the detector 16 times the unit gate and the buffer's pairs 16 times their first area, and every sample at tt, ss and ff lay within 10 ps. Its larger flops clear faster, though, so the `wide` window flops saw `upq` for less time and the window grew to about 1.18 ns at tt and 1.25 ns at ss, outside the 0.98 to 1.08 ns that the lock detector is built on. Four minimum inverters in front of each window flop and a slightly shorter delay resistor restore the window (1.025, 1.075 and 0.975 ns at tt, ss and ff). That netlist change redrew every sample, and two ss samples now lie at +10.9 and -11.8 ps. An inverter pair in front of each detector flop, to lighten the pins, added more mismatch than it removed and was dropped. The row stays open in `signoff/pending`.
- The ss samples lock between 0.67 and 0.87 V, and the nominal offset at ss rises about 26 ps/V over that range. Narrower replica-side PMOS switches flatten it, but XMPUR at 5 µm left ss sample 2 at +12.2 ps, and the best fit of the measured sensitivities (XMPUR 3.6, XMPDR 8.9 and XMNDR 17.5 µm) left it at +10.4 ps, with tt, ff and the hot crossing inside 10 ps but the hot crossing at -9.1 ps. Only XMPDR narrows the gap between the samples, and it pulls the hot crossing down, so neither change was kept.
- The faster drivers lowered the slope of the net charge against the offset by about 8 %, so `gain_ratio` at ss went from 0.95 to 1.09 before to 0.90 to 0.96, still above 0.8.
- A first scratch deck for the split kept ngspice's default trtol with a 20 ps step limit and put 10 to 20 ps of numerical error into single samples, and an even earlier one read the replica's offset right after 20 ns pulses, before the buffer had settled (-20 mV that was not there). Both were corrected before any figure was used.
- With the phase race's sampler in the detector, whose devices come before the pump's in every deck, the mismatch samples became a new draw once more. In a detector bench run at ss on commit 839ee9b sample 4 lay at -18.4 ps (switching charge -13.1 ps, buffer offset -14.0 ps, residual +9.3 ps), and the other seven and every ff sample within 10 ps. The systematic part at ss is left to the drawn pump, and `static_error_every_part` stands in `signoff/pending` again.

## Benches

- The oscillator bench stopped on its first deck with "Error: ... out of range for cosh". The kit's varactor model evaluates cosh() on wild Newton steps of the operating point, ngspice rejects the step and converges. The bench lets exactly that message through and still stops on any other error line.
- A whole transistor loop costs about 22 ms of CPU per time step at 7.8 ps, so 3 µs would take about 2.5 hours. The loop bench uses the two-run form: a settling run with the oscillator and dividers fitted to the transistor oscillator, and a ten-cycle run of every block on transistors.
- The behavioural loop dithered by about ±5 ps per cycle at ngspice's default `trtol`, which is numerical. The behavioural deck runs at `trtol` = 1.
- Releasing the detector on the same reference edge as the divider let the detector count that edge with no `fb` partner, and the loop slipped a cycle. The detector is released on the falling reference edge between.
- In the bring-up runs, including a transistor block's file after the behavioural blocks changed nothing, because ngspice keeps the first of two subcircuits of one name. The bring-up script writes a copy of the behavioural blocks without the swapped one.
- Started from `uic`, the oscillator's tail gate filter began above vdd and the tank died within 10 ns. The oscillator's bring-up run starts from its operating point with the control voltage and a tank kick held.
- The bring-up scripts first read their model header and ngspice start-up file from an uncommitted folder, so they could not run on a clean clone. Both now come from `bench/corner.py`.
- The first tail bench deck stopped on an unknown subcircuit `xfilter`, because the bench lists only `vco` and `bias` as cells. `vctrl` is now held on `vcal` through 1 kΩ and 1.3 pF, as the preset holds it, and `ib_cp` feeds a mirror load.
- In the tail bench's symmetric tank, with no kick, rounding errors grew after the bypass switch opened, and `lp - ln` was rising by 2.1 µs in the 0.5 µs run, which would have spoiled the longer off times. A 10 Ω resistor across the tank holds it still and carries no current while `lp` equals `ln`. A restart with the oscillator running agrees within 0.02 points at each corner.
- The tail bench's running-oscillator deck stopped with "timestep too small" at the reset edge, because a 100 ps edge at 199.95 ns fell between the 20 ps step points. The reset moved to 200.05 ns, so every edge lies on the step grid.
- A first draft of the tail bench negated the tail device's drain current, which ngspice gives as positive for the PMOS there, so its check that the current is steady before the reset failed. The current is read as given.

## Control logic

- One missing reference edge inside the first gate raised band 8's count from 126 or 127 to 128, so it read fast, and the search left it with `band_valid` set and 31.6 MHz below the target (logic bench, case `gate_outage`). One missing edge stretches the ref/4 toggle to three `fb` samples, under the void threshold of four, and lengthens the gate by one count. A race that reads fast by one count or less is now run once more and the second race decides.
- With the start-up time that the model bench measures (0.9 µs at tt, 1.07 µs at ss) in the model, the oscillator started inside the first gate after the 64-cycle bias settling, and the logic bench's boundary cases made wrong decisions. Bias settling is now 128 reference cycles (1.6 µs).
- The repeated marginal races made the search at M = 256 with every band one resolution off run up to ten races (about 34 µs), past the testbench's 25 µs wait, which counted it as a search without a band. That case now waits 40 µs at M = 256.
- `lock` fell one reference cycle after `pump_en`, because the enable was taken from a register. `lock` is now gated directly by the pump enable and the loss flag.
- Testbench: `rst_n` was set in its declaration, which gives no event at time 0, so the `fb`-domain flops stayed unknown and the first search failed. The testbench drives `rst_n` low at time 0.
- Testbench: register writes right after reset were lost while the reset synchroniser still held the logic, so the runs at M = 256 ran at 128 without a word. The testbench waits three cycles after reset.
- Testbench: resetting a running loop moved the band with the pump enabled, which the model's assertion rejects. The testbench recalibrates first so that `preset` is up.
- Icarus 13 mis-compares strings in a `case` statement at run time, and rejects `string.getc()` inside expressions. The bench and the model use `if` chains and string indexing.
- Three missing reference edges inside the gate of a band 1 to 2 resolutions slow of the target could leave the toggle's longest level at four `fb` samples, under the void threshold, and the race read three counts high (M + 2 for a band that counts M - 1). In 3 of 96 runs of the new case `outage_slow_band` the search kept a band 22 to 34 MHz below the target with `band_valid` set. A race that reads M + 2 after a stretched level (three unchanged samples) is now run once more as well.
- A deferred check of the final band in place of the immediate repeat of every marginal race (three strikes before `cal_fail`, a failed check moving to the faster neighbour) cut the mean search at tt from 5.38 to 5.17 races, but a band within ε below the target reads M or M - 1 by phase alone, so the check failed without any outage in 2 of 24 start phases and the worst cold start over those phases rose from 13.27 to 14.96 µs (80 MHz) and from 14.13 to 15.84 µs (worst of three targets). A restart of the search on a failed check, as first planned, ended 10 of 160 healthy boundary searches in `cal_fail`. The immediate repeat was kept.
- Under a runt every 31 reference cycles for the first 15 µs the search left band 3 instead of 6 with `band_valid` set, and the loop sat at the 0.4 V control limit with nothing to start a new search (fourth review, DR24). The sequencer now has a lock watchdog that searches again when the loop slips after 1024 cycles, and clears `band_valid` when it does (DR28).
- Testbench: the case `watchdog_recalibration` waited on `band_valid` before the recalibration had cleared it, so it passed through at once. It waits two reference edges after the register write.
- The first phase races voided themselves. A race restarts the divider just before its gate opens, so the monitor's two synchroniser flops and its last sample of the reference toggle still held values from before the stop, and with a band 5 % fast the stale samples and one real level made four unchanged samples. Two voids in a row ended the search in `cal_fail` in 1 of 96 runs of `extra_edges`, and the testbench then waited forever for a gate. A race now counts silence from the third `fb` cycle of its gate, when the stale samples have passed.
- The same stale samples set the loss flag 50 ns after the loop's release in 2 of 3 cold starts of the case `window`. The retime flop releases the divider one cycle later than before, on the edge that starts the pump, so the monitor went to its short limit of 4 samples while its first samples after the stop were still stale. The relock that followed opened a second window, which the case read as a window that never closed. The sequencer now switches the monitor to the short limit 2 cycles after the pump starts.
- Testbench: with the phase race the case `lock_offset` held `vctrl` at 0.4 V on a band that reaches the target right there (the top of the pull budget), and the watchdog's search, now 3 µs long, locked the loop inside the 20 µs in which no lock was allowed. The case now holds `vctrl` at the limit on the far side from the target and allows no lock only while it is held.
- Testbench: a loss of reference while a phase race's trial code settles stops nothing that runs on `fb`, because the divider is in reset, so the search pauses and goes on at the return. The watchdog case expected a new search after such a loss and now accepts the paused one, which ends in a band in reach and locks.

- The first run of the detector bench at ss after the race sampler was added gave 75.8 ps of static error and a gain ratio of 0.71 in mismatch sample 7. Sample 7's offset decks had failed every gmin and source stepping of the operating point, and ngspice's fallback, a transient operating point, dropped the `.ic` that holds `vctrl` at the lock voltage, so the detector ran at 0.21 V in place of 0.71 V. The same deck with the sampler's inputs cut converged and ran at 0.71 V. The new devices had only moved the draws and the iteration count. Every deck now allows 500 DC iterations (`itl1`), with which that deck converges by gmin stepping, and the detector's held runs fail unless `vctrl` starts at its `.ic`.
- In the CI run of 396de37 the offset decks of ss sample 2 failed every stepping of the operating point again, with 500 iterations and a gmin of 1e-10, and the transient fallback dropped the `.ic`, so `vctrl` started at 0.40 V. The same happened in the model bench's offset runs under the planted `pump_reference_width`, so that fault was not caught at tt. The decks now hold `vctrl` and `vc1` at the lock voltage through the operating point by switches that open on the first step, which the fallback keeps, and the gmin is the default again.
- The first cut of those switches was fed from a net named `hold`, which is also the detector's `hold` output into the pump. It pinned the pump's hold input at the lock voltage, and in the CI run of 96ad6ef the detector bench failed at tt and ff (no zero crossing of the charge), the static error at ff with 125 °C and 1.71 V read 100.6 ps, and the model bench at ff stopped. The switches have nets of their own, and a test keeps them off the detector's nets.
- In the CI run of 171b41d, the first on the drawn oscillator core, the planted `pump_reference_width` (half the pump current) was not caught, because the model bench of the faulted copy stopped at ss and ff: its cold start under runts, which is recorded and never judged, never settled, and the bench counted that as a failed run, so it printed no bandwidth there. Such a run is now told in a note and the judged figures go on.
- At ss the phase race's resolution and bias add to 20.1 MHz (11.6 + 8.5), just past the counted race's 20 MHz from which the model bench took the pull range of the searched band. The bench now takes the wider of the two at its corner.
- In the CI run of 5e064a7 the loop bench stopped at ss with no `fb` edge in its release run, which ended 2 ns after the first compared reference edge. With the retime flop and the divider's release delay, the first `fb` edge came 1.61 ns after the buffered reference edge at ss in this deck, 0.07 ns after the run's end (the deck's kit buffer delays the reference by about 0.46 ns), against at most 1.33 ns in the model bench's divider run. The release runs now last half a period longer, and the CI run's release deck, run again that long outside CI, found the edge. The loop bench has not run whole at ss since.

## Real-number model

- The model made an event at every 640 MHz edge, and a 20 µs run took 2.4 s in vvp. The divider now computes only the edges that move `fb`, and none in reset.
- Bisection in the crossing solver took up to 200 steps a call. It uses Newton's method inside a bracket that looks at most 100 ns ahead.
- vvp crashed on a `return` inside nested loops of an automatic function. The loops end on flags.
- The relock testbench waited for a reference edge while the reference was stopped, and never ended. It resumes the reference on its own grid.
- The held-voltage shift was first applied when `hold` rose, so a cycle slip would also have received it. It is applied only when `hold` falls after a loss of at least 1 µs.
- The model counted the divider from the rise of `div_rst_n`, so the release delay added to `tspc_div8` left the model's relock unchanged (1.98 µs at tt before and after). The model now counts from `div_release_s` after the release, which the model bench reads from the first `fb` edges after releases at eight phases of the 640 MHz clock.
- The model's new check that `tail_fast` is high when `en` rises fired at time 0, because a clock edge there raises `bias_en` before the logic's reset has acted and `tail_fast` is still unknown. The check skips time 0.
- The pull check at the loop's release reads the reference period from its last two rising edges, so a runt breaks it. The runt runs and the watchdog's relock case switch it off (`pull_check`) and check the band's reach themselves.

## Model, detector and loop benches

- In the CI run with the oscillator's control input on `vctrl` and `trtol` = 1, the ss settling run was still drifting after 4 µs (-22 ps, about 1 ps every 0.25 µs), so its lock figure was 15.8 ps and the `lock` row failed at ss. The tail follows the slow pole near the filter's zero (R·C1 is 0.96 µs at ss). The settling run was lengthened to 5.5 µs at every corner.

- The model's cold start and relock stopped with an error when the phase error settled outside 20 ps, so a bench run printed no figure at all. The testbenches now print the run's whole length (60 µs) as the figure, a bound that no row passes, with a note, and the model bench prints every other figure first.
- The model bench left out the oscillator's 1.4 pF control input from C2, and the settling run's fitted oscillator put nothing on `vctrl`. Both measure it at the lock voltage now. With it the model's bandwidth rose by about 0.15 MHz and its peaking by about 0.2 dB.

- A pump sweep with `.dc` needed gmin stepping at every point and took 580 s of CPU. The model bench takes one operating point and a 3 µs ramp (19 s).
- Through the oscillator bench's 14.4 kΩ source the tank's rectified current moved `vctrl` from 0.82 to 0.98 V around a 0.886 V set point, so tuning points were off by tens of millivolts. The model bench drives `vctrl` through 100 Ω and records its mean.
- Band 15's frequency window was sized for 2.56 GHz and held too few cycles at 2.33 GHz. It is a fixed 4.5 ns window.
- At ss the divider's first edge came 13.15 ns after release, after the measurement window had closed. The window runs until the next reset.
- The loss run waited for `vctrl` and `vc1` to equalise and took 197 s. The shift is taken from the charge-weighted voltage (30 s).
- The charge taken from the pump's output current moved the detector bench's zero crossing by about 2 ps with the time step, because ngspice takes first-order steps at source breakpoints. The charge comes from the filter's node voltages over whole cycles, which agree within 0.01 ps for 0.4 and 1 ns steps.
- The oscillator's control input loads `vctrl` with about 1.4 pF at the lock voltage, more than C2, because the varactor wells sit on `vctrl`. The detector bench measures it from the charge of each control step and loads its runs with it.
- The detector bench's first deck released `pfd_rst` at a negative time, because the reference grid started at 5 ns. The grid starts at 10 ns.

- With a 5.5 µs settling run the loop bench ran its settling run, the release run and the ten-cycle transistor run one after another, and at ff it had not finished after its 60 minutes in a whole CI run (the settling run alone took 1500 to 1700 s of CPU). The settling run and the transistor runs need nothing from each other, so they now run side by side. That CI run was stopped after 76 minutes, with the second of its three planted faults still running. The model bench runs its block simulations and its Icarus runs three at a time, which brought it from about 10 to about 7 minutes, and the configurations run at once.
- With several ngspice runs at once, the CPU time taken from the difference of `RUSAGE_CHILDREN` counted the other runs' children too. Each run's CPU time comes from its own `wait4`.
- A `.spiceinit` that the benches wrote into every run folder, to hold ngspice to one thread, hid the start-up file that signoff passes to ngspice, and without its `ngbehavior=hsa` every oscillator deck stopped with "could not find a valid modelname". signoff's own file already sets one thread, so the change was taken out.
- In a CI run that shared the machine with other runs the loop bench took 87 minutes at tt and the oscillator bench 40 minutes at ff, close to their time-outs of 90 and 50 minutes, and the flow bench 13 of its 15. The time-outs are now 120 minutes for the loop bench, 60 for the oscillator, 30 for each detector sample and 25 for the flow.
- In a CI run the divider bench of `signoff/cml_div4.toml` had not finished at tt after its 20 minutes (it had taken 13 to 16 minutes in the runs before), because its 20 searched frequencies ran one after another beside the `alric` benches on a full machine. Each search step now runs three frequencies side by side, with a 1 GHz coarse step, and its time-out is 30 minutes. Run once at tt outside CI, it took 3 minutes for 17 runs and gave the same 6.98 GHz, and in the next whole CI run it took 7 to 11 minutes a corner.

- Every bench but the loop bench was once started at a lower priority (nice 5), so that the loop bench's settling runs kept their cores. Beside four loop benches the oscillator bench then ran past its 40 minutes at every corner and was stopped. The priority change was taken out, and the loop bench's tuning-curve runs go three at a time instead, which starts its settling run sooner.
- With the extracted divider, the ten-cycle transistor run at ff counted 33 output edges in its last reference period. The output edges sat 1 to 6 ps after the reference edges, and as the loop corrected, one crossed its reference edge. Per `fb` period every count was 32. The count is taken in every `fb` period, which is the divider's own count and does not depend on where the output edges sit against the reference.

## Drawn divider

- Contacts placed from centres off the 5 nm grid had their edges rounded apart, and Magic reported `mcon.1`, `mcon.2` and `met1.5`. Centres are snapped to the grid before the half widths are added.
- A PMOS gate contact sat 0.14 µm from the p-diffusion (`licon.9`, `psdm.5a`). The gap is now 0.17 µm.
- At the corners of a substrate ring the side tap strips overlapped the bottom strip, so their contacts overlapped (`licon.1`, `licon.2`). The side strips now start above the rail.
- The clock common-mode device was more than 15 µm from a p-tap (`LU.2`). It has a local p-tap to vss.
- A via2 sat at the edge of a MIM's capm (`capm.8`, `via2.4`). The bottom plate extends below the capacitor and the via2 is 0.45 µm from capm.
- A met3 landing of a via3 stack had 0.16 µm² of area (`met3.6`). It is 0.5 by 0.5 µm.
- Each of the three bias PMOS had its own `lvtn` and `psdm`, 0.24 and 0.35 µm apart (`lvtn.2`, `psdm.1` in the kit's KLayout deck). They share one rectangle. A KLayout run without `-rd feol=1 -rd beol=1` had missed it.
- `rpm` on the 0.35 µm resistors was 0.75 µm wide, under the 1.27 µm minimum (`rpm.1a`). It is 1.27 µm wide, and the resistor pitch is 2.2 µm to keep `rpm.2`.
- A first cut of the wire-load group out of the schematic matched `.ends cml_div4` inside `.ends cml_div4_latch` and left the block defined twice. Only the top level's group is removed.

## Drawn oscillator core

- The via1 pads of the pair's stacks up to met4 were 0.32 µm tall on a 0.30 µm drain strap and left 10 nm notches (`m1.2`, `met1.2`). The straps are 0.32 µm tall, as the pads.
- At the band inverters a 0.26 µm gate link met a 0.32 µm via pad 25 nm above the lower gate pad and left a notch (`m1.2`, `met1.2`). The link is 0.32 µm wide.
- The via2 pads of the gate capacitor's straps came 0.13 µm from those of the tail rows on a shared `tail_gate` riser (`m2.2`, `met2.2`). The capacitor rows have their own riser, joined to the shared one through their lowest strap.
- One end of the tap ladder was open in LVS, because the vdd riser beside the tail rows stopped below the ladder's top end. It now reaches the ladder's feed.
- The bent 50 µm slice resistors came out at 49.3 µm in LVS. Magic counts each bend as the leg pitch less twice the width, not less the width, and the legs are now sized by that rule (three legs of 16.535 µm for 50 µm, nine of 44.265 µm for the 400 µm filter resistor).
- Every varactor failed LVS, because the schematic wrote `vm={count}` and signoff multiplies only by `m`, so a slice compared as one 2 µm finger against `count` drawn fingers. The fingers are separate devices, and in ngspice at 0.4 V 36 of them give 109.4 fF as `m=36` does, against 104.1 fF for `vm=36`, because the model's terminal capacitors scale with `m` only. The schematic now writes `m={count}`, which also puts the missing 5 % of varactor capacitance into every bench.
- The fixed capacitor sat in the lp column with its bottom plate strapped across to ln, so ln carried 13 fF more wiring than lp. It is now two capacitors of half the area with opposite plates, one in each column, and the two tank nodes differ by 0.1 fF.
- Magic's extraction names the plates of alike bank units only by position, because any order of the units of one bit matches. The netlist that the benches simulate names each of them by what its devices join (`layout/wired.py`), and one pair is chosen where units are alike.
- The extraction has one instance per finger, 779 against the schematic's 121, which would slow every oscillator run. The benches simulate the schematic, flattened, with the extraction's 421 wiring capacitors (`make wired`).

## Drawn charge pump

- Two pmos and nmos of a switch pair with different gate nets stood one above the other, and their gate risers clashed. XMPUR and XMPDR are drawn with their gates on the far side, and the enable nmos sits at the pmos' x.
- The code-bit strip's rail taps ran into the core strip's taps at the same height, with two contact grids overlapping (`licon.2`, `ct.2`). The code-bit rails stop before the corridor, and met1 alone carries them on.
- XMPC started left of its strip's edge, half of it outside the nwell. The strip edges are taken from the devices.
- Pmos fingers of 16 to 18 µm had their far end more than 15 µm from the rail's n tap (Magic `LU.3`). Every pmos row has a second n tap strip on its channel side.
- Two risers of one net less than 0.4 µm apart landed on one met3 track (`via2.2`), and a track of a single via2 was too short (`met3.6`). Close vias are bridged in met2, and tracks are at least 0.8 µm long.
- The up DAC's bottom rail left its nwell and n tap implant too close to the switch strip's (`nwell.2a`, `nsdm.1`). The DAC's rail abuts the strip's.
- LVS found every body of `vdd` and `vss` open, because their met4 labels sat below the buses' lowest rail, off the metal. The labels are on the buses.
- After the DACs moved to the left column, the gates of the bits whose bus lies inside the array were open. The gate lines span the whole array.
- XMPC's own drain columns beside its sources and gates put 31 fF on `pu` (57 fF in all). Its columns carry met1 only for 1 µm towards their strap and li beyond, and `pu` has 43.8 fF of wiring (`pd` 24.8 fF).
- Most of the 227 fF of wiring on `rep` is Magic's coupling between the plates of the three MIM capacitors, outside `capm`, not routing.
- The replica buffer held `rep` 3 to 4 mV above `vc1` at tt, ss and ff and 24 mV above it at ff, 125 °C and 1.71 V (a DC sweep of the held pump from 0.6 to 1.1 V). Its pmos output device was so wide that `gp` idled within 0.16 V of vdd, which left XMPF and the load mirror's XMP4 with too little drain voltage, and the input pairs took up the difference. At a sixth of the width, with the translinear diode cut to keep the idle ratio, the offset is 0.6, 0.7, 1.1 and 2.3 mV. That offset had been balancing part of the switching charge. With it gone, the nominal static error of the detector, pump and filter at a held lock voltage rose to +9.1 to +17.7 ps at the hot crossing (0.72 to 0.96 V), and ss sample 7 went from +7.1 to +13.0 ps, while every tt sample came inside 10 ps (-9.3 to +3.2 ps).
- On the wired netlist the pump's static error at its nominal lock voltage was +15.9, +24.0 and +16.8 ps at tt, ss and ff with the replica-side switches fitted on the schematic, which had assumed 4 fF on `pu` and `pd`. The replica-side PMOS switches were refitted on the wired netlist (13 and 15.5 µm in place of 7 and 8.5 µm), which gives +0.8, +4.5 and -3.2 ps, and every mismatch sample within 10 ps.

## Static error at the low end of the pull range

- At ss, -40 °C and 1.71 V the searched band's pull range reaches down to 0.49 V, and there the nominal part's static error was 51.4 ps with `vctrl` free on the filter and `fb` through the divider's own output stage (the `settled` bench), over the specification's 50 ps. The detector bench had not seen it, because it runs each corner at its lock voltage (0.81 to 1.04 V), drives `fb` through a kit buffer and reads six cycles after a held start. Two causes added up.
- The detector's sixteen-times flops and delay lines hung on its pins, so their edges took 0.7 to 0.8 ns there, and the flops trigger partway up such an edge. With `ref` from a kit buffer and `fb` from the divider's output stage, whose edges differ in shape, the lock offset at the pins came 26 ps above the figure with kit buffers on both (+14 ps at ss, +7.5 ps at tt, +0.3 ps at ff, each at the low end of its pull range). Matched two-inverter buffers now take both pins into the detector. With the first buffers (1.26/2.52 and 5.04/10.08 µm) and the pump before its last refit, the static error there was +12.8 ps with kit buffers on both pins and +11.5 ps with the top level's drivers. Those buffers, though, added random skew between the UP and DN paths: in the detector bench's 8 samples at ss two parts came to +11.8 and -12.2 ps, with path skew terms of +10.3 and -7.7 ps. At three times that size (3.78/7.56 and 15.12/30.24 µm) the same two parts have skew terms of +4.5 and -3.9 ps, and four times gave little more.
- The pump's nmos switches (16/0.35, lvt) moved about 35 fC of channel charge out of and back into `vctrl` on each pulse at 0.49 V, against 14 fC at 0.80 V, and about 5 % of it stayed. With kit buffers on both pins and 24 cycles at reltol 1e-4, the pump alone gave +21.7 ps at 0.49 V and +4.3 ps at 0.80 V. With `vctrl` held by a source the same deck read +5.0 and -7.5 ps, so the held decks miss part of it. Dummy switches on `vctrl` at half and full size moved the error by -14 and -28 ps at 0.49 V and by -12 and -22 ps at 0.80 V, and equal switch sizes on both sides of each pair moved it by 0 to -9 ps, so neither mends the dependence on `vctrl`. At minimum length (8/0.15 on the `vctrl` side) the nmos carry about a fifth of the charge at about the same drop, which gave +5.2 and -4.9 ps. The replica-side switches were then refitted (nmos 7 and 8.4 µm at 0.15 µm, pmos 12.25 and 14.75 µm) to centre the offset at the lock voltages of tt, ss, ff and ff at 125 °C and 1.71 V, where the same deck gave -1.2, -0.1, -1.3 and -6.6 ps, and +6.4 and -7.3 ps at 0.49 and 0.80 V at ss, -40 °C and 1.71 V. With the larger detector buffers six of the detector bench's 8 samples at ss lay from -8.3 to +5.7 ps with those pmos and all 8 from -5.3 to +9.3 ps at 11.25 and 13.75 µm, and the replica-side pmos were set between, at 11.75 and 14.25 µm, where the 8 lie from -6.8 to +7.5 ps. With these sizes the nominal part at 0.49 V reads +13.0 ps with the top level's drivers (`make settled`) and +7.2 ps with kit buffers on both pins, so about 6 ps of the drive's effect remains.
- At the default reltol of 1e-3 the free-`vctrl` runs read the zero 2.5 to 3.8 ps lower than at 1e-4, where the trapezoid rule and Gear agree within 0.2 ps, so the `settled` bench runs at 1e-4.

## Logic flow

- `check_setup` flagged `rst_n` and `wide` as inputs with no input delay, and the `wide` synchroniser's first flop as an unconstrained endpoint, because the two inputs had only a `set_max_delay`. They now have a zero input delay against their capture clock (both clocks for `rst_n`), keep the maximum delay with `-ignore_clock_latency`, and have no hold check.
- The router's `5_route_drc.rpt` is an empty file when there is no violation, so it cannot tell zero from a report that was never written. The flow bench reads the route stage's `detailedroute__route__drc_errors` metric instead and fails when it is missing.

## Noise budget

- The kicks' phase steps came out at 50 to 240 mrad, because the zero crossings were numbered by rounding with the nominal period, which slipped over about 200 cycles (the real period was 0.28 % longer). Crossings are numbered by their order.
- After each kick the phase kept moving for 5 to 8 cycles (about 0.6 decay per cycle), and a run without kicks still drifted by about 12 mrad over 15 cycles, from the tank's amplitude recovery and a slow drift of the varactor bias. Each step is read from a local fit around its kick with a slope, a curvature and a decay shared by all kicks.
- `.noise` aborted when its input source had no AC value, and `wrdata` then found no vector, because the spectrum is in the plot `noise1`. The input source has `AC 1` and the bench writes `noise1.onoise_spectrum`.
- With the tank nodes held by sources, the coil's series resistance showed as 4kT/3.2 Ω at low frequency, about 100 times its effect at 2.56 GHz. The white level around the carrier is read at f0.
- The tail noise rolls off above the tail gate filter's corner, so a fit of w + k/f to the spectra gave inconsistent correlations between the tank nodes, and a least-squares fit of a2/f² + a3/f³ over 10 kHz to 40 MHz gave a negative a2. The budget uses the simulated density itself. The form is printed for information and meets the density at 1 MHz.
- Holding every node of the detector at its crossing also held `vdd`, and ngspice reported a singular matrix. Nodes that the deck's own sources drive are left out.
- The held node's DC current, taken as the charge-to-time gain, had the wrong sign at the TSPC input inverter, which sits at its trip point and is driven through its Miller capacitance. The gain is the node's capacitance from an AC run times the slope.
- Scaling the pump's on-state noise by its on-time share overstated the slow noise of the DAC mirror gates (about 0.8 ps instead of 0.23 ps at tt). The budget takes the noise charge of one reset pulse a cycle.
- `pytest.approx` has a default absolute tolerance of 1e-12, so checks of densities and jitter below 1e-12 passed at any value. The tests set `abs=0` where the values are that small.
- `bench/noise.py` (now `bench/oscillator_noise.py`) and `model/noise.py` both imported as `noise`, and the model bench puts `model/` first on its path. The bench side is now named for what it runs, and `model/loop.py` is loaded by file path as `linear_loop`, since the loop bench is also a module called `loop`.
- The first budget gave 1.84 ps of jitter at ff against 1.5 ps (1.12 ps at tt), 1.82 ps of it from the oscillator, whose free-running L(1 MHz) was -96.2 dBc/Hz. A per-device `.noise` of the tank's common-mode current at ff put about 97 % of it in the tail mirror's reference path (the bias cell's NMOS and PMOS mirrors and opamp pair, and the oscillator's own diode `XPB`), which the 1:225 mirror multiplies and the tail gate filter passed up to its 0.7 MHz corner. The loop suppresses little of it between 0.1 and 1 MHz, which is where most of the integral lay, so taking the simulated density in place of the a2/f² + a3/f³ form moved the figure by under 1 %. The filter resistor went from 23 to 92 kΩ (corner 0.17 MHz), which gave 0.87, 0.59 and 0.51 ps at ff, tt and ss in model bench runs of that change.
- Through the 92 kΩ alone the tail gate would settle with a time constant of about 0.9 µs, past the logic's 1.6 µs of bias settling at ss. A diode-connected LVT NMOS across the resistor stopped conducting near its threshold and left the rest to the resistor (2.0 µs to 90 % at ff, not settled after 3 µs at ss). A bypass gated by an RC copy of `ib` fed its discharge current into `ib` and held the tail about 4 % low for several µs. The bypass is now an NMOS switch held on by a timer (a 1 µA copy of the reference into 0.8 pF and an inverter) for 0.6 to 1.4 µs after `ib` comes up, and the tail reaches 90 % in 0.3 to 0.6 µs.
- With the 92 kΩ filter the oscillator still gave -107.4, -116.5 and -103.1 dBc/Hz at 1 MHz (tt, ss, ff). Each device's `.noise` output put 94 to 98 % of it at tt and ff in the bias cell, the filter resistor and the tail diode. The mirror is now 1:45 from 100 µA and the filter about 370 kΩ into 50 pF, which gave -118.8, -119.9 and -116.9 dBc/Hz. The larger time constant (18 µs) makes a reset shorter than 4 µs leave the tail 8 to 11 % low, so a reset now needs 5 µs.
- A `.noise` run at ss, 125 °C printed the kit varactor's overflow as a product ("out of range for *") and glued to the progress count, and the log check stopped the bench. Both forms now pass like the cosh form, and any other error still stops it.
- Open: the timer re-arms only after `en` has been low for about 3 µs at tt (about 4 µs with the present filter), because `ib` rises slowly through the larger resistor. After a shorter reset the oscillator restarts through the filter, about 1.5 µs to 90 % at tt against 0.7 µs with the old filter. Only a tt transient of the bias cell and the oscillator was run for this. A clean fix needs `en` inside the oscillator, which is a new port.

## Crossing corners

These were found in one run of each block bench at the crossing corners, outside CI.

- At ss, -40 °C and 1.71 V the model bench stopped in its pull-range step, because the low end of the searched band's pull range (2516.6 MHz) lies below what the band reaches at 0.40 V (2517.5 MHz). `vcal` is (20/23)·vdd minus the tank replica, and the replica rises in the cold at low supply, so `vcal` falls to 0.751 V (0.817 V at ss), while the search leaves the oscillator mostly below its frequency at `vcal`. In a copy of the circuits a `vcal` divider of 10/22 vdd (one resistor unit fewer, about 65 mV higher) met every model row there and at tt, ss and ff, and raised `margin_low_mhz` from -1.5 to +7.2 MHz. The design now has that divider, and the row `cold_start_slow_cold` runs the model bench at ss, -40 °C and 1.71 V in every CI run. A further run at ss, -40 °C and 1.71 V with low resistors and capacitors, which is not one of the four crossings, stopped on the model bench's own guard, because the pull range's low end (0.435 V) lies within 0.05 V of the tuning table's end at the 0.4 V limit.
- At ff, 125 °C and 1.71 V the model locked but settled at -25 ps, so the cold start and the relock never reached 20 ps. The pump's UP current was 5 % above DN at 0.9 V there, because its PMOS reference cascode was in triode with 85 mV across it (the LVT source device needed only about 0.30 V of gate drive at 125 °C), and the off DAC units leak about 1.3 µA. A wider cascode bias device cut the mismatch hot but pulled UP down by 3.6 to 5.7 % cold, so the reference stage needs its own headroom. A replica bias for the cascode pushed the source devices into triode (-2 to -9 %) and was dropped. The PMOS DAC units, the reference source and the replica buffer's PMOS mirrors are now 10/2 instead of 16/1, which raises their gate drive at ff, 125 °C and 1.71 V from 0.30 to 0.43 V and leaves the reference cascode about 0.16 V. At the lock voltage the mismatch is now within ±1 % at tt, ss, ff and both crossings of supply and temperature (+1.0 % at ff, 125 °C). 8/2 units cost 52 mV of compliance there, and 10/2 costs 30 to 42 mV. At code 63 the mismatch went from -0.8 to -2.2 % at tt. The loop still settles at about -22 ps there, because the detector and pump's switching charge is about 7 fC a cycle against about 2 fC at tt, and the DC mismatch was only about 2.5 ps of the offset, so the cold start and relock rows stay missed at that crossing. The bandwidth at the top of the pull range was 2.65 MHz against 2.6, from Kvco of 156.5 MHz/V there; the `vcal` change above brought it to 2.52 MHz.
- With low resistors at ss the `wide` window is 0.825 ns, and the model bench's window run, which steps from +1.5 to -0.7 ns in one cycle, left `fb` low for only 4 ns. The `res_high_po` delay line had not settled and fired 0.15 ns early, so the early side read a flag where none belongs and the bench stopped. Two cycles at zero offset between the sides mended it in a copy of the bench, and the bench now has them. One model run there with the new `vcal` divider met every model row (cold start 12.9 µs, relock 1.6 µs, bandwidth 1.91 to 1.97 MHz, jitter 0.78 ps). No row can gate the case, because a row's `at` key does not set the resistor and capacitor corner.

- At ff, 125 °C and 1.71 V the first run of the noise budget, before its commit, found no crossing of 0.855 V in the output buffer's edge run. The committed budget code gave no such error there, and the jitter came out at 0.79 ps with the new `vcal` divider and pump. Beside a CI run that model bench reached its time-out, because the oscillator's `.noise` runs need gmin stepping at every bias point at that crossing, and alone it took 8.5 minutes.

## Settled oscillator points

- The benches started every oscillator point from `.ic v(lp)=0.9 v(ln)=0.3`. With `lp` and `ln` held apart in the operating point, each gate coupling capacitor charged to a different voltage on the two sides, so when the swing built up the `gate_p` nodes sat about 240 mV below their taps and the `gate_n` nodes about 230 mV above. Those nodes sit behind about 50 kΩ and relax over hundreds of ns. Held through the 14.4 kΩ control resistor, `vctrl` also fell about 28 mV as the varactors rectified the swing, and relaxed with a time constant near 40 ns. A point read 8 to 14 ns after the start was therefore a few MHz off its settled value. Tuning points now start from a 1 mA, 100 ps current kick, which leaves every node at its operating point, and a bench servo moves each node that would relax slowly to its settled mean while the swing builds, then lets go.
- A first aid tied each gate to its tap through 1 kΩ for the first 8 ns. It settled the gates, but the resistor also loaded their 2.56 GHz swing by about 4 %, and when it was released the highest slice's gates moved 27 mV and relaxed again. The servo senses each node's mean through two buffered 0.15 ns poles, so the swing barely reaches its current.
- The first servo pushed its current between the gate and its tap. The tap is a high-impedance divider node, so the servo drove the tap as well as the gate and the loop ran away to tens of volts. The current now goes from the node to ground.
- Servoing each gate separately left a few mV, because the differential swing reached the servo. The servo now holds the mean of each slice's pair of gates, where the swing cancels. The bank's off-unit plates, behind 36 kΩ, also relaxed and moved the frequency by about 0.3 MHz over 20 ns in band 0 until they were servoed too.
- Released at 6 ns, before the swing's amplitude had settled from its overshoot, the servo left about 2 mV on the gates, which moved the reading by 0.45 MHz without any drift showing over the read window. The release is at 8 to 9 ns, and the point is read from 10 to 14.5 ns. With it, a point at tt read the same frequency to within 10 kHz from 13 to 36 ns.
- In the detector bench's stepped tuning run the gate servo stays on, so that the gates follow each control step. Read 2 ns after a 150 mV step the frequency still drifted by 1.7 MHz. The steps are now held 6 ns, and each window is read from 3.5 ns after its step.
- The first lag measurement read 17 % of a 20 mV control step arriving late at tt with a time constant of 260 ns, 31 % at ff and none at ss. With that lag the linear loop's peaking at ff rose to 2.56 dB against 2 dB. Holding every servo on through the whole run, the slow part vanished, and holding all but the tail gate's, two thirds of it stayed. It was the oscillator's tail gate, which the swing pulls about 1.6 mV off its bias through the tail device's gate-drain capacitance, and which relaxes through the 92 kΩ filter over about 0.9 µs, so every point drifted by about 2 MHz/µs at ff whether or not `vctrl` stepped. The read window of a point is too short to show that. The settled start now servos the tail gate to the bias line as well, and the lag that is left comes from the varactor gates alone.

## Whole transistor loop

- In the one run of `make loop-whole` at tt the model's phase error departed from the whole transistor loop's by up to 28.2 % of the 1313 ps start error, while the settling run, whose behavioural oscillator and dividers follow the transistor oscillator's tuning curve, stayed within 16.0 % of it. The `model_agreement` row compares the model with the settling run only (12.9 % in the same bench run), so it does not see this gap. The whole run corrects the start error more slowly in its first 12 cycles (519 ps left, against 331 ps in the settling run and 162 ps in the model) and overshoots less (-16 ps at its lowest, against -184 and -171 ps). That pointed at a lag between `vctrl` and the oscillator's frequency in the varactors' bias network. Oscillator runs outside CI, with `vctrl` held through 100 Ω and stepped by 20 mV, found such a lag, but a small one: 89 to 93 % of the step arrives within 5 ns and the rest with a time constant of 80 to 180 ns at tt, ss and ff. In a linear loop at tt it slows the correction a little and deepens the undershoot, which is the opposite of the whole run. The larger effect comes from the same gate networks at start-up. As the swing builds, each varactor gate node falls about 0.2 V below its tap and relaxes over hundreds of ns, so the frequency falls by 0.9 MHz at the loop's release (42.5 ns after the oscillator starts) and by 4.0 MHz at 590 ns, with the loop filter on `vctrl` at tt. The whole run sees that drift from its first cycle, because its oscillator starts with it, while the settling run and the model use a tuning curve read 8 to 14 ns after start. With the lag and the drift added, a 0.75 µs copy of the settling run came within 5.4 % of the whole run (16.0 % without), and about 60 ps of the 188 ps gap after 12 cycles is not traced. In a cold start or a relock the oscillator has run for microseconds before the loop closes, so the drift has died out there. Neither effect is in the model or the settling run yet, and the gap stands in `signoff/pending`. The same drift means that every tuning point of the oscillator and model benches is read a few MHz above the settled frequency, which also stands in `signoff/pending` (`oscillator-settle`).
- After the settled tuning curve, the oscillator's drift after its start and its lag behind `vctrl` were added to the settling run and the model, `make loop-compare` on commit 94846db compared both with the whole run of commit 64a16c2 (same circuits, band 7 from 0.927 V). The settling run came within 6.5 % of the whole run (13.0 % before) and the model within 21.5 % (25.7 % before), still over 20 %. The rest is the model against the settling run in the first 12 cycles: at cycle 8 the model has 335 ps left, the settling run 525 ps and the whole run 603 ps. In `step_tb` runs by hand on the parameters of an earlier comparison, giving the model the pump's measured code-63 current (4 % under 63/38 of code 38) took 2.3 points off, and about 15 % less pump charge a cycle brought it within 13 %. The next cause is the transistor pump's charge per cycle in pulses of about 1 ns, which the model takes as its DC current times the pulse width. It stays open in `signoff/pending`.
- A first measurement of the drift and lag fitted each run on its own. At ss the control step showed a late share of -3 % and the bench stopped, and at ff with 125 °C and 1.71 V the start's drift decayed too slowly for a 300 ns run to fix its time constant, so four CI rows gave no value. Each run is now read against a settled oscillator left alone for as long, which takes out the slow drift that every run shares, and the start's drift is fitted with its known end at zero, which fixes a long time constant from its level and slope.

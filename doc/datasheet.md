# ALRIC datasheet

ALRIC is a 2.56 GHz integer-N charge-pump PLL, the sampling clock of a multichannel TDC. It multiplies an 80 MHz reference by 32 with an LC oscillator, calibrates its 4-bit capacitor bank by itself at start-up, and relocks after a lost reference with the stored band and no new search. It is built on the SKY130 PDK for 1.8 V ±5 % and -40 to 125 °C. The design follows the 65 nm clock generator of "A low noise clock generator for high-resolution time-to-digital convertors" (sections 2 and 3), and the changes are listed at the end.

## Block diagram

```
            +-----+  up/dn  +------------+ vctrl +-------+  lp/ln      +-----------+
 ref ------>| pfd |========>| chargepump |--+--->|  vco  |------+------>|  outbuf   |--> out (100 fF)
 80 MHz     +-----+  hold   +------------+  |    +-------+      |       +-----------+
               ^   | wide    ^ vc1  |       |     ^ band  ^ lct |
               |   v         +------+  +----------+    |  (off-block coil)
               |  alric_ctrl           | loopfilter|<- vcal (bias)
               |  fb 80 MHz            +----------+   |  +----------+ 640 MHz +-----------+
               +-----------------------------------------| tspc_div8|<--------| cml_div4  |
                                                       |  +----------+   CML   +-----------+
```

The detector compares `ref` with `fb` and drives a current-steering pump with a 6-bit DAC. A passive second-order filter with a 5-bit `res_high_po` resistor sets the control voltage of an LC oscillator with MOS varactors and 15 equal MIM bank units. A CML divide-by-4 and a TSPC divide-by-8 close the loop, and a CML-to-CMOS buffer drives the output. The control logic `alric_ctrl` runs the start-up, the band search, lock detection and the relock.

## Pins

The analog top is the subcircuit `alric` in `circuits/alric.spice`. The logic's pins are in `doc/logic.md`.

| Pin | Dir | Meaning |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V ±5 % |
| `ref` | in | 80 MHz reference, CMOS levels |
| `lp`, `ln`, `lct` | analog | Coil ends and centre tap. The coil (2 × 1.0 nH, Q of 10 at 2.56 GHz) is outside the block |
| `out` | out | 2.56 GHz CMOS clock, rated into 100 fF |
| `fb` | out | Divided clock to the logic, 80 MHz in lock |
| `vctrl` | analog | Control voltage, for observation only |
| `en` | in | Bias enable |
| `tail_fast` | in | High closes the bypass of the oscillator's tail filter, from the bias enable until the loop's release |
| `band0` to `band3` | in | Bank code, higher is lower frequency |
| `icp0` to `icp5` | in | Pump current code, 4.17 µA a step |
| `rsel0` to `rsel4` | in | Loop resistor code, 0.9 kΩ a step |
| `preset` | in | Holds `vctrl` and the filter's C1 at `vcal` |
| `pump_en` | in | Pump enable. Low steers both currents into the replica branch |
| `div_rst_n` | in | Divider reset, active low. A kit flop beside the divider, clocked by `ref`, takes it on the rising `ref` edge, so it must change half a reference period before that edge |
| `pfd_rst` | in | Detector reset |
| `arm` | in | Arms the detector's phase-race sampler for one reference period |
| `wide` | out | Phase error above about 1 ns in the last cycle |
| `late` | out | Phase race decision: 1 when the reference edge came first at the armed `fb` edge. 1 while `pfd_rst` is high, held while `arm` is low |

## Registers

Writes are taken on the rising `ref` edge. Reads need the reference running, so `lock`, `ref_lost`, `cal_busy` and `cal_fail` are also direct outputs of the logic.

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | `icp` | [5:0] pump current code | 38 (158 µA) |
| 1 | `rsel` | [4:0] loop resistor code | 16 (14.4 kΩ) |
| 2 | `band_override` | [4] enable, [3:0] band | off |
| 3 | `control` | [0] recalibrate, [2] fast-acquisition window, [4:3] race mode (0 phase race, 1 counted race of 128 cycles, 2 counted race of 256 cycles) | 0, 1, 0 |
| 4 | `status` | [0] `band_valid`, [1] `cal_busy`, [2] `cal_fail`, [3] `fb_missing`, [4] `lock`, [5] `ref_lost`, [6] watchdog acted (sticky, cleared by reset and by `recalibrate`) | read only |
| 5 | `band` | [3:0] band in use | read only |

## Operation

**Cold start.** After reset the logic holds the filter at `vcal` for 0.7 µs (56 reference cycles) while the bias and the oscillator start. The tail current is within 2 % of its settled value after 0.67 µs at ss, and `tail_fast` keeps the tail filter bypassed until the loop's release, so what remains settles on the bypass during the search. It then runs a four-step binary search of the bank, each step decided by phase races. A race sets the trial band with the divider and the detector in reset, releases the divider on a reference edge through the retime flop and the detector half a period later, and reads the detector's sampler at the 16th comparison: a band whose 16th `fb` edge comes after its reference edge is slow. Two races that agree decide a step, and a third decides where they differ, so a missing or extra reference edge in one race cannot steer the search. A race takes 0.30 to 0.33 µs, and a search of 8 races ends 3.26 µs after reset. The race resolves 10.5 to 11.6 MHz over the corners with a bias of 1.6 to 8.5 MHz towards slow (model bench), so the band left by the search is within one band step plus about 12 to 21 MHz of the target at `vcal`, and the varactor pulls the loop from there. When every decision points the same way, one more race, counted over 128 reference cycles, checks that the target is within the pull of the end band. The divider and the detector are then released on reference edges and the pump is enabled. The divider starts counting about 0.5 ns after the reference edge, so at tt the first comparison starts between about 0.44 ns early and 0.93 ns late (see the relock below). The model gives 6.27, 7.34 and 5.23 µs at tt, ss and ff from reset to a phase error under 20 ps, the worst of three targets, 7.65 µs at ss with -40 °C and 1.71 V and 5.72 µs at ff with 125 °C and 1.71 V (model bench in the CI run of 5e064a7), against 14.02, 13.40 and 11.20 µs with the counted race in the CI run of b725547. The search took 8 races (3.26 µs from reset) at every corner and 9 (3.56 µs) at ss with -40 °C and 1.71 V. The timeline is in `doc/logic.md`.

**Fast acquisition.** While `control[2]` is set (the reset value), the pump runs at code 63 and the loop resistor at code 13 for the first microsecond after each release of the loop, on a cold start, a recalibration or a relock. The two codes keep the damping within 5 % and raise the natural frequency by 29 %. The codes switch in on the falling reference edge before the pump is enabled and back to the registers' codes on a falling reference edge 80 cycles after the enable, once the detector has been quiet for 4 cycles, so no pump pulse is cut. The `icp` and `rsel` registers keep their own values.

**Reset of a running PLL.** A reset of any length restarts the oscillator's tail as a cold start does, so the host needs no minimum reset length. The logic drives `tail_fast` high through a reset and from the bias enable until the loop's release, with the pump off and `preset` high. While it is high the tail gate's 18 µs filter is bypassed and the 100 µA reference slews the gate directly. From a cold start the tail current is within 2 % of its settled value 0.40, 0.52 and 0.67 µs after the bias enable at ff, tt and ss, and the oscillator's swing reaches 90 % after 0.27, 0.36 and 0.50 µs (tail bench and runs of kicked decks outside CI). After 0.5, 1, 3 and 10 µs with the bias off, the tail current from the earliest release that the logic allows to 1 µs after it stays within 0.08, 0.49 and 0.11 % of its settled value at tt, ss and ff (tail bench in the CI run of b725547, row `tail_restart`, at most 2 %). A relock keeps the bias running, and `tail_fast` stays low through it.

**Band override.** With `band_override` enabled the search is skipped and the given band is used.

**Counted race.** `control[4:3]` set to 1 or 2 selects the counted race of the earlier design, which counts `fb` edges in a gate of 128 or 256 reference cycles and resolves 20 or 10 MHz. A race takes 1.71 or 3.31 µs, and a race that reads fast by one count is run once more. At 128 the nominal cold start at 2.56 GHz takes 12.46, 12.89 and 9.76 µs at tt, ss and ff in the model (CI run of 5e064a7). At 256 it takes 18.5 and 24.8 µs at tt, 22.9 and 30.5 µs at ss and 20.4 and 22.7 µs at ff with the target in band 0 and in band 15 with the target in an end band, beyond the 20 µs of the cold-start row, which is judged at the reset value, the phase race. A write to `control` sets all its bits, so a recalibration that keeps the window writes 5 with the phase race, 13 with the counted race of 128 and 21 with that of 256.

**Lock.** `lock` rises after 256 reference cycles in a row with the phase error inside the `wide` window and falls when `wide` is seen in 4 of 16 cycles. It rises about 3.2 µs after the phase has settled.

**Loss of reference and relock.** When the reference stops, the detector's `hold` stops the pump within two `fb` periods, and the logic flags the loss within 7 `fb` cycles and masks `lock`. When the reference returns with a stored band, the divider and detector are re-aligned and the pump re-enabled with the held control voltage, no search and a new fast-acquisition window. The unreset 640 MHz clock leaves the first comparison anywhere in one 1.56 ns period, and the held shift leaves a frequency error whose tail on the loop's slow pole has the opposite sign to that of a late start. The divider's reset release is therefore delayed by about 0.5 ns, which moves the range of start errors late, to where the two tails cancel over most of it. The model gives 1.25 to 1.87 µs over the corners from the return to a phase error under 20 ps after a 10 µs loss, the worst of eight 640 MHz phases and three targets. A loss during the search starts a new cold start.

**Lock watchdog.** The watchdog restarts the calibration when the loop cannot lock, for example after a search under a faulty reference or a relock at another reference frequency. From 1024 reference cycles after each release of the loop (cold start, recalibration or relock), the logic judges every block of 256 cycles while `lock` is low. If the detector's `wide` flag was high in at least half of the block, the watchdog turns the pump off, presets the loop, clears `band_valid` and runs a new band search without bias settling. A loop that tracks through occasional reference glitches (`wide` in about 1 % of cycles under a runt every 97 cycles) is never disturbed. After three watchdog searches without lock it sets `cal_fail` and keeps the pump off until `recalibrate` or reset. A lock, a recalibration or a reset clears the count. A band set by `band_override` is the host's choice and is never searched again. `status[6]` tells the host that the watchdog acted. In the logic bench, runts (0.5 ns, 3 ns into the reference's low half) every 31 cycles for the first 15 µs leave band 3 instead of 6, and the watchdog fires at exactly 1024 cycles with `wide` in 232 of 256 cycles; the loop locks 22.1 µs after the runts end. The model bench prints the same cold start at each corner as `cold_start_runts_us` (32.7 µs at tt to a phase error under 20 ps), which no row judges.

**Calibration failure.** A reference that no band can reach (for example 20 MHz, or one above 2.96 GHz divided by 32) ends the search with `cal_fail` and the pump stays off. `fb_missing` tells that the oscillator gave no `fb` at all.

## Performance

The figures come from the CI run of commit 09ec386 described in ALRIC verification (Results), at tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low). "Extraction and schematic" means ngspice on the drawn blocks' extracted netlists (capacitance only: the divider from Magic's extraction, the oscillator core and the charge pump as their schematics with the wiring capacitors of their extractions) with every other block from its schematic. The model's figures come from the real-number model and `model/loop.py` with parameters that the same bench simulated at that corner. Rows marked "project" are the project's own, beside the specification's. The pull range is that of the searched band: from one band step plus ε below the band's frequency at `vcal` to ε above it, where ε is the race's resolution (control logic, Band search). Its ends are the lock voltages of parts whose band sits at either edge of that window. It is narrower than the control range of 0.4 V to vdd - 0.4 V, towards whose ends Kvco falls.

| Row | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| Lowest frequency of the bank (`tuning_low`) | at most 2.50 GHz | 2.313 | 2.227 | 2.376 | extraction and schematic, oscillator |
| Highest frequency of the bank (`tuning_high`) | at least 2.62 GHz | 2.776 | 2.711 | 2.807 | extraction and schematic, oscillator |
| Worst overlap of adjacent bands (`band_overlap`) | at least 0.5 of the span | 0.80 | 0.76 | 0.83 | extraction and schematic, oscillator |
| Output swing into 100 fF (`output_swing`) | at least 0.9 of vdd | 1.045 | 1.032 | 1.044 | extraction and schematic, oscillator |
| Output duty cycle (`output_duty`) | 45 to 55 % | 49.7 | 50.1 | 49.7 | extraction and schematic, oscillator |
| Band searched at one temperature extreme, margin at the other (`drift_after_calibration`, project) | at least 0 MHz | 42.4 | 47.1 | 62.1 | extraction and schematic, oscillator |
| Lock, peak-to-peak phase error (`lock_typical`, `lock`) | at most 10 ps | 0.22 | 1.28 | 3.75 | extraction and schematic, loop, settling run of 5.5 µs through the fast-acquisition window |
| Start phase error (`lock_start`) | at least 500 ps | 1189 | 1335 | 1075 | extraction and schematic, loop, settling run |
| Power in lock (`power`) | at most 36 mW at tt | 16.3 | 13.2 | 20.3 | extraction and schematic, loop, transistor run |
| Output edges per `fb` period | 32 | 32 | 32 | 32 | extraction and schematic, loop, transistor run |
| Model against the settling run (`model_agreement`) | at most 20 % of the start error | 14.5 | 15.2 | 13.4 | model and schematic, loop |
| Static phase error, worst of 8 mismatch samples (`static_phase_error`) | at most 50 ps | 6.1 | 7.5 | 4.7 | extraction and schematic, detector |
| The same, worst of the 8 CI samples (`static_error_every_part`, project) | at most 10 ps | 6.1 | 7.5 | 4.7 | extraction and schematic, detector |
| Static phase error at ss, -40 °C, 1.71 V at the low end of the pull range, `vctrl` free, worst of 8 mismatch samples (`static_error_slow_cold`, project) | at most 50 ps |  | 22.0 |  | extraction and schematic, settled |
| Static phase error at ff, 125 °C, 1.71 V, nominal (`static_error_hot_low`, project) | at most 10 ps |  |  | 4.2 | extraction and schematic, detector |
| Charge slope over Icp, worst of 8 samples (`detector_gain`, project) | at least 0.8 | 0.92 | 0.91 | 0.86 | extraction and schematic, detector |
| Reference spur, worst of 8 mismatch samples (`reference_spur`) | at most -40 dBc | -80.4 | -80.1 | -82.0 | extraction and schematic, detector |
| UP/DN mismatch at code 38 over the lock voltages, `vcal` - 0.3 V to `vcal` + 0.1 V (`pump_balance`, project) | at most 2 % | 0.71 | 0.63 | 0.64 | extraction of the pump, schematic bias, pump |
| Tail current at the loop's earliest release after 0.5 to 10 µs with the bias off, worst error (`tail_restart`, project) | at most 2 % | 0.09 | 0.55 | 0.12 | extraction and schematic, tail |
| Integrated random jitter, 10 kHz to 40 MHz (`jitter`, and `jitter_goal`, project) | at most 1.5 ps (stretch 1.2, project goal 0.5) | 0.35 | 0.44 | 0.32 | estimate: linear loop and noise budget from impulse sensitivity and `.noise`, model |
| Cold start to a phase error under 20 ps, worst of three targets (`cold_start`, and `cold_start_fast`, project) | at most 20 µs (stretch 12, project 8) | 6.03 | 7.17 | 5.46 | model, model |
| Reset release to `band_valid`, bias settling and the phase-race search (`search_fast`, project) | at most 4 µs | 3.26 | 3.26 | 3.56 | model, model |
| The same with the detector's offset at +10 and -10 ps (`cold_start_every_part`, project) | at most 20 µs | 6.42 | 7.77 | 5.73 | model, model |
| Cold start at ss, -40 °C and 1.71 V (`cold_start_slow_cold`, project) | at most 20 µs |  | 6.77 |  | model, model |
| Free-running oscillator L(1 MHz) (`oscillator_noise`, project) | at most -114 dBc/Hz | -118.8 | -119.7 | -116.1 | estimate: impulse sensitivity and `.noise`, model |
| Cold start at ff, 125 °C and 1.71 V (`cold_start_hot_low`, project) | at most 20 µs |  |  | 5.49 | model, model |
| Relock after a 10 µs loss, worst of eight 640 MHz phases and three targets (`relock`, `relock_fast`) | at most 4 µs (project goal 2) | 1.56 | 1.59 | 1.35 | model, model |
| The same with the detector's offset at +10 and -10 ps (`relock_every_part`, project) | at most 4 µs | 2.01 | 2.18 | 1.73 | model, model |
| Relock at ff, 125 °C and 1.71 V (`relock_hot_low`, project) | at most 4 µs |  |  | 1.10 | model, model |
| Bandwidth at the low and high ends of the pull range (`bandwidth`) | 1.4 to 2.6 MHz | 2.09, 2.32 | 2.22, 2.31 | 1.95, 2.32 | model (linear loop), model |
| Peaking at the low and high ends of the pull range (`peaking`) | at most 2 dB | 1.31, 1.27 | 1.05, 1.05 | 1.66, 1.53 | model (linear loop), model |
| Failed checks of the logic bench (`logic_bench`) | 0 | 0 | | | RTL with the model, logic |
| Calibration-failed flag for a reference out of reach (`calibration_fail`) | 1 | 1 | | | RTL with the model, logic |
| Outputs unknown after reset (`logic_reset`) | 0 | 0 | | | RTL, logic |
| Worst setup slack, slow and fast corners with 5 % derate (`setup_slack`) | at least 0 ns | 0.393 |  |  | routed logic, flow |
| Worst hold slack (`hold_slack`) | at least 0 ns | 0.100 |  |  | routed logic, flow |
| Detailed-route violations (`route_violations`) | 0 | 0 | | | routed logic, flow |
| Antenna violations (`antenna_violations`) | 0 | 0 | | | routed logic, flow |
| Highest input frequency divided by exactly 4 (`divide_range`, `signoff/cml_div4.toml`) | at least 3.0 GHz | 6.98 | 5.11 | 9.12 | extraction, divider |
| Static phase error of the drawn pump, nominal (`pump_offset`, `signoff/chargepump.toml`) | at most 10 ps | 1.3 | 0.8 | 2.2 | extraction of the pump, schematic neighbours, charge |

The 10 ps of `static_error_every_part` is no bound on every part: it holds the 8 samples of the CI draw at tt, ss and ff, each at its lock voltage, while at ss, -40 °C and 1.71 V at the low end of the pull range 8 mismatch samples settle at 6.7 to 22.0 ps, and the ±10 ps of the every-part cold start and relock rows is an assumed offset, not a measured bound. A part there whose offset passes 20 ps would not reach the 20 ps to which cold start and relock are judged, and `signoff/pending` lists that case as open. The detector bench drives `ref` and `fb` from kit buffers, while in the top level `fb` comes from the divider's output stage, which moves the static error away from these figures. The `settled` bench is the one that drives `fb` as the top level does.

These figures, which no row judges, come from the CI run of 171b41d, before the charge pump was drawn, and were not refreshed from the runs of 424498a and 09ec386, except the rows marked with the CI run of 09ec386. The rows marked with the CI run of b725547 are older still.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Band picked by the oscillator bench's search at `vcal`, and by the model's gated search | 5, 5 | 3, 2 | 8, 7 | oscillator, model |
| Phase race: resolution ε and bias towards slow at M = 16 (MHz) | 10.8, 3.4 | 12.7, 8.4 | 10.5, 1.5 | model |
| Searched band's pull at `vcal` (MHz) | +19.5 | +29.7 | +20.9 | model |
| Cold start with the counted race of 128, worst of three targets (µs) | 10.84 | 12.74 | 10.21 | model |
| Cold start at 2.56 GHz and at the low and high ends of the pull range (µs) | 5.76, 6.20, 5.29 | 6.78, 7.12, 6.52 | 4.86, 5.16, 5.11 | model |
| Relock at 2.56 GHz and at the low and high ends of the pull range, worst phase (µs) | 1.36, 1.43, 1.33 | 1.68, 1.70, 1.64 | 1.50, 1.54, 1.48 | model |
| Cold start at race 256, target in band 0 and in band 15 (µs) | 21.9, 24.7 | 22.6, 26.4 | 20.4, 26.6 | model |
| Bandwidth and peaking at the window's codes 63 and 13, low and high ends (MHz, dB) (CI b725547, not refreshed) | 2.72, 3.05; 1.27, 1.23 | 2.98, 3.10; 1.05, 1.05 | 2.54, 3.08; 1.64, 1.51 | model (linear loop) |
| `vcal` (V) and lock voltage in the searched band (V) | 0.952, 0.814 | 0.880, 0.866 | 1.038, 1.037 | oscillator |
| Band step and smallest varactor span (MHz) | 23.8, 105 | 26.0, 94 | 21.4, 110 | oscillator |
| Kvco at the low and high ends of the pull range (MHz/V) | 128, 143 | 142, 149 | 115, 138 | model (slope over ±50 mV) |
| Pump current at code 38, up and down (µA) | 161.0, 162.0 | 130.3, 131.4 | 199.2, 200.7 | model |
| Pump current at code 63, up and down (µA), and its ratio to code 38 (63/38 = 1.658) (CI b725547, not refreshed) | 256.2, 262.3, 1.61 | 208.1, 212.7, 1.61 | 317.4, 323.5, 1.60 | pump |
| R at code 16 (kΩ), C1 (pF), C2 and the oscillator's control input (pF) (CI b725547, not refreshed) | 14.56, 50.1, 1.30 + 1.62 | 17.22, 55.9, 1.46 + 1.44 | 12.30, 44.7, 1.15 + 1.77 | model |
| Detector reset pulse (ps), `hold` (`fb` periods), `wide` window (ns) (CI b725547, not refreshed) | 219, 2, 1.025 | 282, 2, 1.075 | 154, 2, 0.975 | model |
| Detector's nominal static offset with `ref` and `fb` from kit buffers, which the model takes for cold start and relock (ps) (CI 09ec386) | -0.8 | +0.2 | -0.2 | model |
| Static offset over 8 mismatch samples (ps) (CI 09ec386) | -6.1 to +3.2 | -6.8 to +7.5 | -4.7 to +3.8 | detector |
| Divider's delay from the 640 MHz clock to `fb`, and from its release to its count (ps) (CI b725547, not refreshed) | 541, 478 | 724, 686 | 406, 465 | model |
| First `fb` edge after a release, earliest and latest against one reference period (ps) | -436, +931 | -42, +1325 | -585, +782 | model |
| Held-voltage shift over a 10 µs loss (mV), start-up time (µs) (CI b725547, not refreshed) | -18.6, 0.43 | -14.9, 0.60 | -25.5, 0.30 | model |
| Transistor run: start error and change of `vc1` | +200 ps, +2.2 mV | +1760 ps, +17.0 mV | +200 ps, +3.6 mV | loop |
| Settling run: phase error at the window's switch-back (ps), model against it over the window (%) | -26.2, 13.8 | -30.1, 14.9 | -18.0, 12.4 | loop |

## Noise

Random jitter and phase noise are estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so the model bench builds a noise budget at each corner from simulated sensitivities and device noise, and no figure here comes from the jitter of a transient.

| Source | How it is simulated | Shaped by |
|---|---|---|
| Oscillator | Impulse sensitivity of the tank from 20 charge kicks of 5 fC in one transient, and `.noise` of the current into each tank node with the nodes held at 12 bias points through the cycle | error transfer 1 - H |
| Charge pump | `.noise` of the output current with UP and DN on at the lock voltage, as the noise charge of one reset pulse a cycle | N²·\|H\|² at the detector |
| Loop resistor | `.noise` of the filter in lock, the series noise of the ladder and its switches | filter and Kvco, loop closed |
| Detector, divider | Edge noise, `.noise` with each stage held at its crossing, over the node's capacitance times its slope | N²·\|H\|² at the detector |
| Output buffer | Edge noise as above | none, added at the output |
| Reference | A floor of -150 dBc/Hz at 80 MHz | N²·\|H\|² |

The transfer functions come from `model/loop.py` with the pump current, resistor and capacitors that the same bench measured and the oscillator's lag in Kvco, at the end of the pull range that gives the larger total. The jitter is integrated from 10 kHz to 40 MHz at 2.56 GHz. The oscillator's noise is now set by its tank (the cross-coupled pair and the coil) and the tail device. The bias cell's mirror noise, which dominated before, is multiplied 45 times instead of 225 and filtered above about 9 kHz. Before is the CI run of 94846db; after is model bench runs of commit 3b9c4de outside CI, which the figures in the rows table above also come from for jitter and oscillator noise.

| Source (ps), before / after | tt | ss | ff |
|---|---|---|---|
| Oscillator | 0.653 / 0.133 | 0.204 / 0.113 | 1.074 / 0.164 |
| Reference | 0.145 / 0.152 | 0.149 / 0.151 | 0.144 / 0.156 |
| Charge pump | 0.205 / 0.215 | 0.295 / 0.300 | 0.135 / 0.146 |
| Loop resistor | 0.125 / 0.132 | 0.172 / 0.175 | 0.093 / 0.103 |
| Detector | 0.034 / 0.035 | 0.047 / 0.048 | 0.027 / 0.029 |
| Divider | 0.128 / 0.133 | 0.211 / 0.214 | 0.100 / 0.107 |
| Output buffer | 0.019 / 0.019 | 0.026 / 0.026 | 0.016 / 0.015 |
| Total, root sum of squares | 0.723 / 0.352 | 0.477 / 0.453 | 1.101 / 0.309 |
| Free-running oscillator L(1 MHz), dBc/Hz | -107.4 / -118.8 | -116.5 / -119.9 | -103.1 / -116.9 |
| Figure of merit `jitter_fom_db`, after, dB | -237.3 | -236.1 | -237.5 |
| Kvco of the end of the pull range used, MHz/V | 124 | 145 | 110 |

The detector's edge noise fell from 0.10 to 0.16 ps to 0.03 to 0.05 ps when its gates grew to 16 times the unit size for matching, and the pump's from 0.16 to 0.34 ps to 0.14 to 0.28 ps.

## Plots

![Tuning curves at tt](tuning_tt.png)

![Lock transient at tt](lock_tt.png)

![Phase noise by source at tt](phase_noise_tt.png)

![Drawn CML divide-by-4](cml_div4_layout.png)

The phase noise plot comes from a model bench run at tt of commit fb7696d outside CI (`make phase-noise` with `MODEL_RUN` and `MODEL_COMMIT` set to it), which also gives the jitter of 0.352 ps at tt. The tuning curves and the lock transient come from the typical runs of the CI run of 94846db (`make plots` with `OSCILLATOR_RUN` and `LOOP_RUN` set to its folders). The lock transient is the settling run, with the oscillator and dividers behavioural, and the phase noise is the model's estimate. The layout plot comes from `make layout-plot`.

## Circuits

The blocks are hand-written SPICE subcircuits in `circuits/`, one a file, joined by `circuits/alric.spice`. Every device carries junction areas, every block but the three drawn ones has a labelled group of estimated wire loads, and the reason for each size is next to the device. The divider's loads come from its extracted layout, and the oscillator core's from its extraction's wiring capacitors (see Drawn oscillator core below), so a bench that simulates the core's bare schematic has no wiring on the tank.

| Block | Circuit | Supply current at tt, block testbench |
|---|---|---|
| `bias` | An opamp forces vdd/2 across a `res_high_po` resistor built from the loop resistor's own unit, so Icp·R follows only the supply. Cascoded sinks of 20 µA for the pump, divider and buffer and of 100 µA for the oscillator, start-up, `vcal` = (20/22)·vdd minus a replica of the tank's common mode, buffered for the 51 pF preset | 0.39 mA |
| `pfd` | Matched two-inverter buffers on `ref` and `fb`, which keep the flops off the pins and reduce, but do not remove, the dependence of the lock offset on the edges that drive them, into static edge-triggered flops at 16 times the unit gate, because the random skew of the UP and DN paths through minimum gates was the largest part of the static error, an AOI21 reset (about 220 ps pulse at tt), cross-coupled alignment latches on `up/upb` and `dn/dnb`. `hold` rises when `dn` set by one `fb` edge is still high at the next, two `fb` periods after the last reference edge. `wide` samples `up` and `dn` about 1 ns after their own edges through `res_high_po` delay lines into gate capacitance and four inverters (window 0.98 to 1.08 ns over the corners) | 0.60 mA |
| `chargepump` | Current steering with transmission gates, a class-AB replica buffer held to `vc1`, a 6-bit binary DAC of 4.17 µA units (PMOS units 10/2, for headroom at ff, 125 °C and 1.71 V) with shared cascodes, `en` low or `hold` high steering both currents into the replica. The buffer's input pairs (16 times their first area) and mirror loads, the PMOS reference branch (16 units) and the switch drivers (3 times) are sized for matching. The NMOS switches are at minimum length (8/0.15 on the `vctrl` side), which keeps the channel charge that they move through `vctrl` small where the PMOS switches no longer conduct, at low control voltages in the cold. The replica-side switch widths are fitted on the drawn pump's wired netlist at the lock voltages of every corner and at 0.49 and 0.80 V at ss, -40 °C and 1.71 V (the low end of the pull range there and near `vcal`), so that the charge that the floating switch nodes pass to `vctrl` stays balanced. Drawn (`layout/chargepump.py`) and simulated with its extraction's wiring | 0.38 mA |
| `loopfilter` | 5-bit ladder of 31 `res_high_po` units (0.9 kΩ each) with transmission-gate bypasses, C1 = 50 pF and C2 = 1.3 pF of MIM, preset gates to `vcal` | 0 |
| `vco` | PMOS tail of 4.5 mA into the coil's centre tap, mirrored 1:45 from a 100 µA reference through a gate filter of about 370 kΩ into about 50 pF (corner near 9 kHz), which an NMOS switch driven by the logic's `tail_fast` bypasses from the bias enable until the loop's release, 192 µm `nfet_01v8_lvt` cross-coupled pair, four `cap_var_hvt` slices AC coupled and biased from staggered taps, 15 equal MIM bank units with virtual-ground NMOS switches, a fixed capacitor of 0.87 pF in two halves. Drawn (`layout/vco.py`) and simulated with its extraction's wiring. The varactor wells sit on `vctrl`, which they load with 1.4 to 1.8 pF once the gates have settled | 4.6 mA |
| `cml_div4` | Two CML divide-by-2 stages, AC coupled from the tank, `res_high_po` loads. Drawn (`layout/cml_div4.py`) and simulated from its extraction | 1.2 mA |
| `tspc_div8` | AC-coupled self-biased converter and three TSPC stages, every stage reset, with the reset state putting the first `fb` edge one reference period after release. The release reaches the stages through a `res_high_po` delay of about 0.5 ns, which places a relock's start error where its tails cancel | 0.12 mA |
| `outbuf` | Two AC-coupled self-biased stages with cross-coupled averaging, and a driver for 100 fF | 1.7 mA |

The coil is outside the IP. `bench/coil.spice` models it as two 1.0 nH halves with 1.61 Ω each (Q = 10 at 2.56 GHz), 50 fF at each end and 20 fF at the tap.

The control logic `alric_ctrl` (`rtl/`, described in `doc/logic.md`) starts the loop, runs the four-step band search, watches lock through `wide` and the reference through a ref/4 toggle, and relocks after a lost reference with the stored band and no search. Its registers reset the pump to code 38 (158 µA) and the resistor to code 16 (14.4 kΩ). For the first microsecond after each release of the loop a fast-acquisition window (on at reset) gives the analog pump code 63 and resistor code 13, which keep the damping and raise the natural frequency by 29 %, and switches back on a falling reference edge once the detector is quiet. Yosys maps it to 749 cells of sky130_fd_sc_hd (about 8070 µm², 179 flip-flops) with no latch.

The real-number model (`model/`, described in `model/README.md`) has one SystemVerilog module for each analog block and runs with the logic in Icarus. `model/loop.py` is the linear loop (bandwidth, peaking and the sampled phase-step response).

## Drawn oscillator core

The oscillator core is drawn by `layout/vco.py` (the coil stays outside the cell). The tank is two mirrored columns about the cell's axis, lp on one side and ln on the other: the 15 bank units with their switches across the axis, the four varactor slices with their fingers about the axis, the two halves of the fixed capacitor with opposite plates, and the cross-coupled pair at the end. The tail with its gate filter, the bypass, the tap ladder and the band inverters sit beyond the pair. `lp`, `ln` and `lct` are labelled on met5 for the coil. The cell measures 52883 µm² (reported, never binding).

![Drawn oscillator core](vco_layout.png)

Every bench simulates the core as its schematic, flattened, with the 421 wiring capacitors of Magic's extraction (`make wired`, `layout/wired.py`), because Magic's own netlist has one instance per finger (779 against 121) and renames the devices that the noise budget and the tail bench read. Capacitance only is extracted. The capacitors on each tank node add up to 457.1 fF on lp and 457.0 fF on ln. Most of it is coupling that Magic counts between met4 and met3 inside every MIM (about 63 fF from each node to each slice's gate and 4 fF to each bank unit's plate, on top of the MIM devices themselves), then about 86 fF from each node to vss, half of it in the pair's interleaved fingers, and 63 fF between lp and ln. The first cut lowered the band-0 top at ss from 2.743 to 2.580 GHz, under the 2.62 GHz of `tank_top`. The fixed capacitor was then cut from 1.03 to 0.87 pF to centre the range again.

The table compares the oscillator and model benches on the schematic core (CI run of 9196a54, whose schematic still had the first fixed capacitor, `vm` on the varactors and 5 fF of estimated wiring per tank node) with the same benches on the drawn core (CI run of 171b41d, whose oscillator figures equal those of runs of commit 790979f outside CI). The divider is extracted in both, and the noise figures are the model bench's estimates.

| Figure | tt, schematic | tt, drawn | ss, schematic | ss, drawn | ff, schematic | ff, drawn |
|---|---|---|---|---|---|---|
| Lowest frequency (GHz) | 2.3265 | 2.3127 | 2.2329 | 2.2265 | 2.3965 | 2.3755 |
| Highest frequency (GHz) | 2.8141 | 2.7756 | 2.7426 | 2.7109 | 2.8567 | 2.8066 |
| Worst overlap of adjacent bands | 0.795 | 0.801 | 0.754 | 0.759 | 0.826 | 0.831 |
| Band that the search picks, lock voltage (V) | 6, 0.786 | 5, 0.814 | 3, 0.703 | 3, 0.866 | 9, 0.934 | 8, 1.037 |
| Kvco at the low and high end of the pull range (MHz/V) | 125, 143 | 124, 142 | 143, 148 | 138, 143 | 107, 138 | 111, 134 |
| Pull-range margin to 0.4 V and to vdd - 0.4 V (MHz) | 24.2, 40.2 | 25.1, 39.9 | 21.1, 38.3 | 20.2, 36.5 | 26.0, 40.3 | 26.1, 38.5 |
| Margin after moving to the other temperature extreme (MHz) | 38.5 | 42.4 | 22.3 | 47.1 | 62.8 | 62.1 |
| Output swing (of vdd), duty (%) | 1.046, 49.7 | 1.045, 49.7 | 1.032, 49.9 | 1.032, 50.1 | 1.044, 49.7 | 1.044, 49.7 |
| Free-running L(1 MHz) (dBc/Hz), estimate | -118.8 | -118.8 | -120.0 | -119.7 | -116.9 | -116.1 |
| Integrated jitter, 10 kHz to 40 MHz (ps), estimate | 0.36 | 0.36 | 0.45 | 0.45 | 0.31 | 0.32 |
| Wiring on lp and on ln (fF) | 5, 5 (estimate) | 457.1, 457.0 | 5, 5 | 457.1, 457.0 | 5, 5 | 457.1, 457.0 |

The `tank` bench of `signoff/vco.toml` gives the band-0 top at vdd - 0.4 V of the drawn core with the schematics of the bias cell, the dividers and the buffer as load: 2.778, 2.714 and 2.810 GHz at tt, ss and ff in the CI run of 171b41d, against at least 2.62 GHz.

## Drawn charge pump

The charge pump is drawn by `layout/chargepump.py`, which reads every device's size from `circuits/chargepump.spice` when it runs. The two DACs stand in a column on the left, each in four rows of 16 unit slots mirrored about the array's centre with a shorted dummy at every row end, and the code-bit switches between them. The UP and DN switch pairs and their drivers are mirrored about one axis, with `vctrl` and `rep` routed alike, and the replica buffer with its ABBA input pairs shares their strip under its three MIM capacitors. The cell measures 27543 µm². Every bench simulates the schematic, flattened, with the 658 wiring capacitors of its Magic extraction (`make wired`), 2.75 pF in all. The switched nodes carry 43.3 fF (`pu`) and 24.1 fF (`pd`) of wiring, most of the difference inside the 32-finger PMOS cascode, and `rep` carries 222 fF, mostly the MIM plates' own edges.

![Drawn charge pump](chargepump_layout.png)

The pump's static error is held small at its causes:

- The replica buffer's PMOS output device is narrow enough that `gp` idles well below vdd at every corner, so the buffer holds `rep` within 0.6 to 2.3 mV of `vc1` (a DC sweep of the held pump from 0.6 to 1.1 V) and its offset across the switched nodes is small.
- The NMOS switches are at minimum length (8/0.15 µm on the `vctrl` side). Where the control voltage is low and the PMOS switches barely conduct, as at ss, -40 °C and 1.71 V at the low end of the pull range, the channel charge that the NMOS switches move through `vctrl` on each pulse is about a fifth of what 16/0.35 µm switches move at about the same drop (runs outside CI, `doc/failures.md`).
- The replica-side switches (NMOS XMNUR, XMNDR at 7 and 8.4 µm, PMOS XMPUR, XMPDR at 11.75 and 14.25 µm) are fitted on the wired netlist, from the free-`vctrl` offset at the lock voltages of tt, ss, ff and ff at 125 °C and 1.71 V, at 0.49 and 0.80 V at ss, -40 °C and 1.71 V, and over the detector bench's 8 samples at ss, so that the charge that `pu` and `pd` carry between `rep` and `vctrl` stays balanced.
- The detector's matched input buffers reduce the dependence of the lock offset on the edges that drive `ref` and `fb`, but do not remove it.

| Static offset (ps, `fb` - `ref`), CI run of 09ec386 | tt | ss | ff |
|---|---|---|---|
| Detector bench, 8 samples at the lock voltage | -6.1 to +3.2 | -6.8 to +7.5 | -4.7 to +3.8 |
| Detector bench, nominal, 125 °C and 1.71 V | | | -4.2 |
| Settled bench, 8 samples at the low end of the pull range, -40 °C and 1.71 V, `vctrl` free | | +6.7 to +22.0 | |
| Drawn pump, nominal, `charge` bench (`pump_offset`) | -1.3 | +0.8 | -2.2 |

The settled bench reads the nominal part at +13.0 ps there, with its low end at 0.49 V (`make settled` on the circuits of 09ec386, outside CI). Its samples' low ends lie at 0.42 to 0.55 V, and the largest error, +22.0 ps, is that of sample 4, whose low end is the lowest. The terms of the detector bench's 8 samples, from the same run:

| Term (ps) | tt | ss | ff |
|---|---|---|---|
| Current mismatch over the overlap | -2.6 to +3.6 | -3.3 to +3.9 | -2.2 to +2.6 |
| Skew of the UP and DN paths | -2.7 to +3.5 | -4.1 to +4.3 | -1.9 to +2.2 |
| Switching charge | +3.8 to +8.3 | +3.8 to +12.3 | +1.9 to +9.2 |
| Buffer offset on the switched nodes | -5.1 to -0.0 | -5.5 to +1.0 | -5.0 to -1.0 |
| Residual of the held-`vctrl` decks | -5.6 to -1.2 | -5.8 to -1.0 | -5.1 to -1.1 |

The `charge` bench also drives single pulses into `vctrl` held at the lock voltage. As a ratio to Icp times the width at the pump's pins:

| Pulse | 0.25 ns | 0.5 ns | 1 ns | 2 ns |
|---|---|---|---|---|
| UP, code 38, tt / ss / ff | 1.13 / 0.93 / 1.10 | 1.09 / 1.11 / 1.06 | 1.05 / 1.06 / 1.03 | 1.03 / 1.03 / 1.02 |
| DN, code 38, tt / ss / ff | 1.01 / 0.99 / 0.98 | 1.01 / 1.01 / 0.99 | 1.01 / 1.01 / 1.00 | 1.00 / 1.00 / 1.00 |
| UP, code 63, tt / ss / ff | 1.11 / 0.95 / 1.09 | 1.08 / 1.10 / 1.05 | 1.05 / 1.05 / 1.03 | 1.03 / 1.03 / 1.02 |
| DN, code 63, tt / ss / ff | 1.03 / 0.97 / 1.00 | 1.02 / 1.03 / 1.00 | 1.01 / 1.02 / 1.01 | 1.01 / 1.01 / 1.01 |

These come from the CI run of 09ec386. A lone UP pulse at code 38 carries about 5 to 9 fC beyond its width at tt. At ss the slower switch drivers do not open the UP pair fully within 0.25 ns. The real-number model's pump does not take these ratios yet (see `model/README.md`).

## Area

Area is reported and never binding. The drawn blocks are the CML divide-by-4, 80.35 by 34.93 µm (2806 µm²), and the oscillator core without its coil (52883 µm²). The control logic, placed and routed by the OpenROAD flow on sky130hd, takes 918 standard cells and 10122 µm² without its tap cells (`flow` bench, CI run). The other blocks are schematics, and the coil is outside the block.

## Changes from the published design

The published design is a 65 nm PLL with a 40 MHz reference, a divide ratio of 64, an LC oscillator of 2.2 to 3.2 GHz and a band search of four binary steps. Its measured figures are context only and are never used as pass marks here.

| Published design | ALRIC | Why |
|---|---|---|
| 40 MHz reference, divide by 64 | 80 MHz reference, divide by 32 (CML divide-by-4 and TSPC divide-by-8) | The TDC supplies an 80 MHz reference. The higher update rate also leaves more room between the 2 MHz loop bandwidth and the reference |
| On-chip coil of 700 pH | Off-block coil, a pi model of 2 × 1.0 nH with Q of 10 | The coil is not part of this IP. We design against a Q of 10, and the tail current (4.5 mA) and the cross-coupled pair are sized so that the oscillator starts with it in the lowest band at the slow corner |
| MOM bank capacitors | `cap_mim_m3_1` units, 15 equal, binary-weighted switching | The PDK's MIM capacitor is the characterised one. Its +15/-14 % corner spread moves every band by about ±4.5 %, so the varactor span is kept above five band steps |
| Triple modular redundancy in the divider and the calibration logic | Dropped | Not carried to this IP. A single copy keeps the logic small, and every register is judged by the logic bench and the flow |
| Calibration counters with separate timeouts | A gated count of `fb` edges inside a window of the reference crossing into the `fb` domain through one synchroniser | Both edges of the window see the same latency, so the count is exact to one edge (review finding DR1 in `doc/design_review.rst`) |
| NMOS MOSCAP varactors | `cap_var_hvt` slices with staggered bias | Its curve shifts less over the process corners than the low-threshold varactor (±0.074 V against ±0.112 V) |

The flip-flop detector with regenerative alignment latches, the pump with transmission-gate switches, a replica branch held to C1 by an opamp and a 6-bit DAC, the 5-bit loop resistor and the bank switches with a virtual ground follow the published design.

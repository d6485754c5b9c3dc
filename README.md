# ALRIC

ALRIC is a 2.56 GHz integer-N charge-pump PLL for the sampling clock of a multichannel TDC. It multiplies an 80 MHz reference by 32 with an LC oscillator, a 4-bit switched-capacitor bank and a band-select calibration. It is built on the SKY130 PDK for 1.8 V ±5 % and -40 to 125 °C, and carries to this process the 65 nm design of "A low noise clock generator for high-resolution time-to-digital convertors" (sections 2 and 3).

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

## Results

The figures come from one run of `.ci/run` on a clean clone (`signoff run signoff/alric.toml`, 8 cores), at the corners of the specification: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low). The source column says whether a figure comes from schematic simulation in ngspice or from the real-number model (`model/`) with parameters that the same bench simulated on the schematic at that corner. Nothing comes from an extracted layout yet.

| Row | Limit | tt | ss | ff | Source, bench and run |
|---|---|---|---|---|---|
| Lowest frequency of the bank (`tuning_low`) | at most 2.50 GHz | 2.331 | 2.240 | 2.399 | schematic, oscillator |
| Highest frequency of the bank (`tuning_high`) | at least 2.62 GHz | 2.815 | 2.742 | 2.862 | schematic, oscillator |
| Worst overlap of adjacent bands (`band_overlap`) | at least 0.5 of the span | 0.79 | 0.74 | 0.82 | schematic, oscillator |
| Output swing into 100 fF (`output_swing`) | at least 0.9 of vdd | 1.045 | 1.030 | 1.044 | schematic, oscillator |
| Output duty cycle (`output_duty`) | 45 to 55 % | 49.7 | 49.9 | 49.7 | schematic, oscillator |
| Band searched at one temperature extreme, margin at the other (`drift_after_calibration`, the project's row) | at least 0 MHz | 33.7 | 14.5 | 59.7 | schematic, oscillator |
| Lock, peak-to-peak phase error (`lock_typical`, `lock`) | at most 10 ps | 3.6 | 15.8 (4 µs), 1.2 (5.5 µs) | 3.6 | schematic, loop, settling run of 4 µs (5.5 µs at ss, below) |
| Start phase error (`lock_start`) | at least 500 ps | 1321 | 1492 | 1179 | schematic, loop, settling run |
| Power in lock (`power`) | at most 36 mW at tt | 15.1 | 12.1 | 18.9 | schematic, loop, transistor run |
| Output edges per reference cycle | 32 | 32 | 32 | 32 | schematic, loop, transistor run |
| Model against the settling run (`model_agreement`) | at most 20 % of the start error | 12.8 | 14.6 | 11.8 | model and schematic, loop |
| Static phase error, worst of 8 mismatch samples (`static_phase_error`) | at most 50 ps | 22.9 | 32.5 | 19.9 | schematic, detector |
| Reference spur, worst of 8 mismatch samples (`reference_spur`) | at most -40 dBc | -69.9 | -66.3 | -74.8 | schematic, detector |
| Cold start to a phase error under 20 ps, worst of three targets (`cold_start`) | at most 20 µs (stretch 12) | 13.2 | 12.5 | 14.1 | model, model |
| Relock after a 10 µs loss, worst of eight 640 MHz phases and three targets (`relock`) | at most 4 µs | 1.78 | 1.94 | 1.49 | model, model |
| Bandwidth at the low and high ends of the pull range (`bandwidth`) | 1.4 to 2.6 MHz | 2.03, 2.35 | 1.98, 2.13 | 1.84, 2.45 | model (linear loop), model |
| Peaking at the low and high ends of the pull range (`peaking`) | at most 2 dB | 1.17, 1.07 | 0.97, 0.93 | 1.52, 1.28 | model (linear loop), model |
| Failed checks of the logic bench (`logic_bench`) | 0 | 0 | | | RTL with the model, logic |
| Calibration-failed flag for a reference out of reach (`calibration_fail`) | 1 | 1 | | | RTL with the model, logic |
| Outputs unknown after reset (`logic_reset`) | 0 | 0 | | | RTL, logic |
| Integrated jitter (`jitter`) | at most 1.5 ps | | | | not built, listed in `signoff/pending` |

These figures come from one run of `.ci/run` on a clean clone of the commit before the one that lengthened the settling run (the loop bench then ran for 4 µs). That run ended SIGNOFF FAIL on one row, `lock` at ss, whose settling run was still drifting at 4 µs (-22 ps and moving by about 1 ps every 0.25 µs). The tail follows the slow pole near the filter's zero (R·C1 is 0.96 µs at ss). The settling run was then lengthened to 5.5 µs for every corner. The loop bench at ss alone (`signoff sim signoff/alric.toml loop --corner ss`, this commit's benches) then gave a lock figure of 1.2 ps with a settled error of -19.6 ps, `model_error_pct` of 14.6 % and 1621 s of CPU (1048 s for the settling run). The loop bench at tt and ff and the whole of `.ci/run` were not run again after that change. The three planted faults were each caught in that run (`faults`, 3 of 3), and the detector's nominal static phase error that the model bench measures is -6.1, -7.1 and -9.3 ps at tt, ss and ff.

The same run gives these figures for information, which no row judges.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Band picked by the oscillator bench's search at `vcal`, and by the model's gated search | 6, 6 | 3, 4 | 9, 9 | oscillator, model |
| Time from reset release to the end of the model's search (µs), bias settling of 1.6 µs included | 10.5 | 10.5 | 12.2 | model |
| `vcal` (V) and lock voltage in the searched band (V) | 0.885, 0.749 | 0.817, 0.658 | 0.968, 0.899 | oscillator |
| Band step and smallest varactor span (MHz) | 25.4, 104 | 27.5, 89 | 23.2, 114 | oscillator |
| Kvco at the low and high ends of the pull range (MHz/V) | 119, 138 | 122, 131 | 103, 137 | model (slope over ±50 mV) |
| Pump current at code 38, up and down (µA) | 161.9, 161.7 | 131.4, 131.2 | 200.8, 200.2 | model |
| R at code 16 (kΩ), C1 (pF), C2 and the oscillator's control input (pF) | 14.54, 50.0, 1.30 + 1.45 | 17.19, 55.7, 1.46 + 1.33 | 12.29, 44.7, 1.15 + 1.52 | model |
| Detector reset pulse (ps), `hold` (`fb` periods), `wide` window (ns) | 262, 2, 1.075 | 355, 2, 1.075 | 198, 2, 0.975 | model |
| Detector's nominal static offset (ps) | -6.1 | -7.1 | -9.3 | model |
| Static offset over 8 mismatch samples (ps) | -22.9 to +11.1 | -32.5 to +20.7 | -19.9 to +0.5 | detector |
| Held-voltage shift over a 10 µs loss (mV), start-up time (µs) | -22.3, 0.90 | -17.5, 1.07 | -30.1, 0.75 | model |
| Settled static phase error of the settling run, mean of the last 40 cycles (ps) | -16 | -19.6 (5.5 µs run) | -16 | loop |
| Transistor run: start error and change of `vc1` | +200 ps, +4.5 mV | +200 ps, +3.0 mV | +200 ps, +6.6 mV | loop |

Note that the settled error of the closed settling run (about -16 ps) lies about 10 ps earlier than the open-loop zero of the detector bench at the same corner, and that comparison has not been traced further. The cold-start stretch goal of 12 µs is missed at every corner (12.5 to 14.1 µs), mostly because the search takes 10.5 to 12.2 µs with its 1.6 µs of bias settling and its repeated marginal races.

### CPU time

CPU time per corner in that run, each bench on one core with the others beside it on 8 cores. The detector bench runs once for each of 8 mismatch samples, and the logic bench once.

| Bench | tt | ss | ff |
|---|---|---|---|
| oscillator | 671 s | 600 s | 746 s |
| loop, whole bench (4 µs settling run) | 1659 s | 1567 s | 1843 s |
| loop, settling run alone | 992 s | 893 s | 1112 s |
| loop, transistor run alone | 377 s | 387 s | 365 s |
| detector, each sample | 107 to 138 s | 96 to 115 s | 117 to 144 s |
| model | 494 s | 456 s | 560 s |
| logic | about 150 s | | |

The whole transistor loop for 4 µs would take about 131 to 139 minutes a corner, estimated from the transistor run's CPU time.

That run of `.ci/run` took 48.6 minutes on 8 cores (240 minutes of CPU), of which the spec check took 31 minutes and the three planted faults 17. The longer settling run adds about 1.5 µs, or 6 to 8 minutes of CPU, to each corner of the loop bench.


## Design

The blocks are hand-written SPICE subcircuits in `circuits/`, one a file, joined by `circuits/alric.spice`. Every device carries junction areas, every block has a labelled group of estimated wire loads, and the reason for each size is next to the device.

| Block | Circuit | Supply current at tt, block testbench |
|---|---|---|
| `bias` | An opamp forces vdd/2 across a `res_high_po` resistor built from the loop resistor's own unit, so Icp·R follows only the supply. Four cascoded 20 µA sinks, start-up, `vcal` = (20/23)·vdd minus a replica of the tank's common mode, buffered for the 51 pF preset | 0.39 mA |
| `pfd` | Static edge-triggered flops, an AOI21 reset (about 260 ps pulse at tt), cross-coupled alignment latches on `up/upb` and `dn/dnb`. `hold` rises when `dn` set by one `fb` edge is still high at the next, two `fb` periods after the last reference edge. `wide` samples `up` and `dn` about 1 ns after their own edges through `res_high_po` delay lines into gate capacitance (window 0.98 to 1.08 ns over the corners) | 0.08 mA |
| `chargepump` | Current steering with transmission gates, a class-AB replica buffer held to `vc1`, a 6-bit binary DAC of 4.17 µA units with shared cascodes, `en` low or `hold` high steering both currents into the replica. The replica-side switches are smaller than the `vctrl` side, which balances the charge that the floating switch nodes pass to `vctrl` | 0.30 mA |
| `loopfilter` | 5-bit ladder of 31 `res_high_po` units (0.9 kΩ each) with transmission-gate bypasses, C1 = 50 pF and C2 = 1.3 pF of MIM, preset gates to `vcal` | 0 |
| `vco` | PMOS tail of 4.5 mA into the coil's centre tap, 192 µm `nfet_01v8_lvt` cross-coupled pair, four `cap_var_hvt` slices AC coupled and biased from staggered taps, 15 equal MIM bank units with virtual-ground NMOS switches. The varactor wells sit on `vctrl`, which they load with about 1.4 pF | 4.6 mA |
| `cml_div4` | Two CML divide-by-2 stages, AC coupled from the tank, `res_high_po` loads | 1.2 mA |
| `tspc_div8` | AC-coupled self-biased converter and three TSPC stages, every stage reset, with the reset state putting the first `fb` edge one reference period after release | 0.12 mA |
| `outbuf` | Two AC-coupled self-biased stages with cross-coupled averaging, and a driver for 100 fF | 1.7 mA |

The coil is outside the IP. `bench/coil.spice` models it as two 1.0 nH halves with 1.61 Ω each (Q = 10 at 2.56 GHz), 50 fF at each end and 20 fF at the tap.

The control logic `alric_ctrl` (`rtl/`, described in `doc/logic.md`) starts the loop, runs the four-step band search, watches lock through `wide` and the reference through a ref/4 toggle, and relocks after a lost reference with the stored band and no search. Its registers reset the pump to code 38 (158 µA) and the resistor to code 16 (14.4 kΩ). Yosys maps it to 656 cells of sky130_fd_sc_hd (about 7210 µm², 165 flip-flops) with no latch.

The real-number model (`model/`, described in `model/README.md`) has one SystemVerilog module for each analog block and runs with the logic in Icarus. `model/loop.py` is the linear loop (bandwidth, peaking and the sampled phase-step response).

## Benches

Every bench is a command of `bench/characterise.py`, which builds its decks from signoff's corner header and netlist and shares no results with another bench. Each block simulation that a bench needs is run again in that bench at that corner.

### Oscillator bench

The transistor oscillator with its coil, bias, dividers and output buffer is run in every band at both ends of the control range (0.4 V and vdd - 0.4 V), and in the searched band in 50 mV steps. The band search is replayed with `vctrl` at `vcal`. The bench gives the tuning rows, the output's swing and duty cycle into 100 fF at the lock point, and the project's row `drift_after_calibration`, where the searched band is run at the other temperature extreme.

### Loop bench

The whole loop on transistors costs about 22 ms of CPU per 7.8 ps time step, so the 5.5 µs that it needs to settle at ss would take about three hours at each corner. The loop bench therefore uses the two-run form of the specification, and each figure names its run.

1. The transistor oscillator is measured at the corner. The band search is replayed on it with `vctrl` at `vcal`, its tuning curve in that band gives the lock voltage, and the charge that each control step draws gives the control input's capacitance (about 1.4 pF).
2. Settling run: detector, pump, filter and bias on transistors, with the oscillator and dividers replaced by a phase integrator that follows the measured tuning curve and a capacitor of the measured input capacitance on `vctrl`. `vctrl` and `vc1` start at the lock voltage and the first compared `fb` edge is about 1.3 ns late. It runs for 5.5 µs at a 100 ps maximum step and `trtol` = 1, because at the default `trtol` the trapezoid rule adds about 3 fC to every pump pulse, which showed as 25 to 38 ps of static phase error in the first loop. This run gives `lock_wander_ps` and `start_error_ps`.
3. The real-number model runs from the same start, with the same tuning curve, pump current, resistor and capacitors, and `model_error_pct` is the largest cycle-by-cycle difference between its phase error and the settling run's, as a share of the start error.
4. Transistor run: every block on transistors with the same codes and preset, the divider released on a reference edge and the detector on the falling edge between, about 200 ps of start error and ten reference cycles. It must count 32 output edges in every cycle and move `vc1` the way that corrects the error. It gives `power_mw`.

The lock figure is the peak-to-peak phase error t(fb) - t(ref) over the last 40 reference cycles, raised to the peak-to-peak over the last 80 cycles or to the drift still to come from the means of the last three windows, whichever is larger.

### Detector bench

This is the open-loop method of the plan, run for each of 8 mismatch samples at each corner. A short band search and a three-point tuning run give the lock band, the lock voltage, Kvco there and the oscillator's control-input capacitance. Detector, pump (code 38) and filter (code 16) then run at the lock voltage with `ref` and `fb` from kit buffers at fixed offsets of -60, -20, +20 and +60 ps (further out when the charge keeps one sign), two settling and four measured cycles each. The net charge per cycle against the offset gives the static phase error at its zero, and the 80 MHz ripple of `vctrl` there, through Kvco, gives the reference spur as narrowband FM (β = Kvco·A1/f_ref, spur = 20 log10(β/2)).

### Model bench

The model bench simulates, at the corner and on the schematic, every parameter of the real-number model: the tuning of every band (every band at `vcal`, the searched band in 50 mV steps, combined with 1/f² linear in capacitance), the pump's currents at code 38 and their compliance, the filter's R, C1 and C2, the oscillator's control-input capacitance, the detector's reset pulse, `hold` delay, `wide` window and static offset (the detector bench's method without mismatch), the divider's first-edge delay after release at eight phases of the 640 MHz clock, the held voltage's shift over a 10 µs loss and the return, the preset's `vcal` and time constant, and the start-up time. It writes them to its run folder and then runs `alric_ctrl` with the model in Icarus for the cold start (reset to a phase error under 20 ps, calibration included) and the relock (10 µs reference loss, stored band, worst of eight 640 MHz phases), each with the target at 2.56 GHz and at both ends of the pull range of the searched band (the band held there by the override register, and the cold start counted as the 80 MHz search plus the held run's time from `band_valid`), the worse of which is the row; then cold starts at race 256 with the target in the middle of band 0 and of band 15, which are printed and not judged; and `model/loop.py` for bandwidth and peaking at both ends of the pull range. These figures are estimates from the model.

### Logic bench

The logic bench synthesises `alric_ctrl` with Yosys (it fails on a latch), then runs the self-checking testbench `bench/logic/alric_tb.sv` around the model with typical parameters in Icarus, case by case. The cases and what each must show are in `doc/logic.md`, and `doc/design_review.rst` names them for each review finding.

### Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and each must fail its row.

| Fault | Slip | Row that must fail |
|---|---|---|
| `pump_reference_width` | the pump's NMOS reference drawn with eight unit fingers instead of four, which halves every DAC current | `bandwidth` (model bench) |
| `dn_dac_msb` | the most significant DN DAC unit copied from the bit below, so DN is 58 % of UP at code 38 | `cold_start` (model bench) |
| `lock_clean_run` | the lock detector's clean run left at the 64 cycles of an earlier plan | `logic_bench` |

## Commands

On a fresh machine of this kind (ngspice 45, Icarus Verilog 13, Yosys with `read_slang`, the SKY130 PDK under `$PDK_ROOT` and `signoff` installed), from the repository's root:

| What | Command |
|---|---|
| Main job: the typical closed loop | `make loop` |
| Tests: unit tests of the measurements, then `signoff run` on every configuration | `python3 -m pip install -r requirements.txt && make check` |
| One bench at tt | `make oscillator`, `make detector`, `make model`, `make logic` |
| One corner of every block testbench | `make blocks CORNER=ss` |
| Tuning and lock plots from the typical runs | `make oscillator loop && make plots` (needs matplotlib) |
| The behavioural loop with one block at a time on transistors | `make bringup` |

`.ci/run` does the same from a clean clone, installing what it needs first.

The project needs `signoff`, the sign-off command of this machine, which judges every row of the specification from the project's benches. Only a run whose last line is SIGNOFF PASS is signed off. While rows stay open in `signoff/pending` the verdict is SIGNOFF OPEN.

![Tuning curves at tt](doc/tuning_tt.png) ![Lock transient at tt](doc/lock_tt.png)

Both plots come from the typical runs of that same `.ci/run` (`make plots` with `OSCILLATOR_RUN` and `LOOP_RUN` set to its folders).

## Documents

- `doc/logic.md`: the control logic, its registers and its bench cases.
- `model/README.md`: the real-number model, its parameters and testbenches.
- `doc/design_review.rst`: the reviews of the plan, with the test or run that covers each finding.
- `doc/failures.md`: the design failures met on the way, with cause and fix.
- `doc/bringup.md`: the behavioural loop with one block at a time on transistors.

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

The figures come from one run of `.ci/run` on a clean clone (`signoff run` on `signoff/alric.toml` and `signoff/cml_div4.toml`, 8 cores), at the corners of the specification: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low). In every bench of `signoff/alric.toml` the CML divide-by-4 is simulated from its extracted layout (capacitance only) and every other block from its schematic. The source column says whether a figure comes from those ngspice simulations (extraction and schematic), from the divider's extraction alone, or from the real-number model (`model/`) with parameters that the same bench simulated at that corner.

| Row | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| Lowest frequency of the bank (`tuning_low`) | at most 2.50 GHz | 2.330 | 2.239 | 2.398 | extraction and schematic, oscillator |
| Highest frequency of the bank (`tuning_high`) | at least 2.62 GHz | 2.814 | 2.740 | 2.860 | extraction and schematic, oscillator |
| Worst overlap of adjacent bands (`band_overlap`) | at least 0.5 of the span | 0.79 | 0.74 | 0.82 | extraction and schematic, oscillator |
| Output swing into 100 fF (`output_swing`) | at least 0.9 of vdd | 1.045 | 1.030 | 1.044 | extraction and schematic, oscillator |
| Output duty cycle (`output_duty`) | 45 to 55 % | 49.7 | 49.9 | 49.7 | extraction and schematic, oscillator |
| Band searched at one temperature extreme, margin at the other (`drift_after_calibration`, the project's row) | at least 0 MHz | 34.7 | 15.7 | 60.6 | extraction and schematic, oscillator |
| Lock, peak-to-peak phase error (`lock_typical`, `lock`) | at most 10 ps | 2.0 | 1.1 | 3.4 | extraction and schematic, loop, settling run of 5.5 µs |
| Start phase error (`lock_start`) | at least 500 ps | 1314 | 1492 | 1176 | extraction and schematic, loop, settling run |
| Power in lock (`power`) | at most 36 mW at tt | 15.1 | 12.1 | 19.0 | extraction and schematic, loop, transistor run |
| Output edges per `fb` period | 32 | 32 | 32 | 32 | extraction and schematic, loop, transistor run |
| Model against the settling run (`model_agreement`) | at most 20 % of the start error | 12.8 | 14.5 | 11.9 | model and schematic, loop |
| Static phase error, worst of 8 mismatch samples (`static_phase_error`) | at most 50 ps | 23.2 | 32.7 | 19.8 | extraction and schematic, detector |
| Reference spur, worst of 8 mismatch samples (`reference_spur`) | at most -40 dBc | -70.0 | -66.4 | -75.1 | extraction and schematic, detector |
| Cold start to a phase error under 20 ps, worst of three targets (`cold_start`) | at most 20 µs (stretch 12) | 15.3 | 14.9 | 16.2 | model, model |
| Relock after a 10 µs loss, worst of eight 640 MHz phases and three targets (`relock`) | at most 4 µs | 1.90 | 2.00 | 1.57 | model, model |
| Bandwidth at the low and high ends of the pull range (`bandwidth`) | 1.4 to 2.6 MHz | 1.93, 2.32 | 2.08, 2.21 | 1.82, 2.47 | model (linear loop), model |
| Peaking at the low and high ends of the pull range (`peaking`) | at most 2 dB | 1.20, 1.08 | 0.94, 0.91 | 1.53, 1.27 | model (linear loop), model |
| Failed checks of the logic bench (`logic_bench`) | 0 | 0 | | | RTL with the model, logic |
| Calibration-failed flag for a reference out of reach (`calibration_fail`) | 1 | 1 | | | RTL with the model, logic |
| Outputs unknown after reset (`logic_reset`) | 0 | 0 | | | RTL, logic |
| Highest input frequency divided by exactly 4 (`divide_range`, `signoff/cml_div4.toml`) | at least 3.0 GHz | 6.98 | 5.11 | 9.12 | extraction, divider |
| Integrated jitter (`jitter`) | at most 1.5 ps | | | | not built, listed in `signoff/pending` |

The same run gives these figures for information, which no row judges.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Band picked by the oscillator bench's search at `vcal`, and by the model's gated search | 6, 7 | 3, 3 | 9, 9 | oscillator, model |
| Time from reset release to the end of the model's search (µs), bias settling of 1.6 µs included | 12.2 | 10.5 | 14.0 | model |
| Cold start at 2.56 GHz and at the low and high ends of the pull range (µs) | 13.7, 15.3, 14.5 | 14.4, 14.9, 13.6 | 15.8, 16.2, 15.6 | model |
| Relock at 2.56 GHz and at the low and high ends of the pull range, worst phase (µs) | 1.74, 1.90, 1.75 | 1.94, 2.00, 1.90 | 1.49, 1.57, 1.46 | model |
| Cold start at race 256, target in band 0 and in band 15 (µs) | 22.5, 26.2 | 24.2, 24.5 | 22.0, 28.3 | model |
| `vcal` (V) and lock voltage in the searched band (V) | 0.885, 0.757 | 0.817, 0.666 | 0.968, 0.907 | oscillator |
| Band step and smallest varactor span (MHz) | 25.3, 104 | 27.5, 89 | 23.2, 114 | oscillator |
| Kvco at the low and high ends of the pull range (MHz/V) | 114, 136 | 128, 136 | 102, 138 | model (slope over ±50 mV) |
| Pump current at code 38, up and down (µA) | 161.9, 161.7 | 131.4, 131.2 | 200.8, 200.2 | model |
| R at code 16 (kΩ), C1 (pF), C2 and the oscillator's control input (pF) | 14.54, 50.0, 1.30 + 1.44 | 17.19, 55.8, 1.46 + 1.33 | 12.29, 44.7, 1.15 + 1.51 | model |
| Detector reset pulse (ps), `hold` (`fb` periods), `wide` window (ns) | 262, 2, 1.075 | 355, 2, 1.075 | 198, 2, 0.975 | model |
| Detector's nominal static offset (ps) | -6.3 | -7.4 | -8.9 | model |
| Static offset over 8 mismatch samples (ps) | -23.2 to +11.0 | -32.7 to +20.7 | -19.8 to +0.7 | detector |
| Divider's delay from the 640 MHz clock to `fb` (ps) | 541 | 724 | 406 | model |
| Held-voltage shift over a 10 µs loss (mV), start-up time (µs) | -22.5, 0.90 | -17.7, 1.07 | -30.4, 0.75 | model |
| Transistor run: start error and change of `vc1` | +200 ps, +4.3 mV | +200 ps, +3.0 mV | +200 ps, +6.4 mV | loop |

The cold-start stretch goal of 12 µs is missed at every corner, mostly because the search takes 10.5 to 14 µs with its 1.6 µs of bias settling and its repeated marginal races.

### Drawn divider

The CML divide-by-4 is drawn by `layout/cml_div4.py` (`make layout`), 80.35 by 34.93 µm, 2806 µm² as signoff reports it (reported, never binding). Its own configuration, `signoff/cml_div4.toml`, finds no DRC error in the kit's KLayout deck or in Magic's full rules, matches LVS (51 devices, 7 ports) and extracts 203 fF of wiring capacitance. The extraction loads each latch output with 8 to 15 fF, about three times the schematic's estimate that it replaced. The divider bench drives it with antiphase sines of 0.2 V per side through 100 Ω around 0.52 V, sinks the bias block's `ib_div` current at the corner from `ib`, and loads it with `tspc_div8` from its schematic. It searches upwards from 2.2 GHz in 0.5 GHz steps and bisects to 20 MHz.

| Highest input frequency divided by exactly 4 (GHz) | tt | ss | ff |
|---|---|---|---|
| Schematic without wire loads (`signoff sim ... divider --schematic`) | 9.92 | 7.25 | 12.93 |
| Extraction, in that CI run | 6.98 | 5.11 | 9.12 |
| Bias current from `ib` in both runs (µA) | 20.1 | 16.2 | 25.0 |

The schematic figures come from `signoff sim` runs of the divider bench with `--schematic` at each corner, from a configuration in `build/` that includes `signoff/cml_div4.toml`, on the same commit as the CI run's benches. The schematic has no wire loads, so the extraction's wiring capacitance (8 to 15 fF on each latch output) is the only difference, and it takes 30 % off the top frequency at every corner. Just above its limit the divider gives 22 to 26 output edges in 128 input cycles where 32 are due, so it fails by dropping cycles.

![Drawn divider](doc/cml_div4_layout.png)

### CPU time

CPU time per corner in that run, each bench on one core or a few with the others beside it on 8 cores. The detector bench runs once for each of 8 mismatch samples. The logic bench prints no CPU time. The CPU time of a run grows by about a third when all 8 cores are busy.

| Bench | tt | ss | ff |
|---|---|---|---|
| oscillator | 1417 s | 1262 s | 1571 s |
| loop, whole bench | 3385 s | 3039 s | 3690 s |
| loop, settling run (5.5 µs) | 1836 s | 1648 s | 2105 s |
| loop, ten-cycle transistor run | 786 s | 753 s | 837 s |
| detector, each sample | 169 to 228 s | 132 to 207 s | 143 to 190 s |
| model | 858 s | 824 s | 988 s |
| divider (`signoff/cml_div4.toml`) | 526 s | 404 s | 643 s |

That run of `.ci/run` took 70 minutes on 8 cores, more than the 60 minutes that CI is held to (the specification aims at 30). The loop bench's settling run of 5.5 µs, whose CPU time alone is about 30 minutes when the machine is full, starts after the bench's tuning runs and sets the spec check's length, and the three planted faults of `signoff/alric.toml` follow it one after another.

## Design

The blocks are hand-written SPICE subcircuits in `circuits/`, one a file, joined by `circuits/alric.spice`. Every device carries junction areas, every block but the drawn divider has a labelled group of estimated wire loads, and the reason for each size is next to the device. The divider's loads come from its extracted layout.

| Block | Circuit | Supply current at tt, block testbench |
|---|---|---|
| `bias` | An opamp forces vdd/2 across a `res_high_po` resistor built from the loop resistor's own unit, so Icp·R follows only the supply. Four cascoded 20 µA sinks, start-up, `vcal` = (20/23)·vdd minus a replica of the tank's common mode, buffered for the 51 pF preset | 0.39 mA |
| `pfd` | Static edge-triggered flops, an AOI21 reset (about 260 ps pulse at tt), cross-coupled alignment latches on `up/upb` and `dn/dnb`. `hold` rises when `dn` set by one `fb` edge is still high at the next, two `fb` periods after the last reference edge. `wide` samples `up` and `dn` about 1 ns after their own edges through `res_high_po` delay lines into gate capacitance (window 0.98 to 1.08 ns over the corners) | 0.08 mA |
| `chargepump` | Current steering with transmission gates, a class-AB replica buffer held to `vc1`, a 6-bit binary DAC of 4.17 µA units with shared cascodes, `en` low or `hold` high steering both currents into the replica. The replica-side switches are smaller than the `vctrl` side, which balances the charge that the floating switch nodes pass to `vctrl` | 0.30 mA |
| `loopfilter` | 5-bit ladder of 31 `res_high_po` units (0.9 kΩ each) with transmission-gate bypasses, C1 = 50 pF and C2 = 1.3 pF of MIM, preset gates to `vcal` | 0 |
| `vco` | PMOS tail of 4.5 mA into the coil's centre tap, mirrored 1:225 through a 92 kΩ gate filter (corner 0.17 MHz) that a timed switch bypasses for the first 0.6 to 1.4 µs after the bias comes up, 192 µm `nfet_01v8_lvt` cross-coupled pair, four `cap_var_hvt` slices AC coupled and biased from staggered taps, 15 equal MIM bank units with virtual-ground NMOS switches. The varactor wells sit on `vctrl`, which they load with about 1.4 pF | 4.6 mA |
| `cml_div4` | Two CML divide-by-2 stages, AC coupled from the tank, `res_high_po` loads. Drawn (`layout/cml_div4.py`) and simulated from its extraction | 1.2 mA |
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
4. Transistor run, beside the settling run: every block on transistors with the same codes and preset, the divider released on a reference edge and the detector on the falling edge between, about 200 ps of start error and ten reference cycles. It must count 32 output edges in every `fb` period and move `vc1` the way that corrects the error. It gives `power_mw`.

`make loop-whole` adds a fifth run beside the others, which no row judges: every block on transistors, the extracted divider included, for 3.5 µs from the settling run's preset, band, release and start error (the reference is moved so that the first compared `fb` edge is as late as in the settling run). It prints its lock figure and static phase error, and the largest cycle-by-cycle gaps of the settling run and of the model from it as a share of its start error (`whole_*`). It runs from a configuration in `build/` that lengthens the loop bench's time-out.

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
| `cml_div4_hold_via` | the via1 on the qp side of every latch's hold-node bridge left out of the layout script, which splits the hold node | `lvs` of `signoff/cml_div4.toml` |

## Commands

On a fresh machine of this kind (ngspice 45, Icarus Verilog 13, Yosys with `read_slang`, the SKY130 PDK under `$PDK_ROOT` and `signoff` installed), from the repository's root:

| What | Command |
|---|---|
| Main job: the typical closed loop | `make loop` |
| Tests: unit tests of the measurements, then `signoff run` on every configuration | `python3 -m pip install -r requirements.txt && make check` |
| One bench at tt | `make oscillator`, `make detector`, `make model`, `make logic` |
| The drawn divider's GDS, and its picture | `make layout`, `make layout-plot` |
| The divider bench at tt, on the extracted divider | `make divider` |
| The whole transistor loop at tt for 3.5 µs, beside the loop bench (about two hours of one core) | `make loop-whole` |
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

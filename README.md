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

The figures come from `signoff run` on `signoff/alric.toml` and `signoff/cml_div4.toml` in the CI run of 94846db, unless the Run column names other runs, at the corners of the specification: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low). That run ended with `signoff/cml_div4.toml` at SIGNOFF PASS and `signoff/alric.toml` at SIGNOFF OPEN, not signed off: 34 of its 35 row items and its 3 planted faults passed, and the one failed item, `static_error_every_part` at tt and ss, is listed in `signoff/pending`. The oscillator's tail mirror and gate filter were changed after it (commit c44db34), so the jitter and oscillator noise rows come from model bench runs of 3b9c4de outside CI, and every other figure is from the CI run on the circuits before the change.

In the Source column, "extraction and schematic" is ngspice on the drawn divider's extracted netlist with every other block from its schematic, "schematic" is ngspice on the schematics alone and "extraction" the divider alone from its extraction. "Model" is the real-number model and `model/loop.py` with parameters that the model bench simulated at the same corner, and the jitter and oscillator noise are estimates from its noise budget. The logic rows run the RTL with the model in Icarus or the routed logic, and `divide_range` is the row of the divider's own configuration.

| Row | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| `tuning_low` | at most 2.50 GHz | 2.327 | 2.233 | 2.397 | extraction and schematic | CI run of 94846db |
| `tuning_high` | at least 2.62 GHz | 2.815 | 2.743 | 2.859 | extraction and schematic | CI run of 94846db |
| `band_overlap` | at least 0.5 of the span | 0.80 | 0.75 | 0.83 | extraction and schematic | CI run of 94846db |
| `output_swing` | at least 0.9 of vdd | 1.046 | 1.032 | 1.044 | extraction and schematic | CI run of 94846db |
| `output_duty` | 45 to 55 % | 49.7 | 49.9 | 49.7 | extraction and schematic | CI run of 94846db |
| `lock_typical` | at most 10 ps, tt | 0.70 |  |  | extraction and schematic, settling run | CI run of 94846db |
| `lock` | at most 10 ps | 0.70 | 3.27 | 4.88 | extraction and schematic, settling run | CI run of 94846db |
| `lock_start` | at least 500 ps | 1206 | 1355 | 1092 | extraction and schematic, settling run | CI run of 94846db |
| `power` | at most 36 mW, tt | 16.1 |  |  | extraction and schematic, transistor run | CI run of 94846db |
| `model_agreement` | at most 20 % | 14.1 | 15.2 | 13.6 | model and schematic | CI run of 94846db |
| `static_phase_error` | at most 50 ps, 8 samples | 11.7 | 11.5 | 6.7 | extraction and schematic | CI run of 94846db |
| `reference_spur` | at most -40 dBc, 8 samples | -72.6 | -69.3 | -78.9 | extraction and schematic | CI run of 94846db |
| `jitter` | at most 1.5 ps | 0.35 | 0.45 | 0.31 | model, estimate | model bench runs of 3b9c4de outside CI |
| `jitter_stretch` | at most 1.2 ps, stretch | 0.35 | 0.45 | 0.31 | model, estimate | model bench runs of 3b9c4de outside CI |
| `cold_start` | at most 20 µs | 14.08 | 13.50 | 11.39 | model | CI run of 94846db |
| `cold_start_stretch` | at most 12 µs, stretch | 14.08, missed (`signoff/pending`) | 13.50, missed (`signoff/pending`) | 11.39 | model | CI run of 94846db |
| `relock` | at most 4 µs | 1.43 | 1.93 | 1.21 | model | CI run of 94846db |
| `bandwidth`, low and high end | 1.4 to 2.6 MHz | 2.06, 2.31 | 2.14, 2.24 | 1.91, 2.32 | model, linear loop | CI run of 94846db |
| `peaking`, low and high end | at most 2 dB | 1.26, 1.20 | 1.05, 1.04 | 1.68, 1.53 | model, linear loop | CI run of 94846db |
| `logic_bench` | 0 | 0 |  |  | RTL with the model | CI run of 94846db |
| `calibration_fail` | 1 | 1 |  |  | RTL with the model | CI run of 94846db |
| `logic_reset` | 0 | 0 |  |  | RTL | CI run of 94846db |
| `setup_slack` | at least 0 ns | 0.500 |  |  | routed logic | CI run of 94846db |
| `hold_slack` | at least 0 ns | 0.088 |  |  | routed logic | CI run of 94846db |
| `route_violations` | 0 | 0 |  |  | routed logic | CI run of 94846db |
| `antenna_violations` | 0 | 0 |  |  | routed logic | CI run of 94846db |
| `divide_range` | at least 3.0 GHz | 6.98 | 5.11 | 9.12 | extraction | CI run of 94846db |

The project adds its own rows beside the specification's.

| Row | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| `drift_after_calibration` | at least 0 MHz | 38.4 | 22.2 | 62.6 | extraction and schematic | CI run of 94846db |
| `pump_balance` | at most 2 % | 0.69 | 0.61 | 0.63 | schematic | CI run of 94846db |
| `detector_gain` | at least 0.8, 8 samples | 0.91 | 0.90 | 0.89 | schematic | CI run of 94846db |
| `static_error_every_part` | at most 10 ps, 8 samples | 11.7, missed (`signoff/pending`) | 11.5, missed (`signoff/pending`) | 6.7 | extraction and schematic | CI run of 94846db |
| `static_error_hot_low` | at most 10 ps, ff at 125 °C and 1.71 V |  |  | 8.8 | extraction and schematic | CI run of 94846db |
| `cold_start_every_part` | at most 20 µs | 14.31 | 13.84 | 11.66 | model | CI run of 94846db |
| `cold_start_slow_cold` | at most 20 µs, ss at -40 °C and 1.71 V |  | 13.48 |  | model | CI run of 94846db |
| `cold_start_hot_low` | at most 20 µs, ff at 125 °C and 1.71 V |  |  | 11.76 | model | CI run of 94846db |
| `relock_fast` | at most 2 µs | 1.43 | 1.93 | 1.21 | model | CI run of 94846db |
| `relock_every_part` | at most 4 µs | 2.02 | 2.29 | 1.71 | model | CI run of 94846db |
| `relock_hot_low` | at most 4 µs, ff at 125 °C and 1.71 V |  |  | 1.05 | model | CI run of 94846db |
| `jitter_goal` | at most 0.5 ps | 0.35 | 0.45 | 0.31 | model, estimate | model bench runs of 3b9c4de outside CI |
| `oscillator_noise` | at most -114 dBc/Hz | -118.8 | -119.9 | -116.9 | model, estimate | model bench runs of 3b9c4de outside CI |

Two rows are missed, and both stand in `signoff/pending` with their attempts. Mismatch sample 3 lies at -11.7 ps at tt and -11.5 ps at ss, outside the 10 ps of `static_error_every_part`, and the cold start meets its 12 µs stretch goal at ff only. The same file lists the project's other open items, among them the real-number model's gap of up to 21.5 % to the whole transistor loop, which no row judges. `doc/datasheet.md` gives every row with its bench and the figures that no row judges, and `doc/verification.md` gives the benches, the runs behind each figure and their discussion.

## Commands

On a fresh machine of this kind (ngspice 45, Icarus Verilog 13, Yosys with `read_slang`, the SKY130 PDK under `$PDK_ROOT` and `signoff` installed), from the repository's root:

| What | Command |
|---|---|
| Tests: unit tests of the measurements, then `signoff run` on every configuration | `python3 -m pip install -r requirements.txt && make check` |
| Main job: the typical closed loop | `make loop` |

`.ci/run` does the same from a clean clone, installing what it needs first. Every other target is in the [command table](doc/verification.md#commands) of the verification document.

The project needs `signoff`, the sign-off command of this machine, which judges every row from the project's benches, and only a run whose last line is SIGNOFF PASS is signed off. A failed check that `signoff/pending` lists gives SIGNOFF OPEN. The project's own open items in that file, the rows without a colon, are printed by CI and do not enter the verdict.

## Documents

- `doc/datasheet.md`: what ALRIC is, its pins, registers, modes and circuits, every figure with its source, and the changes from the published design.
- `doc/verification.md`: the benches, the planted faults, the CI run and the runs outside it with their figures and discussion, CPU time, plots and every command.
- `doc/logic.md`: the control logic, its registers and its bench cases.
- `model/README.md`: the real-number model, its parameters and testbenches.
- `doc/design_review.rst`: the reviews of the plan, with the test or run that covers each finding.
- `doc/failures.md`: the design failures met on the way, with cause and fix.
- `doc/bringup.md`: the behavioural loop with one block at a time on transistors.

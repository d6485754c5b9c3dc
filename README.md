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

The figures come from `signoff run` on `signoff/alric.toml`, `signoff/vco.toml` and `signoff/cml_div4.toml` in the CI run of 171b41d on 8 cores (`.ci/run` on a clean clone, 55.1 minutes), at the corners of the specification: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low). The band search is a confirmed phase race at the detector (`doc/logic.md`), and the oscillator core and the divider are drawn. The configurations of both drawn blocks ended at SIGNOFF PASS. In `signoff/alric.toml` every row item passed except `static_error_every_part`, which `signoff/pending` lists (one mismatch sample beyond 10 ps at tt), but its verdict was SIGNOFF FAIL, because the planted fault `pump_reference_width` was not caught: under the fault the model bench stopped at ss and ff on a cold start under runts, which no row judges, that never settled, so the bench gave no bandwidth there. The bench now notes such a run and goes on (commit f27392d), and no whole `.ci/run` has been made since. The search takes 3.26 to 3.28 µs from reset and the cold start 5.16 to 7.12 µs, so the 12 µs stretch goal of `cold_start` is met at every corner.

In the Source column, "extraction and schematic" is ngspice on the drawn blocks' extracted netlists (the divider from Magic's extraction, the oscillator core as its schematic with the wiring capacitors of its extraction) with every other block from its schematic, "schematic" is ngspice on the schematics alone and "extraction" a drawn block alone. "Model" is the real-number model and `model/loop.py` with parameters that the model bench simulated at the same corner on those netlists, and the jitter and oscillator noise are estimates from its noise budget. The logic rows run the RTL with the model in Icarus or the routed logic, and `divide_range` and `tank_top` are the rows of the drawn blocks' own configurations. Sample rows give the worst of 8 mismatch samples.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| `tuning_low` | at most 2.50 GHz | 2.313 | 2.227 | 2.376 | extraction and schematic |
| `tuning_high` | at least 2.62 GHz | 2.776 | 2.711 | 2.807 | extraction and schematic |
| `band_overlap` | at least 0.5 of the span | 0.80 | 0.76 | 0.83 | extraction and schematic |
| `output_swing` | at least 0.9 of vdd | 1.045 | 1.032 | 1.044 | extraction and schematic |
| `output_duty` | 45 to 55 % | 49.7 | 50.1 | 49.7 | extraction and schematic |
| `lock_typical` | at most 10 ps, tt | 2.07 |  |  | extraction and schematic, settling run |
| `lock` | at most 10 ps | 2.07 | 2.14 | 4.83 | extraction and schematic, settling run |
| `lock_start` | at least 500 ps | 1195 | 1344 | 1080 | extraction and schematic, settling run |
| `power` | at most 36 mW, tt | 16.2 |  |  | extraction and schematic, transistor run |
| `model_agreement` | at most 20 % | 13.8 | 14.9 | 12.4 | model and schematic |
| `static_phase_error` | at most 50 ps, 8 samples | 12.0 | 7.8 | 6.5 | extraction and schematic |
| `reference_spur` | at most -40 dBc, 8 samples | -73.9 | -70.0 | -79.6 | extraction and schematic |
| `jitter` | at most 1.5 ps | 0.36 | 0.45 | 0.32 | model, estimate |
| `jitter_stretch` | at most 1.2 ps, stretch | 0.36 | 0.45 | 0.32 | model, estimate |
| `cold_start` | at most 20 µs | 6.20 | 7.12 | 5.16 | model |
| `cold_start_stretch` | at most 12 µs, stretch | 6.20 | 7.12 | 5.16 | model |
| `relock` | at most 4 µs | 1.43 | 1.70 | 1.54 | model |
| `bandwidth`, low and high end | 1.4 to 2.6 MHz | 2.09, 2.32 | 2.22, 2.31 | 2.01, 2.37 | model, linear loop |
| `peaking`, low and high end | at most 2 dB | 1.31, 1.27 | 1.05, 1.05 | 1.64, 1.52 | model, linear loop |
| `logic_bench` | 0 | 0 |  |  | RTL with the model |
| `calibration_fail` | 1 | 1 |  |  | RTL with the model |
| `logic_reset` | 0 | 0 |  |  | RTL |
| `setup_slack` | at least 0 ns | 0.393 |  |  | routed logic |
| `hold_slack` | at least 0 ns | 0.100 |  |  | routed logic |
| `route_violations` | 0 | 0 |  |  | routed logic |
| `antenna_violations` | 0 | 0 |  |  | routed logic |
| `divide_range` | at least 3.0 GHz | 6.98 | 5.11 | 9.12 | extraction |
| `tank_top` | at least 2.62 GHz | 2.778 | 2.714 | 2.810 | extraction of the oscillator core, schematic loads |

The project adds its own rows beside the specification's.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| `drift_after_calibration` | at least 0 MHz | 42.4 | 47.1 | 62.1 | extraction and schematic |
| `tail_restart` | at most 2 % | 0.09 | 0.55 | 0.12 | extraction and schematic |
| `pump_balance` | at most 2 % | 0.69 | 0.61 | 0.63 | schematic |
| `detector_gain` | at least 0.8, 8 samples | 0.91 | 0.89 | 0.97 | schematic |
| `static_error_every_part` | at most 10 ps, 8 samples | 12.0, missed | 7.8 | 6.5 | extraction and schematic |
| `static_error_hot_low` | at most 10 ps, ff at 125 °C and 1.71 V |  |  | 8.9 | extraction and schematic |
| `search_fast` | at most 4 µs | 3.26 | 3.28 | 3.26 | model |
| `cold_start_fast` | at most 8 µs | 6.20 | 7.12 | 5.16 | model |
| `cold_start_every_part` | at most 20 µs | 6.44 | 7.81 | 5.54 | model |
| `cold_start_slow_cold` | at most 20 µs, ss at -40 °C and 1.71 V |  | 7.61 |  | model |
| `cold_start_hot_low` | at most 20 µs, ff at 125 °C and 1.71 V |  |  | 5.66 | model |
| `relock_fast` | at most 2 µs | 1.43 | 1.70 | 1.54 | model |
| `relock_every_part` | at most 4 µs | 2.02 | 2.20 | 1.71 | model |
| `relock_hot_low` | at most 4 µs, ff at 125 °C and 1.71 V |  |  | 1.04 | model |
| `jitter_goal` | at most 0.5 ps | 0.36 | 0.45 | 0.32 | model, estimate |
| `oscillator_noise` | at most -114 dBc/Hz | -118.8 | -119.7 | -116.1 | model, estimate |

Every other row is met. The static error of mismatch sample 4 is -12.0 ps at tt, outside the project's 10 ps but inside the specification's 50 ps, and every other sample lies within 8.7 ps. The phase race's sampler added devices to the detector ahead of the pump's, so with the same seeds the samples are a new draw of the mismatch, and the systematic part of the error is to be centred with the drawn charge pump. `signoff/pending` lists it with the other open items, among them the real-number model's gap to the whole transistor loop (19.7 % of the start error in the run of a4b9b12, against a 10 % goal) and the drawn charge pump. `doc/datasheet.md` gives every row with its bench and the figures that no row judges, and `doc/verification.md` gives the benches, the runs behind each figure and their discussion.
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

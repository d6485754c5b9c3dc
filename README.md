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

The figures come from `signoff run` on `signoff/alric.toml`, `signoff/vco.toml`, `signoff/chargepump.toml` and `signoff/cml_div4.toml` in the CI run of 09ec386 on 8 cores (`.ci/run` on a clean clone, 84.2 minutes, over the 60 minutes that CI should keep to; see `doc/verification.md`, CPU time), at the corners of the specification: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low). The band search is a confirmed phase race at the detector (`doc/logic.md`), and the oscillator core, the charge pump and the divider are drawn. Every configuration ended at SIGNOFF PASS: in `signoff/alric.toml` all 41 row items passed and all 3 planted faults were caught. The search takes 3.26 to 3.56 µs from reset and the cold start 5.46 to 7.17 µs, so the 12 µs stretch goal of `cold_start` is met at every corner.

In the Source column, "extraction and schematic" is ngspice on the drawn blocks' extracted netlists (the divider from Magic's extraction, the oscillator core and the charge pump as their schematics with the wiring capacitors of their extractions) with every other block from its schematic, "schematic" is ngspice on the schematics alone and "extraction" a drawn block alone. "Model" is the real-number model and `model/loop.py` with parameters that the model bench simulated at the same corner on those netlists, and the jitter and oscillator noise are estimates from its noise budget. The logic rows run the RTL with the model in Icarus or the routed logic, and `divide_range`, `tank_top` and `pump_offset` are the rows of the drawn blocks' own configurations. Sample rows give the worst of 8 mismatch samples.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| `tuning_low` | at most 2.50 GHz | 2.313 | 2.227 | 2.376 | extraction and schematic |
| `tuning_high` | at least 2.62 GHz | 2.776 | 2.711 | 2.807 | extraction and schematic |
| `band_overlap` | at least 0.5 of the span | 0.80 | 0.76 | 0.83 | extraction and schematic |
| `output_swing` | at least 0.9 of vdd | 1.045 | 1.032 | 1.044 | extraction and schematic |
| `output_duty` | 45 to 55 % | 49.7 | 50.1 | 49.7 | extraction and schematic |
| `lock_typical` | at most 10 ps, tt | 0.22 |  |  | extraction and schematic, settling run |
| `lock` | at most 10 ps | 0.22 | 1.28 | 3.75 | extraction and schematic, settling run |
| `lock_start` | at least 500 ps | 1189 | 1335 | 1075 | extraction and schematic, settling run |
| `power` | at most 36 mW, tt | 16.3 |  |  | extraction and schematic, transistor run |
| `model_agreement` | at most 20 % | 14.5 | 15.2 | 13.4 | model and schematic |
| `static_phase_error` | at most 50 ps, 8 samples | 6.1 | 7.5 | 4.7 | extraction and schematic |
| `reference_spur` | at most -40 dBc, 8 samples | -80.4 | -80.1 | -82.0 | extraction and schematic |
| `jitter` | at most 1.5 ps | 0.35 | 0.44 | 0.32 | model, estimate |
| `jitter_stretch` | at most 1.2 ps, stretch | 0.35 | 0.44 | 0.32 | model, estimate |
| `cold_start` | at most 20 µs | 6.03 | 7.17 | 5.46 | model |
| `cold_start_stretch` | at most 12 µs, stretch | 6.03 | 7.17 | 5.46 | model |
| `relock` | at most 4 µs | 1.56 | 1.59 | 1.35 | model |
| `bandwidth`, low and high end | 1.4 to 2.6 MHz | 2.09, 2.32 | 2.22, 2.31 | 1.95, 2.32 | model, linear loop |
| `peaking`, low and high end | at most 2 dB | 1.31, 1.27 | 1.05, 1.05 | 1.66, 1.53 | model, linear loop |
| `logic_bench` | 0 | 0 |  |  | RTL with the model |
| `calibration_fail` | 1 | 1 |  |  | RTL with the model |
| `logic_reset` | 0 | 0 |  |  | RTL |
| `setup_slack` | at least 0 ns | 0.393 |  |  | routed logic |
| `hold_slack` | at least 0 ns | 0.100 |  |  | routed logic |
| `route_violations` | 0 | 0 |  |  | routed logic |
| `antenna_violations` | 0 | 0 |  |  | routed logic |
| `divide_range` | at least 3.0 GHz | 6.98 | 5.11 | 9.12 | extraction |
| `tank_top` | at least 2.62 GHz | 2.778 | 2.714 | 2.810 | extraction of the oscillator core, schematic loads |
| `pump_offset` | at most 10 ps | 1.3 | 0.8 | 2.2 | extraction of the pump, schematic neighbours |

The project adds its own rows beside the specification's.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| `drift_after_calibration` | at least 0 MHz | 42.4 | 47.1 | 62.1 | extraction and schematic |
| `tail_restart` | at most 2 % | 0.09 | 0.55 | 0.12 | extraction and schematic |
| `pump_balance` | at most 2 % | 0.71 | 0.63 | 0.64 | extraction of the pump, schematic bias |
| `detector_gain` | at least 0.8, 8 samples | 0.92 | 0.91 | 0.86 | extraction and schematic |
| `static_error_every_part` | at most 10 ps, 8 samples | 6.1 | 7.5 | 4.7 | extraction and schematic |
| `static_error_slow_cold` | at most 50 ps, 8 samples, ss at -40 °C and 1.71 V, low end of the pull range |  | 22.0 |  | extraction and schematic |
| `static_error_hot_low` | at most 10 ps, ff at 125 °C and 1.71 V |  |  | 4.2 | extraction and schematic |
| `search_fast` | at most 4 µs | 3.26 | 3.26 | 3.56 | model |
| `cold_start_fast` | at most 8 µs | 6.03 | 7.17 | 5.46 | model |
| `cold_start_every_part` | at most 20 µs | 6.42 | 7.77 | 5.73 | model |
| `cold_start_slow_cold` | at most 20 µs, ss at -40 °C and 1.71 V |  | 6.77 |  | model |
| `cold_start_hot_low` | at most 20 µs, ff at 125 °C and 1.71 V |  |  | 5.49 | model |
| `relock_fast` | at most 2 µs | 1.56 | 1.59 | 1.35 | model |
| `relock_every_part` | at most 4 µs | 2.01 | 2.18 | 1.73 | model |
| `relock_hot_low` | at most 4 µs, ff at 125 °C and 1.71 V |  |  | 1.10 | model |
| `jitter_goal` | at most 0.5 ps | 0.35 | 0.44 | 0.32 | model, estimate |
| `oscillator_noise` | at most -114 dBc/Hz | -118.8 | -119.7 | -116.1 | model, estimate |

Every row is met. The 10 ps of `static_error_every_part` is the worst of the 8 samples of the CI draw at tt, ss and ff, each at its lock voltage, and no bound on every part: at ss, -40 °C and 1.71 V, at the low end of the searched band's pull range, 8 mismatch samples settle at 6.7 to 22.0 ps (`static_error_slow_cold`), and the ±10 ps of the every-part cold start and relock rows is an assumed offset, not a measured bound. The detector's matched input buffers and the pump's minimum-length NMOS switches hold that corner within the specification's 50 ps (`doc/datasheet.md`, Drawn charge pump). `signoff/pending` lists the open items: cold start and relock at ss, -40 °C and 1.71 V for a part whose offset at the low end of the pull range passes the 20 ps to which they are judged (sample 4 there, 22.0 ps), which no row judges yet, the real-number model's gap to the whole transistor loop (19.7 % of the start error in the run of a4b9b12, against a 10 % goal), whose pump does not yet take the charge per pulse that the `charge` bench now measures, a crossing case that no row can set, and the detector's locked layout row, as the detector is not drawn yet. `doc/datasheet.md` gives every row with its bench and the figures that no row judges, and `doc/verification.md` gives the benches, the runs behind each figure and their discussion.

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

# Real-number model

`alric_model` stands in for the analog IP when the control logic is simulated in Icarus. It has the ports of the transistor top, with `ref` renamed `ref_clk`, and one SystemVerilog module for each block. The model is event driven and never toggles the 2.56 GHz oscillator. Between two changes of the pump current the loop filter has a closed-form solution, and the oscillator phase is the exact integral of the frequency along it, so the `fb` edges carry no integration error beyond the 1 fs time step, and a 20 µs closed-loop run takes about 1 s of CPU.

## How it works

The loop filter publishes `vctrl` as a segment, `vctrl(t) = a + b·s + c·exp(-s/τ)` with `s` counted from the segment's start, every time the pump current, the preset, `vcal`, `rsel` or `force_vctrl` changes. A change of `icp` reaches it as a change of the pump current, so the fast-acquisition window and its switch-back are integrated exactly, which the logic bench's `code_change` case checks against an RK4 integration of its own. With a constant current `I` into C2 and R in series with C1, τ is R·C1·C2/(C1 + C2) and `b` is I/(C1 + C2). Under preset both capacitors relax to `vcal` with `preset_tau_s`.

The oscillator maps each `vctrl` segment through the line of the tuning table that it is on, which gives a frequency segment of the same form. It starts a new segment whenever `vctrl` reaches the next table point, so the frequency is exact between points. The divide-by-4 integrates that frequency in closed form and finds each edge time by Newton's method. While the divider is in reset it creates no events at all, and after a release it creates only every fourth 640 MHz rising edge, because only those move `fb`.

The transistor oscillator does not follow `vctrl` at once. Each varactor gate is AC coupled to the tank and biased from its tap through about 50 kΩ, so after a step of `vctrl` the gates first move with it by their share of the coupling and then relax back. We model that as a lag state u with du/dt = `lag_share`·dvctrl/dt - u/`lag_tau_s`, and the table maps `vctrl` - u. A step Δ of `vctrl` then moves the frequency at once by (1 - `lag_share`) of its settled change, and the rest follows with `lag_tau_s`. Since `vctrl` is a segment of the closed form above, u is one too, with one more exponential, so the frequency stays exact. The table line is still chosen by `vctrl`, not by `vctrl` - u, which moves the frequency by under 0.2 MHz where a segment crosses a table point in a fast step. The oscillator also drifts after it starts and after a band change, as its varactor gates, its tail gate and `vctrl` settle under the swing. The drift is `start_drift_hz` when `ready` rises (or at the time in the knob `started_at`), grows by `band_drift_hz` per code at each band change, and decays with `drift_tau_s`. It adds a second exponential to the frequency, which the divide-by-4 integrates in closed form with the rest.

We find crossings (table points, compliance limits) by Newton's method inside a bracket that reaches 100 ns ahead at most (50 ns for the pump limits). If there is none, the block looks again at the end of that window. A search over the whole future costs more than it saves in vvp.

## Blocks

| File | Block | What it models |
|---|---|---|
| `alric.sv` | package | Parameters, the file reader and the crossing solver. It must come first in the file list, because Icarus needs a package before its users |
| `alric_bias.sv` | `bias` | `ready` rises `start_s` after `en`, `vcal` is `preset_v`. `tail_fast` (the tail filter's bypass) only enters an assertion, since the model's start does not depend on it |
| `alric_pfd.sv` | `pfd` | Tri-state detector with a `reset_pulse_s` reset pulse. Edges that arrive during the reset pulse are lost. `hold` rises at the `fb` edge that ends `hold_fb_cycles` periods of `fb` with no `ref` edge and falls at the next `ref` edge. `wide` is the OR of two flops that sample `up` and `dn` `wide_window_s + reset_pulse_s` after their own edges, so it is set for a cycle whose error exceeds `wide_window_s`. `pfd_rst` clears everything. The phase race's sampler sets `late` at each `fb` edge while `arm` is high: 1 when the reference edge came at least `sampler_offset_s` before it (with a negative offset, also when it comes up to that much after it). `pfd_rst` sets `late` to 1 and it holds while `arm` is low |
| `alric_chargepump.sv` | `chargepump` | Net current `icp/38 · (pump_up_a·up - pump_dn_a·dn) + pump_leak_a`. `pump_en` low, `hold` high or the bias not ready leave only the leakage |
| `alric_loopfilter.sv` | `loopfilter` | R = `rsel·r_unit_ohm + r_switch_ohm`, C1, C2, preset, the pump's compliance and the held shift (scaled by the pump code) |
| `alric_vco.sv` | `vco` | Frequency from the tuning table by band and `vctrl`, less the varactor lag, plus the drift after a start or a band change, stopped until the bias is ready |
| `alric_cml_div4.sv` | `cml_div4` | The unreset 640 MHz phase, with rising edges at oscillator phases 4k |
| `alric_model.sv` | top | The retime flop beside the divider: `div_rst_n` reaches the dividers on the next rising `ref_clk` edge, from which `div_release_s` counts |
| `alric_tspc_div8.sv` | `tspc_div8` | After `div_rst_n` rises, `fb` rises `div_prop_s` after the 8th 640 MHz rising edge counted from `div_release_s` after the release, then toggles every 4 edges (divide by 32) |

The pump's compliance is applied in the filter, because only the filter knows when `vctrl` gets there. When a driving pump takes `vctrl` to `pump_high_v` (or `pump_low_v`), `vctrl` stays there and C1 charges through R, until the pump current changes.

The pump is a current that is on exactly while `up` or `dn` is high, so a pulse carries Icp times its width. The transistor pump does not: the `charge` bench of `signoff/chargepump.toml` drives single pulses into a held lock voltage, and at tt on the drawn pump, in the CI run of 09ec386, an UP pulse at code 38 carries 1.13, 1.09, 1.05 and 1.03 times Icp times its width at 0.25, 0.5, 1 and 2 ns, and a DN pulse 1.01, 1.01, 1.01 and 1.00 times. A lone UP pulse thus leaves about 5 to 9 fC more than its width. In the locked loop both pulses run together and the extra charges largely cancel, as the detector bench's static error shows, so the lone-pulse ratios cannot simply scale every pulse. The model does not take them yet, and `signoff/pending` lists that under `model-whole-gap`.

The detector's offset works as a skew of its inputs. The settled loop sits at `static_error_s` when that knob is nonzero, else at `detector_offset_s` when the file gives a nonzero value, else at the offset that the pump mismatch gives over the reset pulse.

The held shift is set, not simulated. The pump's own pulses before `hold` rises still run, but when `hold` falls after a loss of 1 µs or more in a running loop, the charge on C1 is changed so that `vctrl` settles `held_shift_v` away from its value at the last `ref` edge before the loss. The shift is the pump's charge, so it is scaled by the pump code at that edge over 38, which gives 63/38 of it for a loss inside the fast-acquisition window. Leakage is counted against a 10 µs loss, so a 10 µs loss at code 38 gives exactly `held_shift_v`. Shorter holds, such as a cycle slip with `hold_fb_cycles` at 2, keep their own charge.

## Parameters

At time 0 every block reads `+model_params=PATH` if it is given. Lines are `name value` in SI units, `#` starts a comment, and an unknown name, a missing file or a line that is not exactly a name and a number is a `$fatal`. Names left out keep the built-in value.

| Name | Built in | Where the value comes from |
|---|---|---|
| `vdd` | 1.8 | tt supply |
| `pump_up_a`, `pump_dn_a` | 161.9, 161.7 µA | model bench at tt, pump code 38 |
| `pump_low_v`, `pump_high_v` | 0.4, 1.4 V | control range of the oscillator bench |
| `pump_leak_a` | 1 nA | budget (0.2 mV in 10 µs) |
| `r_unit_ohm`, `r_switch_ohm` | 909, 0 Ω | model bench at tt, 14.54 kΩ at code 16 |
| `c1_f`, `c2_f` | 50 pF, 2.73 pF | model bench at tt, C2 with the oscillator's control input (1.30 + 1.43 pF) |
| `reset_pulse_s` | 262 ps | model bench at tt |
| `detector_offset_s` | -5.9 ps | detector bench at tt, no mismatch |
| `hold_fb_cycles` | 2 | detector testbench |
| `wide_window_s` | 1.075 ns | model bench at tt |
| `div_prop_s` | 0.533 ns | model bench at tt |
| `div_release_s` | 0.489 ns | model bench at tt (0.478 ns before the retime flop), the delay from the reference edge that releases the divider through the retime flop to the point from which it counts 640 MHz edges, the middle of what releases at eight phases allow |
| `sampler_offset_s` | -11.7 ps | detector bench at tt, the `fb`-minus-`ref` time at which the phase race's sampler turns from early to late |
| `held_shift_v` | -22 mV | model bench at tt |
| `preset_v` | 0.886 V | tt `vcal` |
| `preset_tau_s` | 67.5 ns | model bench at tt |
| `start_s` | 0.43 µs | model bench at tt |
| `lag_share`, `lag_tau_s` | 0.042, 41 ns | model bench at tt (commit 8071b70), a 20 mV step of `vctrl` through 100 Ω on the settled oscillator. The present bench reads every run against a settled oscillator left alone, and gave 0.077 and 107 ns at tt in the CI run of 94846db |
| `start_drift_hz`, `drift_tau_s` | +4.05 MHz, 131 ns | model bench at tt (commit 8071b70), the transistor loop's own start (`lp` at 0.9 V and `ln` at 0.3 V) with `vctrl` on the filter. With `vctrl` held and against a settled oscillator, the CI run of 94846db gave +8.05 MHz and 106 ns |
| `band_drift_hz` | +0.34 MHz per code | model bench at tt (commit 8071b70), the lowest band bit flipped on the settled oscillator (+0.20 MHz in the CI run of 94846db) |

The oscillator reads `+model_tuning=PATH`, lines `band vctrl_v frequency_hz`. Every band 0 to 15 needs at least 3 points, rising in `vctrl` in file order. The frequency is linear between points and flat beyond the ends. Without a file the table is built from the tt figures with 1/f² linear in capacitance: a 21-point varactor curve in band 6 from 0.4 to 1.4 V, plus one bank unit a band. It covers 2.330 to 2.827 GHz, with a 25 MHz step at 2.56 GHz, spans of 97 MHz (band 15) to 150 MHz (band 0), band 6 at 2.56 GHz at 0.749 V and Kvco of 113 to 146 MHz/V over band 6's pull range. The top of the bank is 12 MHz above the tt oscillator bench, because a pure capacitance construction scales both the step and the span with f³.

## Observables and knobs

Every name below is inside `alric_model`.

| Name | Type | Meaning |
|---|---|---|
| `vctrl`, `vc1` | real (V) | Updated at every filter event and every `ref` edge |
| `frequency` | real (Hz) | Oscillator, updated at every segment and every `ref` edge |
| `phase_error` | real (s) | t(fb) - t(ref) of the last pair that the detector compared, at its inputs, positive when `fb` is late |
| `compared` | int | Count of compared pairs, so a bench can wait on each one |
| `up`, `dn`, `hold` | logic | Detector outputs |
| `force_offset_hz` | real knob | Nonzero: the oscillator runs at 2.56 GHz plus this, whatever `vctrl` is |
| `force_vctrl` | real knob | Nonzero: `vctrl` and `vc1` are both held at this voltage, and released from it |
| `static_error_s` | real knob | Nonzero: the settled loop sits this far from zero |
| `fb_stuck` | logic knob | 1 holds `fb` low |
| `vco.started_at` | real knob | At or above 0: the time (s) from which the start drift counts, in place of the rise of `ready`. `step_tb` sets it to the settling run's time 0 |
| `pull_check` | logic knob | 0 switches off the pull check at the loop's release, for runs with runt pulses on the reference or a band released out of reach on purpose. It starts at 1 |
| `retime` | logic knob | 0 passes `div_rst_n` to the dividers at once, without the retime flop, for a bench that releases the divider at a chosen instant (`step_tb`). It starts at 1 |
| `div4_phase` | real knob | At or above 0: the 640 MHz phase at every release of `div_rst_n`, with a rising edge at 0. It starts at -1, which keeps the oscillator's own phase, because 0 is a valid phase |

`assertion_errors()` returns the number of assertion failures so far.

## Assertions

| Rule | Block | Check |
|---|---|---|
| Control voltage inside the rails | `loopfilter` | `vctrl` and `vc1` within 0 to `vdd` at every segment and every `ref` edge |
| Pump never on both ways past the reset pulse | `chargepump` | `up` and `dn` together for at most `reset_pulse_s` + 1 ps |
| Band changes only under preset | `vco` | A band change with `pump_en` high is an error, one with `preset` low a warning |
| Divider period in range | `tspc_div8` | `fb` periods after the first inside 32 periods of the table's highest frequency +2 % to its lowest -2 % |
| Pull at loop release inside the varactor window | `vco` | When `pump_en` rises, 32 times the measured reference frequency lies between the band's frequencies at `pump_low_v` and `pump_high_v`, unless `pull_check` is 0 |
| Tail bypassed at every start | `bias` | `tail_fast` high whenever `en` rises after time 0 |
| Tail bypassed at every band change | `vco` | `tail_fast` high whenever the band changes |

## Testbenches

Every top compiles with all of `model/*.sv` in sorted order, and the loop benches need `rtl/*.sv` too. `$fatal` ends a run with exit code 1, and each top prints its figures as `name = number`.

| Top | What it runs | Plusargs (default) | Prints |
|---|---|---|---|
| `step_tb` | The model alone with band 6 and `pump_en` high, started as the transistor settling run. `vctrl` and `vc1` sit at the preset voltage, the divider is released so that its first `fb` edge is `start_error_s` late on the first compared `ref` edge, and the detector is released on the falling `ref` edge between. With `window_cycles` above 0, `icp` and `rsel` hold the window's codes from the start and take `icp` and `rsel` together on the falling `ref` edge `window_cycles` periods after the detector's release, as in the loop bench's settling run (81 periods, 63 and 13, then 38 and 16) | `+vpreset` (required), `+out` (required), `+start_error_s` (1.2e-9), `+cycles` (280), `+band` (6), `+window_cycles` (0), `+window_icp` (38), `+window_rsel` (16), `+icp` (38), `+rsel` (16) | A CSV of `t_s,phase_error_s`, one line a `ref` cycle, with times moved onto the settling run's grid (divider released at 42.5 ns). `switch_back_s`, the switch to `icp` and `rsel` on that grid. Loop constants for a linear check |
| `cold_start_tb` | `alric_ctrl` with the model, reset released at t = 0. With `+runt_every` above 0, a runt pulse of 0.5 ns 3 ns into the low half of every that many reference cycles until `runt_us`, with `pull_check` off until a search starts after the runts | `+ref_hz` (80e6), `+race` (phase), `+override` (-1, none), `+static_error_s` (0, the measured offset), `+hold_us` (10), `+max_us` (60), `+runt_every` (0, none), `+runt_us` (15), `+trace` | `band`, `search_us` (reset release to the first `band_valid`), `release_pull_mhz` (the searched band's frequency at `preset_v` less the target), `cal_fail`, `final_phase_error_ps`, `acquisition_us`, the timeline, `searches` (searches started, the watchdog's included), `cold_start_us` |
| `relock_tb` | Cold start, lock, reference stopped for 10 µs, returned | `+div4_phase` (-1), `+ref_hz` (80e6), `+race` (phase), `+override` (-1, none), `+static_error_s` (0, the measured offset), `+locked_us` (3), `+loss_us` (10), `+hold_us` (10), `+max_us` (60), `+trace` | `held_shift_mv`, `final_phase_error_ps`, `acquisition_us`, `relock_us` |

`+static_error_s` sets the model's knob of the same name, so a nonzero value moves the settled loop to that offset in place of the measured one. The model bench runs both tops at +10 and -10 ps to stand for a part at either edge of the detector's offset budget.

`cold_start_tb` also prints the cold start's timeline, read from the logic's own signals, in µs from reset release. A race at the same trial band as the race before it counts as a rerun: in the phase race every step's confirming race and any third race, in the counted race a repeat of a marginal count. The end race after four fast reads at code 15 counts as one too, but only a target below the lowest band gives it.

| Figure | Event |
|---|---|
| `timeline_bias_us` | The sequencer's `state` first leaves the state that reset put it in (bias settling, under preset) |
| `timeline_raceN_start_us`, `timeline_raceN_end_us` | `band_search`'s `gate` rises and falls, before `pump_en` rises |
| `timeline_raceN_band` | `band_search`'s `band` when that gate opens |
| `races`, `race_reruns` | Gates opened before `pump_en` rises, and those at the band of the race before |
| `timeline_pump_us` | `pump_en` first rises |

Both loop tops make their register writes through `start_writes`, during the bias settling after reset: the race mode from `+race` (`phase`, the reset value, or the counted race of `128` or `256` cycles) and, with `+override` from 0 to 15, a band held by the override register in place of the search. Each write is read back, and a register that does not take it ends the run.

`cold_start_us` is the time from reset release to the first `ref` cycle after which every |t(fb) - t(ref)| stays under 20 ps, and `relock_us` the same from the first returning `ref` edge. The error is measured at the model's ports, with the `fb` edge nearest each `ref` edge, and a cycle without one counts as a full period. A run stops once the error has stayed under 20 ps for `hold_us`, or once it has settled elsewhere (under 2 ps peak-to-peak for `hold_us`). In the second case the top prints `settled = 0`, `final_phase_error_ps`, `acquisition_us` (the time to settle within 20 ps of its own final value) and, as `cold_start_us` or `relock_us`, the run's whole length `max_us`, which is a lower bound that no row can pass. `max_us` must be at least twice the row's limit.

```
iverilog -g2012 -o step_tb.vvp -s step_tb model/*.sv
vvp -n step_tb.vvp +model_params=model_params.txt +model_tuning=model_tuning.txt +vpreset=0.749 +start_error_s=1.2e-9 +cycles=280 +out=step.csv

iverilog -g2012 -o cold_start_tb.vvp -s cold_start_tb model/*.sv rtl/*.sv
vvp -n cold_start_tb.vvp +model_params=model_params.txt +model_tuning=model_tuning.txt +race=phase

iverilog -g2012 -o relock_tb.vvp -s relock_tb model/*.sv rtl/*.sv
vvp -n relock_tb.vvp +model_params=model_params.txt +model_tuning=model_tuning.txt +div4_phase=0.25
```

`linear_check.py` runs `step_tb` and compares its phase step with the continuous-time linear loop (Icp/2π, Z(s) of R, C1 and C2, Kvco/s, 1/N), after removing the settled offset. It fails above 5 % of the step.

```
build/venv/bin/python3 model/linear_check.py --params model_params.txt --start-error 0.2e-9
```

## Runs at the built-in values

These runs use the built-in parameters and table, with the RTL of the phase race. CPU time is for one core of this machine, which other jobs shared, so it varies by about a third.

| Run | Result | CPU |
|---|---|---|
| `cold_start_tb`, phase race | band 6 (18.2 MHz above the target at `preset_v`), search 3.26 µs from reset release (eight races, four of them confirmations), settles at -6.0 ps, `cold_start_us` = 5.84 | 0.8 s |
| `cold_start_tb`, race 128 | band 6, search 9.32 µs (five races), `cold_start_us` = 11.78 | 1.0 s |
| `cold_start_tb`, race 256 | band 6, search 14.01 µs (four races), `cold_start_us` = 16.61 | 0.9 s |
| `cold_start_tb`, phase race, `+runt_every=31 +runt_us=15 +max_us=80` | the watchdog replaces the band that the search under the runts leaves, and its search ends in band 6, `cold_start_us` = 21.41 | 1.5 s |
| `relock_tb`, `div4_phase` 0, 0.25, 0.5, 0.75 | held shift -22.0 mV, `relock_us` = 0.39, 0.75, 1.11 and 1.10 | 0.9 to 1.3 s each |

An earlier `linear_check.py` run at the first built-in values (C2 of 1.3 pF, a 200 ps step, 400 cycles) gave a largest difference of 4.3 % of the step from the linear loop, with an undershoot of 10.8 % in both.

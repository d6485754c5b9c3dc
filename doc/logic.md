# Control logic

`alric_ctrl` starts the PLL, picks the oscillator band, watches lock and the reference, and brings the loop back after a lost reference without a new search. It is synthesisable SystemVerilog in `rtl/`, one module a file, and runs in two clock domains: the reference (`ref_clk`, 80 MHz) and the divided oscillator (`fb`, 73 to 92 MHz while calibrating). The reference pin is called `ref_clk` because `ref` is a SystemVerilog keyword.

| Module | Domain | Job |
|---|---|---|
| `sequencer` | ref | Bias settling, search or override, divider and detector release, fast-acquisition window, run, loss handling, lock watchdog |
| `band_search` | ref and fb | Four-step binary search, decided by confirmed phase races or by gated `fb` counts |
| `lock_detect` | ref | `lock` from the detector's `wide` flag, and the quiet detector that ends the window |
| `ref_monitor` | fb | `ref_lost` and the sticky loss flag |
| `registers` | ref | Register port |
| `synchroniser` | any | Two-flop synchroniser, used for every crossing and for each domain's reset release |

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| `ref_clk` | in | 1 | 80 MHz reference |
| `fb` | in | 1 | Divided oscillator |
| `rst_n` | in | 1 | Asynchronous power-on reset, active low. Each domain releases it through its own synchroniser |
| `wide` | in | 1 | Detector flag, phase error above the window (about 0.8 ns) in the last cycle |
| `late` | in | 1 | Phase race decision from the detector's sampler, 1 when the reference edge came first at the armed `fb` edge |
| `reg_we`, `reg_addr`, `reg_wdata` | in | 1, 3, 8 | Register write, sampled on the rising `ref_clk` edge |
| `reg_rdata` | out | 8 | Register read, combinational from `reg_addr` |
| `bias_en` | out | 1 | Analog `en`, high from the first reference cycle after reset |
| `band` | out | 4 | Oscillator bank code, higher is lower frequency |
| `icp`, `rsel` | out | 6, 5 | Pump current and loop resistor codes, 63 and 13 inside the fast-acquisition window, else the registers' codes |
| `preset` | out | 1 | Holds `vctrl` and `vc1` at `vcal` during calibration |
| `tail_fast` | out | 1 | Closes the oscillator's tail-filter bypass. High through reset and wherever `preset` is high, and falls with it at the loop's release |
| `pump_en` | out | 1 | Pump enable, forced low at once by the loss flag |
| `div_rst_n` | out | 1 | Divider reset, active low, changes on the falling `ref_clk` edge. The retime flop beside the divider passes it on at the next rising edge |
| `pfd_rst` | out | 1 | Detector reset, changes on the falling `ref_clk` edge |
| `arm` | out | 1 | Arms the detector's sampler for one reference period around the M-th comparison of a phase race, changes on the falling `ref_clk` edge |
| `lock` | out | 1 | Loop locked, masked at once by the loss flag |
| `ref_lost` | out | 1 | Reference missing, from the `fb` domain |
| `cal_busy` | out | 1 | Cold start or recalibration in progress |
| `cal_fail` | out | 1 | Search failed, the pump stays off |
| `band_valid` | out | 1 | A search or override has completed and `band` may be used |
| `fb_missing` | out | 1 | The search failed because `fb` never counted |

The status outputs are direct pins because reading them through the register port needs the reference, which is exactly what may be missing.

## Registers

Writes take effect on the rising reference edge with `reg_we` high. Reads need the reference running.

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | `icp` | [5:0] pump current code, LSB 4.17 µA | 38 (158 µA) | read and write |
| 1 | `rsel` | [4:0] loop resistor code, LSB 0.9 kΩ | 16 (14.4 kΩ) | read and write |
| 2 | `band_override` | [4] enable, [3:0] band | 0, 8 | read and write |
| 3 | `control` | [0] recalibrate (reads 0), [2] fast-acquisition window, [4:3] race mode: 0 phase race, 1 counted race of 128 cycles, 2 counted race of 256 (3 acts as 0) | 0, 1, 0 (reads 4) | read and write |
| 4 | `status` | [0] `band_valid`, [1] `cal_busy`, [2] `cal_fail`, [3] `fb_missing`, [4] `lock`, [5] `ref_lost`, [6] watchdog acted | bit 6 is 0 | read only |
| 5 | `band` | [3:0] band in use | | read only |

Bit 6 of `status` is set the first time the lock watchdog starts a search or gives up, and it stays set until reset or a write of 1 to `recalibrate`. The other status bits follow the pins. Addresses 6 and 7 read 0. The override and the race mode are taken when a calibration starts, so a change while the loop runs needs a write of 1 to `recalibrate`. Recalibration restarts from bias settling with the filter preset, because the band may only change under `preset`. A write to `control` sets all its bits, so a recalibration that keeps the window and the phase race writes 5 (13 with the counted race of 128, 21 with that of 256). The window bit is taken at each release of the loop, and the `icp` and `rsel` registers keep their own values through the window.

## Start-up and run

After reset the sequencer holds `preset` high for 56 reference cycles (0.7 µs) while the bias and oscillator start. It then runs the search, or takes the override band at once, and sets `band_valid`. To release the loop it holds `div_rst_n` low for 4 cycles with `pfd_rst` high and then raises it on a falling reference edge. The retime flop beside the divider releases the divider on the next rising edge, and on that edge `preset` falls and the pump is enabled. `pfd_rst` falls half a period later. The divider's reset state puts its first `fb` edge one reference period after the release, so the detector's first comparison pairs that edge with the next rising reference edge. Every output to the analog side that times the divider or the detector (`div_rst_n`, `pfd_rst`, `arm`) changes on the falling edge, half a period away from the rising edge at which it acts, so the logic's own delays never reach the detector.

`tail_fast` is driven by the same flop as `preset`, so the oscillator's tail filter is bypassed from reset, through bias settling and the search, until the release. Every cold start, reset, recalibration and watchdog search therefore starts the tail as a cold start does, and a relock, which keeps the band and `vctrl`, leaves the bypass open. The table gives `preset`, and `tail_fast` is the same in every state.

| State | `preset` | `pump_en` | `div_rst_n` | `pfd_rst` | Leaves when |
|---|---|---|---|---|---|
| settle | 1 | 0 | 1 | 1 | 56 cycles done |
| search | 1 | 0 | low while a phase race's code settles, else 1 | 1, 0 from a phase race's release to its decision | search done or failed |
| align | 1 on cold start, 0 on relock | 0 | 0 | 1 | 4 cycles done |
| release | as align | 0 | rises mid-cycle | 1 | next cycle, on which the retime flop releases the divider |
| run | 0 | 1 | 1 | falls mid-way through the first cycle, then 0 | loss, recalibrate or the watchdog |
| loss | held | 0 | 1 | 1 | 4 cycles after the reference returns |
| fail | 1 | 0 | 1 | 1 | recalibrate or reset |

Reset (`rst_n` low) clears every flop of both domains at once. While it is held, `bias_en`, `pump_en`, `lock`, `ref_lost`, `band_valid`, `cal_fail` and `fb_missing` are low, `preset`, `tail_fast`, `cal_busy` and `pfd_rst` are high, `div_rst_n` is low and `band` reads 8. The registers return to their reset values and the status bit 6 to 0. The release passes each domain's synchroniser, and `bias_en` rises on the first reference cycle after it. A reset of any length therefore restarts the bias, the tail and the search, and the logic bench sees no output X or Z from 3 cycles into reset.

The model bench measures the start-up of the bias and oscillator (`start_us`, the tail to 90 % and the swing's build-up) at 0.39, 0.51 and 0.29 µs at tt, ss and ff in the CI run of b725547. With 56 cycles of settling and 4 settle cycles, the first race releases the divider 0.78 µs after reset, 0.27 µs after the slowest start, and the model bench fails if a corner's start outlasts the bias settling. An oscillator that starts later still cannot spoil a race unseen: if it answers the race's gate more than 12 cycles late, the race is void and runs again. The search does not wait for the tail to settle fully, because `tail_fast` keeps its filter bypassed until the release. By the first race the tail is past 90 % of its current, and the drift of the oscillator after its start (about 24 ps of phase over the first race at tt) is one of the terms of the phase race's resolution below.

## Fast-acquisition window

Each release of the loop, on a cold start, a recalibration or a relock, opens a window in which the pump code is 63 and the resistor code 13. The pump current rises by 63/38 and the resistance falls by 13/16, so the damping (proportional to R·√Icp) stays within 5 %, while the natural frequency rises by 29 % and the filter's zero, which sets the slow pole, by 23 %. The window is opened on the falling reference edge of the release cycle, half a period before the pump is enabled, so no current flows when the codes change. It is on after reset and is switched off with bit 2 of `control`.

The window closes 80 reference cycles (1 µs) after the pump is enabled, on a falling reference edge, and only once the detector has been quiet, that is once the synchronised `wide` has been low for the last 4 cycles. The detector's pulses start on the rising reference edge (`up`) or on the `fb` edge near it (`dn`) and last the phase error plus the 260 ps reset pulse. A falling edge is therefore 6.25 ns from both edges, and a quiet detector means errors under the `wide` window (about 1 ns) in the cycles just before, which the loop cannot grow to 6 ns in the two cycles of synchroniser latency (the phase moves by at most 0.2 ns a cycle at the end of the pull range). So `up` and `dn` are both low when the codes change, and no pulse is cut into a part at 63 and a part at 38. A loop still slipping at cycle 256 is far from lock, so the window closes there whatever `wide` shows.

A loss of reference inside the window keeps the window's codes through the loss and the re-alignment, and the relock opens a new window at its release. So the codes never change while `hold` or the loss flag is in control. The pump's charge at the loss is that of code 63, so the held shift is 63/38 of the usual one. A recalibration inside the window closes it on the falling edge after the pump is turned off, together with the detector's reset.

## Cold-start timing

The model bench at tt on commit febc53b (block parameters from the schematic, the extracted divide-by-4) gives this timeline of the 80 MHz cold start, from reset release. Band 7 sits about 1 MHz below the target at `vcal` and reads slow in both of its races, so the search leaves band 6, 23.4 MHz above the target.

| Event | Time (µs) |
|---|---|
| Bias settling ends, first code set | 0.72 |
| Step 1, band 8, two races | 0.78 to 0.99, 1.08 to 1.29 |
| Step 2, band 4, two races | 1.41 to 1.62, 1.71 to 1.92 |
| Step 3, band 6, two races | 2.03 to 2.24, 2.33 to 2.54 |
| Step 4, band 7, two races | 2.66 to 2.87, 2.96 to 3.17 |
| `band_valid` (`search_us`) | 3.26 |
| Pump enabled, window opens | 3.32 |
| Phase error under 20 ps | 5.89 |

Each race's gate lasts 17 cycles (0.21 µs) from the divider's release, a confirming race follows its first race 7 cycles later and a new code 9 cycles later. The search is 2.5 µs of the 5.9 µs, against 10.3 µs of 14.0 µs with the counted race at M = 128 in the CI run of b725547. The cold-start row takes the worst of three targets (2.56 GHz and the two ends of the pull range), 6.27 µs at tt in this run, with the target at the low end.

Which band a search leaves near the target depends on the release error in its races, which changes with the oscillator's phase at each release. With the block parameters of the CI run of b725547 and the oscillator's start moved over 24 points of one reference period, every start took 8 races (3.26 µs) at tt and ss and 8 or 9 at ff (3.26 or 3.56 µs). At tt 16 starts left band 6 (cold start 5.81 to 5.89 µs) and 8 left band 7 (3.71 to 3.84 µs), at ss every start left band 3 (6.82 to 6.98 µs), and at ff band 9 (4.63 to 5.12 µs).

## Band search

Each of the four steps sets a trial code (8 first) and asks whether that band is fast or slow at `vcal`. A fast band keeps its bit and the search moves to more capacitance. The question is answered by phase races by default, or by counted races when `control[4:3]` selects them. The band left by the search has its frequency at `vcal` between -ε and one band step plus ε from the target, where ε is the race's resolution, and the varactor pulls the loop from there. The oscillator bench's pull-range margins take ε = 20 MHz, the counted race at M = 128, which the phase race stays inside at every corner (see the table below).

### Phase race

A phase race starts with the divider and the detector in reset and the pump off, while the trial code settles for 4 reference cycles (2 for a race that repeats the code). The logic then raises `div_rst_n` on a falling reference edge. The retime flop beside the divider (`sky130_fd_sc_hd__dfxtp_1` in the top cell, clocked from the detector's own `ref` node) releases the divider on the next rising edge, R0, and `pfd_rst` falls half a period later. The divider's reset state puts its k-th `fb` edge at R0 + kT + δ, with T the reference period and δ the release error, so the detector compares that edge with the reference edge R0 + kT. For the M-th comparison (M = 16) the logic raises `arm` for one reference period, from the falling edge before R0 + MT to the one after it. A sampling flop beside the detector's `hold` sampler takes `up` at each `fb` edge while `arm` is high and holds it otherwise, and `pfd_rst` sets it to 1. Its output `late` is 1 when the reference edge came first, so the band is slow. The logic reads `late` through a two-flop synchroniser once `arm` has fallen.

None of the logic's clock-to-output or clock-tree delays enters the race. The retime flop and the sampler are clocked by the same reference and `fb` nodes that the detector compares, and `div_rst_n` and `arm` only need to be settled half a period before the edge that uses them. Taken in the logic, those delays (0.5 ns at the flow's fast corner to 1.8 ns at its slow one) would bias every decision towards slow by 7 to 28 MHz.

A band at frequency f reads late when M(32/f - T) exceeds -(δ + t_s), where t_s is the sampler's offset (the `fb`-minus-`ref` time at which it flips). Three terms therefore decide how close to the target a race can still err:

- the release error δ. The divide-by-4 is never reset, so its 640 MHz phase at the release is arbitrary and δ spans one 640 MHz period (1.56 ns) over every phase, a half-spread of 0.78 ns. Its mean comes from the flop's clock-to-output, the divider's release delay and its propagation, and the divider's release delay was shortened by the flop's clock-to-output so that the count still starts where the relock was tuned.
- the sampler's offset t_s, a few ps to 27 ps.
- the phase that the oscillator's drift adds over the race, after the start (first race) or after a band change of 4 codes (second step).

The resolution is ε = (half-spread + |t_s| + drift) / (MT), and the mean of δ less t_s gives a bias b in the same way, positive when a band on the target reads slow. The decision can err only for bands between -ε + b and ε + b from the target, so the pull budget is [-ε - b, step + ε + b]. The model bench prints every term at every corner.

| Corner | Release error over 8 phases (ns) | Mean (ns) | Sampler offset (ps) | Drift (ps) | ε (MHz) | b (MHz) |
|---|---|---|---|---|---|---|
| tt | -0.44 to +0.93 | 0.25 | -15.0 | 31 | 10.8 | 3.4 |
| ss | -0.04 to +1.33 | 0.64 | -15.1 | 184 | 12.7 | 8.4 |
| ff | -0.59 to +0.78 | 0.10 | -15.6 | 11 | 10.5 | 1.5 |
| ss, -40 °C, 1.71 V | +0.03 to +1.40 | 0.72 | -45.5 | 47 | 11.2 | 9.8 |
| ff, 125 °C, 1.71 V | -0.50 to +0.87 | 0.19 | +14.9 | 47 | 11.0 | 2.2 |

The figures are from the model bench in the CI run of 171b41d, on the drawn oscillator core. The bench reads the sampler's offset in one round to within about 30 ps (10 ps at ss, -40 °C, 1.71 V), and half of that bracket is added to ε.

We chose M = 16. It puts ε + b between 12.0 MHz (ff) and 21.2 MHz (ss), about the 20 MHz of the counted race at M = 128, and a race takes 24 to 26 reference cycles (0.30 to 0.33 µs). The model bench takes the pull range of the searched band from the wider of the two budgets at its corner, so its runs at the pull range's ends and its linear loop cover every race mode. The oscillator bench's pull-range margins, which no row judges, keep the counted race's 20 MHz. M = 12 would push ε + b to about 27 MHz at ss, and M = 20 would take it to 16 MHz at the cost of 4 cycles a race (0.4 µs a search), which the cold start at ss, 7.1 µs against the 8 µs of its row, can spare only barely.

A missing reference edge inside a race delays the M-th reference edge by a whole period, so the race reads fast by 1/M (6 %, about 160 MHz), and an extra edge reads slow by as much. `hold` sees a missing edge only while `fb` stays within one cycle of the reference, and nothing sees an extra one, so a single race cannot be trusted under such faults. Each step is therefore decided by two races that must agree, and a third decides where they differ. A search takes 8 races when no pair disagrees, 3.26 µs from reset release with the 0.70 µs of bias settling, and each disagreement adds one race of 0.30 µs. At most 12 races (4.5 µs) are possible, which takes a fault or a band within ε of the target in every step.

The race's gate also crosses into the `fb` domain as in the counted race below, from R0 to the M-th comparison. It gives the same void rule for a silent reference and the same watchdog for a missing `fb`. The divider restarts just before the gate opens, so the reference monitor's first samples after the restart are stale, and a race counts silence only from the third `fb` cycle of its gate. While the code settles, the divider is in reset and nothing runs on `fb`, so a loss of reference there cannot be seen. The search only pauses then, and it goes on when the reference returns.

When all four decisions point the same way (codes 0 and 15), one more race runs at the end code, and it is a counted race of 128 cycles in either mode. A phase race only tells the sign of the error, while the end race must tell whether the target lies beyond the loop's pull.

### Counted race

Each step waits 4 reference cycles after setting its trial code and opens a gate of M reference cycles (M = 128, or 256). The gate crosses into the `fb` domain through one synchroniser, so both of its edges see the same latency and the 11-bit `fb` counter counts the `fb` edges inside exactly M reference periods, to within one. A count of M or more means the trial band is fast. For example, at M = 128 a band 30 MHz below 2.56 GHz counts 126 or 127 and reads slow. The count resolves ε = 2.56 GHz / M (20 MHz at 128). A race takes 137 reference cycles (1.71 µs) at M = 128 and 265 at 256. The divider runs through the whole search.

A race is void when the reference toggle seen by `ref_monitor` stays unchanged for 4 `fb` samples while the gate is open, or when the `fb` side takes more than 12 reference cycles to answer the opening gate (an oscillator that started late). A void race is run once more, and a second void in a row ends the search with `cal_fail`. At code 0 the end race fails if the band reads slow, and at code 15 it fails if the count reaches M + M/64, because the loop cannot pull a band that far down. A race that gets no answer from the `fb` side within 2M + 16 reference cycles of its start ends the search with `cal_fail` and `fb_missing`. The gate only opens once the `fb` side has closed the previous one, so a stale result can never complete a race.

A single missing reference edge inside a gate cannot be seen by the toggle (one level lasts 37.5 ns, three `fb` samples), and it lengthens the gate by one reference period, which adds one count near the target. Two missing edges also stay below the void threshold and add two counts, and three can, with a band 1 to 2 resolutions slow, in a few percent of cases. So a race that reads fast by at most one count (M or M + 1) is run once more at the same trial code, and so is a race that reads M + 2 after a stretched reference level (three unchanged samples). The second race decides. The repeat costs one race in searches that pass close to the target, and nearly every cold start spends one, since the band just above the target reads M or M + 1. Extra edges shorten a gate and read slow, which leaves the faster neighbour of the band and stays inside the pull budget, so they get no repeat.

## Lock detection

`wide` passes a two-flop synchroniser into the reference domain. 256 reference cycles in a row without `wide` set `lock`, and `wide` in 4 of the last 16 cycles clears it. While the pump is off or a loss is pending, `lock` and its counters are held at zero. With a window of about ±0.8 ns an oscillator 1.6 MHz or more off target slips through the window in fewer than 256 cycles, so it never shows lock, and a settled loop shows lock about 3.2 µs after its phase settles.

## Reference monitor and relock

In the reference domain a two-bit counter makes a ref/4 square wave that changes on every second reference edge. `ref_monitor` samples it through two `fb` flops. Of every two samples one is at least 6.25 ns from a transition, so in lock a run without change is at most two samples long. While the loop runs, 4 samples without change set `ref_lost`. The divider stands still until each release, so the monitor's first samples after it are stale, and the sequencer switches the monitor to the short limit 2 cycles after the pump starts, once those samples have passed. During settling and search the pump is off and we wait for 64, so that a 20 MHz reference still finishes its search (and fails it). `ref_lost` falls at the first change after the reference returns.

`ref_lost` also sets a sticky loss flag in the `fb` domain, which forces `pump_en` and `lock` low at once. This matters when the reference returns: the detector's `hold` falls at the first reference edge while `fb` has an arbitrary phase, and without the flag the pump would run until the sequencer had seen the loss. The sequencer sees the synchronised flag, drops its own pump enable and clears the lock counters, waits 4 cycles and then takes one of two paths:

- With `band_valid` set it re-aligns the divider and detector as at start-up, keeps the band and `vctrl` (no preset, no search), and re-enables the pump.
- With `band_valid` clear (a loss during settling or search) it starts again from bias settling.

Only the sequencer clears the flag, with a request and acknowledge pair built from two-flop synchronisers. On relock the request goes out when the pump is re-enabled, so `pump_en` rises two or three `fb` cycles after the detector's release. On the cold-start path, and on a recalibration out of a failed search, it goes out as bias settling starts, and the search waits for it. The flag is cleared on the rising edge of the request only, and a new loss wins over a clear, so a loss that starts during the handshake stays flagged.

## Lock watchdog

A search can leave a band out of the loop's reach when the reference is faulty during it, for example with a runt pulse every 31 cycles, which shortens every gate by several counts. A relock can meet the same problem when the reference comes back at another frequency. The loop then sits at a control limit without lock, so the sequencer watches every release and searches again when the loop slips.

The count starts when the pump is enabled on a cold start, a recalibration or a relock. The synchronised `wide` from `lock_detect` is counted in blocks of 256 reference cycles, and from cycle 1024 on the end of each block is judged while `lock` is low. When `wide` was high in at least 128 cycles of that block, the watchdog acts. A loop out of reach slips through the detector's window and shows `wide` in about 90 % of its cycles, while a loop that tracks through sparse hits shows it in a few percent (1 % with a runt every 97 cycles), so the latter is never disturbed even though it never shows `lock`. The watchdog leaves an override band alone, because that band is the host's choice.

When it acts, the sequencer turns the pump off, raises `preset` and `tail_fast`, clears `band_valid`, sets `cal_busy` and starts the search at once, without bias settling. Clearing `band_valid` matters because a loss of reference inside this search must take the cold-start path. With the old band still marked valid, the relock would release a trial code (code 8 in the first step), which the loop cannot pull to the target. The new search ends in a normal release with a new watchdog count.

The watchdog counts its searches. On the fourth firing without a lock in between, it stops instead. It sets `cal_fail`, clears `band_valid`, keeps the pump off and `preset` high, and waits for `recalibrate` or reset. A lock, a recalibration and a reset clear the count, and losses do not touch it. With a reference that keeps failing, the host therefore sees at most three extra searches of about 10 µs each before `cal_fail`.

| Event | Reference cycles after the pump starts |
|---|---|
| First judgement | 1024 |
| Further judgements | every 256 while `lock` is low |
| Fire | at a judgement with `wide` in at least 128 of the block's 256 cycles |

## Clock-domain crossings

| Signal | From | To | Crossing |
|---|---|---|---|
| `rst_n` release | pin | ref, fb | reset synchroniser each |
| ref/4 toggle | ref | fb | synchroniser |
| gate | ref | fb | synchroniser |
| race done | fb | ref | synchroniser, qualifies the held count and void flag |
| run state (monitor threshold) | ref | fb | synchroniser |
| loss clear request | ref | fb | synchroniser |
| loss clear acknowledge, loss flag, `ref_lost` | fb | ref | synchroniser each |
| `wide` | detector | ref | synchroniser, shared by `lock_detect` and the watchdog |
| `late` | detector | ref | synchroniser, read at least two cycles after `arm` falls, when the sampler holds still |
| `div_rst_n`, `pfd_rst`, `arm` | ref (falling edge) | divider, detector | timed by the reference itself: the retime flop and the detector act on the rising edge half a period later |

The `fb` count and void flag are read in the reference domain only after the synchronised race-done, and they hold still until the next gate opens.

## Synthesis

Yosys (`read_slang`, `synth`, `dfflibmap` and `abc` on the sky130_fd_sc_hd tt Liberty) maps `alric_ctrl` to 992 cells and about 9869 µm², of which 214 are flip-flops, with no latch (logic bench on commit 01319e7). The logic bench repeats this run and fails on a latch, an unmapped cell or a synthesis error.

## Logic bench

`python3 bench/characterise.py logic` synthesises the RTL, compiles it with the real-number model (`model/`) and the testbench `bench/logic/alric_tb.sv` in Icarus, and runs each case below at seed 1. The randomly resolving synchroniser (`bench/logic/synchroniser_random.sv`) replaces the RTL's in the cases marked random: its first flop takes a random value when its input moved within 50 ps of the clock edge. The bench prints one line a case and the figures `failures` (failed checks over all cases), `calibration_fail_flag` (1 when both unreachable references set `cal_fail`) and `unknown_outputs` (outputs X or Z after reset in the reset case). A compile error, a crash, a missing case result or a line it cannot parse ends the bench with an error.

Several cases place the oscillator by forcing its frequency for each trial band during the search (a virtual bank with the 24 MHz band step), so decisions can be put at a chosen distance from the target. A decision is wrong when the frequency error is over ε and the race points the other way. A band is right when its frequency at `vcal` minus the target lies in [-ε, 24 MHz + ε]. For the counted races ε is 2.56 GHz / M. For the phase race the bench takes ε from a 1.15 ns window at M = 16 (14.7 MHz), which covers the release error's whole range in the bench's typical model (-0.55 to +1.01 ns) with the sampler's offset, so the bias towards slow is inside it.

The cases of the search's review findings (DR1, DR6, DR9, DR14, DR19 and the reference range) run three times: in the phase race under their own name, and in the counted races with `_counted128` and `_counted256` appended (`boundary_half_counted256`, for example). The testbench then writes the race mode into `control` during the bias settling of every start. At 256 a race takes 3.4 µs and a search up to about 20 µs, so the waits of those cases, and the lock within 20 µs after a loss, get 25 µs more in that mode.

| Case | Review item | What it runs | Passes when |
|---|---|---|---|
| `reset` | DR8 | Power-on reset with the reference running, then a cold start | No output X or Z (`tail_fast` included) from 3 cycles into reset until lock, `preset` and `tail_fast` high in reset and `tail_fast` low in lock, lock within 40 µs, `icp` and `rsel` read 38 and 16 |
| `registers` | | Writes and reads of every register, override and recalibration while running | Values read back (`control` 4 after reset), outputs follow, override band taken, search repeated with a right band and lock |
| `boundary_half`, `boundary_one`, `boundary_one_half` | DR1 | Virtual bank with a boundary trial at ±0.5ε, ±ε, ±1.5ε, 20 seeds each sign | No wrong decision, right band |
| `race_length` | DR9 | Virtual banks with the trial bands next to the target at +(ε - 1 MHz) or -(ε - 1 MHz), 10 seeds each, and a bank with every band at ±(ε - 1 MHz) from the target, 5 seeds | No wrong decision, right band |
| `search_loss` | DR6 | Reference stopped for 10 µs in bias settling, in the settle cycles and mid-race in each step | No `band_valid` during the loss, a right band released once, lock within 20 µs of the return. A loss while a phase race's code settles stops nothing that runs on `fb`, so the search pauses and goes on at the return, and the other losses start a new one |
| `fb_missing` | DR6 | `fb` held low from the start, and from the third race | `cal_fail` and `fb_missing` within 2G + 16 cycles of the race start (plus 8 for the sequencer), G the race's gate (17, 128 or 256 cycles) |
| `status_loss` | DR8, DR4 | Lock, reference stopped low and then high for 10 µs | `ref_lost` within 7 and `lock` low within 8 `fb` cycles of the last reference edge, both recover after relock |
| `lock_offset` | R1, DR12, DR24 | Oscillator held 3 MHz, 5 MHz and -5 MHz off, each for 20 µs from the release, and `vctrl` held at the control limit on the far side from the target (0.4 or 1.4 V) until the watchdog acts and lets it go, a trial band 3 MHz from the target, and a settled loop with 40 ps of static error | No lock in the first four and during the search, the watchdog acts 1024 to 1280 cycles after the pump starts in the first four, lock with 40 ps |
| `relock_phase` | R3 | 10 µs losses with the 640 MHz clock at 8 phases at the release | First phase error within ±1.5 ns, lock within 8 µs of the return |
| `return_phase` | DR13 | 10 µs losses with the return at every `fb` phase in 0.5 ns steps | No pump current and no `pump_en` between the return and the release, no lock until 256 cycles after the release, lock within 8 µs |
| `gate_outage` | DR14 | 1, 3, 10 and 40 missing reference edges inside each of the first four gates (cycles 1 to 15 of a phase race's, 10 to 109 of a counted one) | A right band, or `cal_fail` without `band_valid` |
| `monitor_sweep` | DR4, DR16, random | `fb` from the testbench at the reference's frequency, offset swept over a whole cycle in 25 ps steps, 8 cycles each | No `ref_lost` and no loss flag, lock holds |
| `fast_loop` | DR16, random | Loop held 5 MHz fast for 20 µs | No `ref_lost`, no lock, the watchdog acts 1024 to 1280 cycles after the pump starts |
| `slow_reference` | R4 | 20 MHz reference | `cal_fail` without `band_valid`, no `ref_lost` |
| `reach_high`, `reach_low` | | 92.5 MHz and 68 MHz references (2.96 and 2.18 GHz) | `cal_fail` without `band_valid` |
| `outage_slow_band` | DR14 | Virtual bank with the trial band of step 1, 2, 3 or 4 at 1.1 to 1.8 resolutions slow, 1, 2 or 3 missing reference edges inside that step's gate, 8 runs each | A right band, or `cal_fail` without `band_valid` |
| `extra_edges` | DR19 | Virtual bank with the trial band of step 1, 2, 3 or 4 at +0.5ε, -0.5ε, +ε or -ε from the target, one or two extra reference edges (pulses of 1.6 ns) inside that step's gate, 3 seeds each | Pull inside [-ε, 24 MHz + ε], and the intended band tried in at least 80 of the 96 runs |
| `window` | DR21 | Cold start and relock with the register codes at reset and at 41 and 18, the window switched off, and `wide` held high from the release | Codes 63 and 13 from half a period before the pump starts, registers unchanged, registers' codes back exactly 81 periods after the window opened (257 with `wide` high), `up` and `dn` low at every code change, lock. No code change with the window off |
| `window_loss` | DR21 | Reference stopped for 10 µs 10 to 70 cycles into the window, low and high, 4 runs | Window codes held and pump off through the loss, no code change before the relock's release, a new window as above, lock within 8 µs of the return |
| `window_recalibration` | | Recalibration 10 to 70 cycles into the window, with the window kept on and switched off | Registers' codes back within 4 cycles with the pump off and `up` and `dn` low, a new search, a window at the next release only when on, lock |
| `code_change` | | Cold start through the window, then four register writes of `icp` and `rsel` that land inside the detector's pulses | `vctrl` and `vc1` of the model's filter within 5 µV of the testbench's own RK4 integration of C1, C2 and R (10 ps steps between events) from the detector's outputs and the codes |

| `runts_cold_start` | DR24 | Runt pulses (0.5 ns, 3 ns into the low half) every 31 reference cycles for the first 15 µs of a cold start, then a clean reference | Lock within 1280 cycles and 20 µs of the end of the runts, a band in reach, a band replaced only by the watchdog, status bit 6 set exactly when the watchdog acted |
| `runts_sparse` | DR29 | Runts every 97 cycles that never stop, five watchdog periods from the release | A band in reach, no watchdog firing and one search only, no `cal_fail`, pump on, `wide` in under 10 % of the last four periods, status bit 6 clear |
| `watchdog_relock` | DR24 | Lock, 10 µs loss, reference back 48 MHz (two band steps) lower at the oscillator, out of the stored band's reach | Relock on the stored band with `preset` and `tail_fast` low, no search before the watchdog, which acts 1024 to 1280 cycles after the pump starts with `band_valid` low, `preset` and `tail_fast` high and the pump off, a new band in reach, lock, status bit 6 set |
| `watchdog_loss` | DR28 | Loop held 5 MHz off until the watchdog acts, then a 10 µs loss in the settle cycles and in the gate of each of the four steps of its search | `band_valid` low from the watchdog's start through the loss, one new search after the return with a band in reach (or, for the loss in the settle cycles, the same search going on), lock within 20 µs of the return |
| `watchdog_fail` | DR24 | Runts every 31 cycles that never stop, then a recalibration on a clean reference | `cal_fail` after the cold start's search and three watchdog searches (four firings), pump off, `preset` high and `band_valid` low, no further search in three watchdog periods, status bits 2 and 6 set, both cleared by the recalibration, lock |
| `watchdog_recalibration` | | Loop held 5 MHz off, recalibration 600 cycles into the count, with the oscillator let go and held on | Let go: one search, lock, no firing. Held on: the watchdog acts 1024 to 1280 cycles after the new release, lock after its search |
| `watchdog_quiet` | DR24 | Cold start, then five watchdog periods in lock | `lock` holds throughout, no firing, one search |
| `watchdog_reach` | DR24 | Loop held 5 MHz fast, 5 MHz slow and `vctrl` at 0.4 V from the release until the watchdog acts, then two watchdog searches with the oscillator held through the first, lock, and two more | Each firing 1024 to 1280 cycles after the pump starts, the search starting with `band_valid` low, `preset` and `tail_fast` high and the pump off, lock with a band in reach, status bit 6 set. After the lock the fourth firing is still a search, so a lock clears the count |

Every error or warning that the model's assertions print counts as one more failed check. The model's pull check at the loop's release reads the reference period from its last two rising edges, which a runt corrupts, and the relock case releases a band out of reach on purpose, so the runt cases switch that check off and the relock case switches it off until the watchdog acts. Those cases check the band's reach themselves. The model also asserts that `tail_fast` is high whenever `bias_en` rises and whenever the band changes. The whole bench takes about 145 s of CPU.

### Results

At seed 1 the bench gives `failures = 0`, `calibration_fail_flag = 1` and `unknown_outputs = 0`, and all 56 cases pass, the search cases in every race mode included (logic bench on commit 01319e7, 141 s of wall time and 266 s of CPU). Before marginal counted races were repeated, one check of `gate_outage` failed as described under Band search. In the phase race the confirming races keep every fault of `gate_outage`, `outage_slow_band` and `extra_edges` out of the released band, although single races under those faults read wrong (the bench notes them), and `extra_edges` put its edges into the intended band in all 96 runs.

In the phase race (these figures from the same cases run with `+verbose` on commit 5e064a7) `extra_edges` released bands with pulls of +7.4 to +31.4 MHz. Under runts every 31 cycles single races read wrong (band 6, 18 MHz above the target, read slow), but the confirmed search still left band 6, in reach. The runts corrupt the detector's comparisons, so the loop did not lock under them, and the watchdog fired 1023 cycles after the pump started with `wide` in 183 of the block's 256 cycles. The loop locked 7.38 µs after the runts ended. In `watchdog_fail` each firing saw `wide` in 216 to 224 cycles, and `cal_fail` came after four searches. Under runts every 97 cycles `wide` was high in 42 of the last 4096 cycles (1.0 %) and the watchdog never fired. In `watchdog_relock` the watchdog fired after 1024 cycles, its search left band 8 and the loop locked 19.10 µs after the return. In `watchdog_loss` the loop locked 5.75 to 6.60 µs after the return, and the loss in the settle cycles paused the search, which went on at the return.

With the counted race of 128 as the only race, earlier runs of this bench gave the figures below.

In `extra_edges` 92 of the 96 runs put the edges into the intended band. In the other four a band one step slower and 4 MHz below the target read fast, which is inside the resolution, so the search went on one band further. The largest pull was +44 MHz, from the band one resolution above the target read slow after two extra edges, which leaves its faster neighbour at exactly one step plus ε. In `code_change` the filter stayed within 0.0002 µV of the integration. With the filter's re-segmentation on `rsel` removed, the same case showed 695 µV, and with the pump's scaling by `icp` removed, 118 mV.

`ref_lost` rose 7 `fb` cycles after the last reference edge when the reference stopped low and 6 when it stopped high, so the 7-cycle limit is met with no spare cycle.

Under runts every 31 cycles every gate read several counts slow (band 4, 71 MHz above the target, read slow), so the search left band 3 with `band_valid` set, as in the review's run. In `runts_cold_start` the watchdog fired exactly 1024 cycles after the pump started, with `wide` in 232 of the block's 256 cycles, and the loop locked 22.1 µs after the runts ended. In `watchdog_fail` each of the four searches under the same runts left band 3 and each firing saw `wide` in 232 cycles. In `watchdog_relock` the stored band 6 was released against the lower reference, the watchdog fired after 1024 cycles, its search left band 8 and the loop locked 27.0 µs after the return. In `watchdog_loss` the loop locked 12.75 to 14.47 µs after the return.

The model bench's `cold_start_runts_us` (runts every 31 cycles for the first 15 µs of an 80 MHz cold start, printed and not judged) was 32.72 µs at tt, 30.66 µs at tt, -40 °C and 1.71 V, and 34.83 µs at tt, 125 °C and 1.71 V in one run of the model bench at tt. It was not run at ss or ff. The run adds about 1.5 s of CPU a corner.

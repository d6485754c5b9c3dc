# Control logic

`alric_ctrl` starts the PLL, picks the oscillator band, watches lock and the reference, and brings the loop back after a lost reference without a new search. It is synthesisable SystemVerilog in `rtl/`, one module a file, and runs in two clock domains: the reference (`ref_clk`, 80 MHz) and the divided oscillator (`fb`, 73 to 92 MHz while calibrating). The reference pin is called `ref_clk` because `ref` is a SystemVerilog keyword.

| Module | Domain | Job |
|---|---|---|
| `sequencer` | ref | Bias settling, search or override, divider and detector release, fast-acquisition window, run, loss handling, lock watchdog |
| `band_search` | ref and fb | Four-step binary search with gated `fb` counts |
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
| `reg_we`, `reg_addr`, `reg_wdata` | in | 1, 3, 8 | Register write, sampled on the rising `ref_clk` edge |
| `reg_rdata` | out | 8 | Register read, combinational from `reg_addr` |
| `bias_en` | out | 1 | Analog `en`, high from the first reference cycle after reset |
| `band` | out | 4 | Oscillator bank code, higher is lower frequency |
| `icp`, `rsel` | out | 6, 5 | Pump current and loop resistor codes, 63 and 13 inside the fast-acquisition window, else the registers' codes |
| `preset` | out | 1 | Holds `vctrl` and `vc1` at `vcal` during calibration |
| `tail_fast` | out | 1 | Closes the oscillator's tail-filter bypass. High through reset and wherever `preset` is high, and falls with it at the loop's release |
| `pump_en` | out | 1 | Pump enable, forced low at once by the loss flag |
| `div_rst_n` | out | 1 | Divider reset, active low |
| `pfd_rst` | out | 1 | Detector reset, changes on the falling `ref_clk` edge |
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
| 3 | `control` | [0] recalibrate (reads 0), [1] race length, 0 for 128 and 1 for 256, [2] fast-acquisition window | 0, 0, 1 (reads 4) | read and write |
| 4 | `status` | [0] `band_valid`, [1] `cal_busy`, [2] `cal_fail`, [3] `fb_missing`, [4] `lock`, [5] `ref_lost`, [6] watchdog acted | bit 6 is 0 | read only |
| 5 | `band` | [3:0] band in use | | read only |

Bit 6 of `status` is set the first time the lock watchdog starts a search or gives up, and it stays set until reset or a write of 1 to `recalibrate`. The other status bits follow the pins. Addresses 6 and 7 read 0. The override and the race length are taken when a calibration starts, so a change while the loop runs needs a write of 1 to `recalibrate`. Recalibration restarts from bias settling with the filter preset, because the band may only change under `preset`. A write to `control` sets all three bits, so a recalibration that keeps the window writes 5 (and 7 with the long race). The window bit is taken at each release of the loop, and the `icp` and `rsel` registers keep their own values through the window.

## Start-up and run

After reset the sequencer holds `preset` high for 56 reference cycles (0.7 µs) while the bias and oscillator start. It then runs the search, or takes the override band at once, and sets `band_valid`. To release the loop it holds `div_rst_n` low for 4 cycles with `pfd_rst` high, raises `div_rst_n` on a rising reference edge and drops `pfd_rst` on the falling edge after it. The divider's reset state puts its first `fb` edge one reference period after the release, so the detector's first comparison pairs that edge with the next rising reference edge. On that edge `preset` falls and the pump is enabled.

`tail_fast` is driven by the same flop as `preset`, so the oscillator's tail filter is bypassed from reset, through bias settling and the search, until the release. Every cold start, reset, recalibration and watchdog search therefore starts the tail as a cold start does, and a relock, which keeps the band and `vctrl`, leaves the bypass open. The table gives `preset`, and `tail_fast` is the same in every state.

| State | `preset` | `pump_en` | `div_rst_n` | `pfd_rst` | Leaves when |
|---|---|---|---|---|---|
| settle | 1 | 0 | 1 | 1 | 56 cycles done |
| search | 1 | 0 | 1 | 1 | search done or failed |
| align | 1 on cold start, 0 on relock | 0 | 0 | 1 | 4 cycles done |
| release | as align | 0 | 1 | falls mid-cycle | next cycle |
| run | 0 | 1 | 1 | 0 | loss, recalibrate or the watchdog |
| loss | held | 0 | 1 | 1 | 4 cycles after the reference returns |
| fail | 1 | 0 | 1 | 1 | recalibrate or reset |

Reset (`rst_n` low) clears every flop of both domains at once. While it is held, `bias_en`, `pump_en`, `lock`, `ref_lost`, `band_valid`, `cal_fail` and `fb_missing` are low, `preset`, `tail_fast`, `cal_busy` and `pfd_rst` are high, `div_rst_n` is low and `band` reads 8. The registers return to their reset values and the status bit 6 to 0. The release passes each domain's synchroniser, and `bias_en` rises on the first reference cycle after it. A reset of any length therefore restarts the bias, the tail and the search, and the logic bench sees no output X or Z from 3 cycles into reset.

The model bench measures the start-up of the bias and oscillator (`start_us`, the tail to 90 % and the swing's build-up) at 0.39, 0.51 and 0.29 µs at tt, ss and ff in the CI run of b725547. With 56 cycles of settling, 4 settle cycles and the gate's handshake, the first gate opens 0.78 µs after reset, 0.27 µs after the slowest start. The tail bench puts the tail current within 2 % of its settled value 0.67 µs after the bias enable at ss, so the settling was shortened from 64 cycles to 56. An oscillator that starts later than that cannot spoil a count: if it starts more than 12 cycles into the gate, the race is void and runs again. The search does not wait for the tail to settle fully, because `tail_fast` keeps its filter bypassed until the release. By the first gate the tail is past 90 % of its current, and what remains of its settling, like the drift of the AC-coupled varactor gates (about 4 MHz over the first 0.6 µs at tt), is small against ε (20 MHz). It can only move a decision on a band that lies within a few MHz of ±ε from the target, and the pull budget below holds the same margin. The first race at M = 128 then ends by 2.5 µs.

## Fast-acquisition window

Each release of the loop, on a cold start, a recalibration or a relock, opens a window in which the pump code is 63 and the resistor code 13. The pump current rises by 63/38 and the resistance falls by 13/16, so the damping (proportional to R·√Icp) stays within 5 %, while the natural frequency rises by 29 % and the filter's zero, which sets the slow pole, by 23 %. The window is opened on the falling reference edge of the release cycle, half a period before the pump is enabled, so no current flows when the codes change. It is on after reset and is switched off with bit 2 of `control`.

The window closes 80 reference cycles (1 µs) after the pump is enabled, on a falling reference edge, and only once the detector has been quiet, that is once the synchronised `wide` has been low for the last 4 cycles. The detector's pulses start on the rising reference edge (`up`) or on the `fb` edge near it (`dn`) and last the phase error plus the 260 ps reset pulse. A falling edge is therefore 6.25 ns from both edges, and a quiet detector means errors under the `wide` window (about 1 ns) in the cycles just before, which the loop cannot grow to 6 ns in the two cycles of synchroniser latency (the phase moves by at most 0.2 ns a cycle at the end of the pull range). So `up` and `dn` are both low when the codes change, and no pulse is cut into a part at 63 and a part at 38. A loop still slipping at cycle 256 is far from lock, so the window closes there whatever `wide` shows.

A loss of reference inside the window keeps the window's codes through the loss and the re-alignment, and the relock opens a new window at its release. So the codes never change while `hold` or the loss flag is in control. The pump's charge at the loss is that of code 63, so the held shift is 63/38 of the usual one. A recalibration inside the window closes it on the falling edge after the pump is turned off, together with the detector's reset.

## Cold-start timing

The model at its built-in tt values with `cold_start_tb` gives the timeline below, from reset release, against the logic before these changes (128 cycles of bias settling, 8 settle cycles a race, no window). The number of races depends on how the bands near the target read: a slow band within ε can read M and be run again too, as happened to band 7 in the earlier run.

| Event | Now (µs) | Before (µs) |
|---|---|---|
| First gate opens | 0.88 | 1.73 |
| Races, each at M = 128 | 5 of 1.71 (band 6 twice) | 6 of 1.76 (bands 6 and 7 twice) |
| `band_valid` | 9.42 | 12.23 |
| Pump enabled, window opens | 9.48 | 12.29 |
| Window closes | 10.49 | |
| Phase error under 20 ps (`cold_start_us`) | 11.86 | 14.74 |

With the same search, the window takes the acquisition from the pump's start to 20 ps from 2.56 to 2.38 µs at tt (7 %). It halves the error during its microsecond (-95 against -187 ps at 1 µs), but the slow tail that follows at the registers' codes gives much of that back. In relock at the four 640 MHz phases 0, 0.25, 0.5 and 0.75 the window takes `relock_us` from 0.50, 1.11, 1.48 and 1.71 µs to 0.38, 0.74, 1.10 and 1.59 µs.

A single run says little about the search, because which of its two counts a band near the target reads depends on the oscillator's phase at the gate. With the block parameters of a tt model bench run, and the oscillator's start moved over 24 points of one reference period, the search took 5.38 races on average (5 or 6) and 10.06 µs, against 5.50 races and 11.35 µs before. The cold start averaged 11.35 µs (at most 12.98 µs) against 13.02 µs (at most 14.24 µs). The window alone took the mean acquisition from 1.65 to 1.30 µs (21 %), and `relock_us` over eight 640 MHz phases and both ends of the pull range from at most 1.98 to at most 1.87 µs.

The model bench runs one start phase only. At tt that phase gives six races (band 6, about 30 MHz above the target, reads M + 1 and band 7, about 6 MHz above it, reads M, and both are repeated), so in the CI run of commit b9735ec it printed `search_us` = 11.13 µs and `cold_start_us` = 13.86 µs, against five races at ss and ff (9.42 µs of search). The 80 MHz cold start meets the 12 µs stretch goal on average at tt, but not in every start phase, and not with the target at the low end of the pull range, which the model bench also judges.

## Band search

Each of the four steps sets a trial code (8 first), waits 4 reference cycles and opens a gate of M reference cycles (M = 128, or 256 from the `control` register). The gate crosses into the `fb` domain through one synchroniser, so both of its edges see the same latency and the 11-bit `fb` counter counts the `fb` edges inside exactly M reference periods, to within one. A count of M or more means the trial band is fast, so the code keeps that bit and the search moves to more capacitance. For example, at M = 128 a band 30 MHz below 2.56 GHz counts 126 or 127 and reads slow. The count resolves ε = 2.56 GHz / M (20 MHz at 128), so the band left by the search has its frequency at `vcal` between -ε and one band step plus ε from the target.

The 4 settle cycles leave the oscillator about 60 ns after its band changes before the gate reaches the `fb` domain (the sequencer registers the band once more, then the gate crosses the synchroniser). A band change itself settles in a few ns. The varactor gates drift by a few MHz for hundreds of ns after a change, but they do so whether the gate opens after 50 or 100 ns, so the longer wait of earlier versions bought almost nothing against ε. A race at M = 128 takes 137 reference cycles (1.71 µs) and at M = 256 265 cycles.

A race is void when the reference toggle seen by `ref_monitor` stays unchanged for 4 `fb` samples while the gate is open, or when the `fb` side takes more than 12 reference cycles to answer the opening gate (an oscillator that started late). A void race is run once more, and a second void in a row ends the search with `cal_fail`. When all four decisions point the same way (codes 0 and 15) one more race runs at the end code. At code 0 it fails if the band reads slow, and at code 15 it fails if the count reaches M + M/64, because the loop cannot pull a band that far down. A race that gets no answer from the `fb` side within 2M + 16 reference cycles of its start ends the search with `cal_fail` and `fb_missing`. The gate only opens once the `fb` side has closed the previous one, so a stale result can never complete a race.

A single missing reference edge inside a gate cannot be seen by the toggle (one level lasts 37.5 ns, three `fb` samples), and it lengthens the gate by one reference period, which adds one count near the target. Two missing edges give a level of four samples, or two levels of three, which also stay below the void threshold and add two counts. Three missing edges give a level of five periods (62.5 ns). That is five samples, and a void, when `fb` runs at the reference or faster, but with a band 1 to 2 resolutions slow the `fb` period is about 12.6 ns and the level holds only four samples in a few percent of cases. The race then reads three counts high, and a band that counts M - 1 reads M + 2. Four missing edges always give five samples or more near the target. So a race that reads fast by at most one count (M or M + 1) is run once more at the same trial code, and so is a race that reads M + 2 after a stretched level (four samples, three of them unchanged, one short of a void). The second race decides. Near the target a healthy level holds two samples, or three when `fb` gains a count or a synchroniser resolves late, so a stretched level needs a missing edge or both ends of one level resolving late.

The repeat costs one race (1.71 µs at M = 128) in searches that pass close to the target, and as the band just above the target reads M or M + 1, nearly every cold start spends one. A band between ε and 2ε above the target, when the search tries it, reads M + 1 about half the time and spends a second. Without the repeat, one missing edge in the first gate turned band 8 from 126 or 127 counts into 128, and the search left it with `band_valid` set and its frequency 31.6 MHz below the target. With the repeat on M and M + 1 alone, three missing edges in a gate of a band 1.1 to 1.7 resolutions slow left that band with a pull of -22 to -34 MHz in 3 of 96 runs of `outage_slow_band`. Repeating every race that reads M + 2 mends that as well, but it also repeats a band 1.5ε to 3ε above the target whenever that band reads M + 2.

We found no cheaper rule that still catches these outages. The repeat would be needed only after a missing edge, but the toggle's levels, sampled at the `fb` period, cannot tell a level lengthened by a missing edge from the three-sample level that an `fb` slightly faster than the reference shows for each count it gains, and an `fb` slightly slower hides the lengthened level in a few percent of cases. A shorter second race would resolve only 2ε, and adding the two counts keeps the first race's error. Extra edges (a glitch) shorten a gate and read slow, which leaves the faster neighbour of the band and stays inside the pull budget, so they get no repeat.

## Lock detection

`wide` passes a two-flop synchroniser into the reference domain. 256 reference cycles in a row without `wide` set `lock`, and `wide` in 4 of the last 16 cycles clears it. While the pump is off or a loss is pending, `lock` and its counters are held at zero. With a window of about ±0.8 ns an oscillator 1.6 MHz or more off target slips through the window in fewer than 256 cycles, so it never shows lock, and a settled loop shows lock about 3.2 µs after its phase settles.

## Reference monitor and relock

In the reference domain a two-bit counter makes a ref/4 square wave that changes on every second reference edge. `ref_monitor` samples it through two `fb` flops. Of every two samples one is at least 6.25 ns from a transition, so in lock a run without change is at most two samples long. While the loop runs, 4 samples without change set `ref_lost`. During settling and search the pump is off and we wait for 64, so that a 20 MHz reference still finishes its search (and fails it). `ref_lost` falls at the first change after the reference returns.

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

The `fb` count and void flag are read in the reference domain only after the synchronised race-done, and they hold still until the next gate opens.

## Synthesis

Yosys (`read_slang`, `synth`, `dfflibmap` and `abc` on the sky130_fd_sc_hd tt Liberty) maps `alric_ctrl` to 886 cells and about 9145 µm², of which 202 are flip-flops, with no latch. The logic bench repeats this run and fails on a latch, an unmapped cell or a synthesis error.

## Logic bench

`python3 bench/characterise.py logic` synthesises the RTL, compiles it with the real-number model (`model/`) and the testbench `bench/logic/alric_tb.sv` in Icarus, and runs each case below at seed 1. The randomly resolving synchroniser (`bench/logic/synchroniser_random.sv`) replaces the RTL's in the cases marked random: its first flop takes a random value when its input moved within 50 ps of the clock edge. The bench prints one line a case and the figures `failures` (failed checks over all cases), `calibration_fail_flag` (1 when both unreachable references set `cal_fail`) and `unknown_outputs` (outputs X or Z after reset in the reset case). A compile error, a crash, a missing case result or a line it cannot parse ends the bench with an error.

Several cases place the oscillator by forcing its frequency for each trial band during the search (a virtual bank with the 24 MHz band step), so decisions can be put at a chosen distance from the target. A decision is wrong when the frequency error is over ε and the count points the other way. A band is right when its frequency at `vcal` minus the target lies in [-ε, 24 MHz + ε].

| Case | Review item | What it runs | Passes when |
|---|---|---|---|
| `reset` | DR8 | Power-on reset with the reference running, then a cold start | No output X or Z (`tail_fast` included) from 3 cycles into reset until lock, `preset` and `tail_fast` high in reset and `tail_fast` low in lock, lock within 40 µs, `icp` and `rsel` read 38 and 16 |
| `registers` | | Writes and reads of every register, override and recalibration while running | Values read back (`control` 4 after reset), outputs follow, override band taken, search repeated with a right band and lock |
| `boundary_half`, `boundary_one`, `boundary_one_half` | DR1 | Virtual bank with a boundary trial at ±0.5ε, ±ε, ±1.5ε, 20 seeds each sign | No wrong decision, right band |
| `race_length_128`, `race_length_256` | DR9 | Virtual banks with the trial bands next to the target at +(ε - 1 MHz) or -(ε - 1 MHz), 10 seeds each, and a bank with every band at ±(ε - 1 MHz) from the target, 5 seeds | No wrong decision, right band |
| `search_loss` | DR6 | Reference stopped for 10 µs in bias settling, in the settle cycles and mid-race in each step | No `band_valid` during the loss, one new search, a right band, lock within 20 µs of the return |
| `fb_missing` | DR6 | `fb` held low from the start at M = 128 and 256, and from the third race | `cal_fail` and `fb_missing` within 2M + 16 cycles of the race start (plus 8 for the sequencer) |
| `status_loss` | DR8, DR4 | Lock, reference stopped low and then high for 10 µs | `ref_lost` within 7 and `lock` low within 8 `fb` cycles of the last reference edge, both recover after relock |
| `lock_offset` | R1, DR12, DR24 | Oscillator held 3 MHz, 5 MHz and -5 MHz off and `vctrl` held at 0.4 V, each for 20 µs from the release (`vctrl` let go when the watchdog acts), a trial band 3 MHz from the target, and a settled loop with 40 ps of static error | No lock in the first four and during the search, the watchdog acts 1024 to 1280 cycles after the pump starts in the first four, lock with 40 ps |
| `relock_phase` | R3 | 10 µs losses with the 640 MHz clock at 8 phases at the release | First phase error within ±1.5 ns, lock within 8 µs of the return |
| `return_phase` | DR13 | 10 µs losses with the return at every `fb` phase in 0.5 ns steps | No pump current and no `pump_en` between the return and the release, no lock until 256 cycles after the release, lock within 8 µs |
| `gate_outage` | DR14 | 1, 3, 10 and 40 missing reference edges inside each of the four gates | A right band, or `cal_fail` without `band_valid` |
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
| `watchdog_loss` | DR28 | Loop held 5 MHz off until the watchdog acts, then a 10 µs loss in the settle cycles and in the gate of each of the four steps of its search | `band_valid` low from the watchdog's start through the loss, one new search after the return with a band in reach, lock within 20 µs of the return |
| `watchdog_fail` | DR24 | Runts every 31 cycles that never stop, then a recalibration on a clean reference | `cal_fail` after the cold start's search and three watchdog searches (four firings), pump off, `preset` high and `band_valid` low, no further search in three watchdog periods, status bits 2 and 6 set, both cleared by the recalibration, lock |
| `watchdog_recalibration` | | Loop held 5 MHz off, recalibration 600 cycles into the count, with the oscillator let go and held on | Let go: one search, lock, no firing. Held on: the watchdog acts 1024 to 1280 cycles after the new release, lock after its search |
| `watchdog_quiet` | DR24 | Cold start, then five watchdog periods in lock | `lock` holds throughout, no firing, one search |
| `watchdog_reach` | DR24 | Loop held 5 MHz fast, 5 MHz slow and `vctrl` at 0.4 V from the release until the watchdog acts, then two watchdog searches with the oscillator held through the first, lock, and two more | Each firing 1024 to 1280 cycles after the pump starts, the search starting with `band_valid` low, `preset` and `tail_fast` high and the pump off, lock with a band in reach, status bit 6 set. After the lock the fourth firing is still a search, so a lock clears the count |

Every error or warning that the model's assertions print counts as one more failed check. The model's pull check at the loop's release reads the reference period from its last two rising edges, which a runt corrupts, and the relock case releases a band out of reach on purpose, so the runt cases switch that check off and the relock case switches it off until the watchdog acts. Those cases check the band's reach themselves. The model also asserts that `tail_fast` is high whenever `bias_en` rises and whenever the band changes. The whole bench takes about 145 s of CPU.

### Results

At seed 1 the bench gives `failures = 0`, `calibration_fail_flag = 1` and `unknown_outputs = 0`, and every case passes, the watchdog cases included. Before marginal races were repeated, one check of `gate_outage` failed as described under Band search.

In `extra_edges` 92 of the 96 runs put the edges into the intended band. In the other four a band one step slower and 4 MHz below the target read fast, which is inside the resolution, so the search went on one band further. The largest pull was +44 MHz, from the band one resolution above the target read slow after two extra edges, which leaves its faster neighbour at exactly one step plus ε. In `code_change` the filter stayed within 0.0002 µV of the integration. With the filter's re-segmentation on `rsel` removed, the same case showed 695 µV, and with the pump's scaling by `icp` removed, 118 mV.

`ref_lost` rose 7 `fb` cycles after the last reference edge when the reference stopped low and 6 when it stopped high, so the 7-cycle limit is met with no spare cycle.

Under runts every 31 cycles every gate read several counts slow (band 4, 71 MHz above the target, read slow), so the search left band 3 with `band_valid` set, as in the review's run. In `runts_cold_start` the watchdog fired exactly 1024 cycles after the pump started, with `wide` in 232 of the block's 256 cycles, and the loop locked 22.1 µs after the runts ended. In `watchdog_fail` each of the four searches under the same runts left band 3 and each firing saw `wide` in 232 cycles. Under runts every 97 cycles `wide` was high in 1.0 % of the cycles and the watchdog never fired. Held 5 MHz off or with `vctrl` at 0.4 V, the loop showed `wide` in 207 to 256 cycles of the judged block. In `watchdog_relock` the stored band 6 was released against the lower reference, the watchdog fired after 1024 cycles, its search left band 8 and the loop locked 27.0 µs after the return. In `watchdog_loss` the loop locked 12.75 to 14.47 µs after the return.

The model bench's `cold_start_runts_us` (runts every 31 cycles for the first 15 µs of an 80 MHz cold start, printed and not judged) was 32.72 µs at tt, 30.66 µs at tt, -40 °C and 1.71 V, and 34.83 µs at tt, 125 °C and 1.71 V in one run of the model bench at tt. It was not run at ss or ff. The run adds about 1.5 s of CPU a corner.

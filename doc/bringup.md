# Bring-up on behavioural blocks

ALRIC's loop was first closed in ngspice on behavioural models of its eight blocks (`bench/behavioural/blocks.spice`), which have exactly the names and ports of the transistor blocks in `circuits/`. At bring-up we put one block at a time on transistors at typical (tt, 1.8 V, 27 °C), keep every other block behavioural, and check that the loop still locks. Every figure on this page comes from schematic simulation in ngspice, in the runs that `make bringup` leaves under `build/swap/<block>/`, with the all-behavioural reference in `build/swap/behavioural/`.

## Method

`bench/behavioural/swap.py` builds each deck from `alric_tb.spice`. It includes a copy of `blocks.spice` with the swapped block taken out, then the block's own file from `circuits/`. Every run starts as the behavioural one does, with `vctrl` and `vc1` preset and the first compared `fb` edge 1.4 to 2.2 ns late, and keeps the deck's 7.8 ps maximum step and trtol of 1. The lock figure is `lock_wander` from `bench/measure.py` over windows of 40 reference cycles, and the loop counts as locked when it is under 10 ps. The static phase error is the mean of t(fb) − t(ref) over the last 40 cycles, positive when `fb` is late.

The deck drives the divider's reset from a source, without the retime flop that the top now has in front of the divider, and the flop came with a shorter release delay in `tspc_div8`. With the transistor divider the deck's first `fb` edge therefore comes about 0.2 ns earlier than in the runs on this page, which were not repeated.

The behavioural loop needs about 3.5 µs from a 1.5 ns start to bring the lock figure under 10 ps, so the runs are 3.5 µs long (the oscillator run 4 µs). The transistor detector and pump make a run six to seven times slower than the all-behavioural deck.

## Interfaces

- Every transistor block takes its 20 µA from the behavioural bias, whose outputs are ideal 20 µA sinks. The oscillator's `ib` pin sits at 0.464 V with it (`build/swap/vco_debug/`), as it does with a bench current sink (`build/swap/vco_tune/`). In the bias run, the transistor bias drives the 35 kΩ pull-ups of the behavioural blocks.
- The transistor oscillator runs with the coil from `bench/coil.spice`, in band 7 with `vctrl` and `vc1` preset to 0.918 V. The behavioural oscillator runs in band 8 at 0.9 V. The band and voltage come from the short oscillator runs below. Band 7 was taken because its 2.56 GHz crossing sits nearest the middle of the control range.
- The oscillator run starts from its operating point, with `vctrl`, `vc1` and a kick on the tank held while it is found. Every other run starts from `uic`, as the behavioural deck does, because the operating point of a deck with the behavioural latches and oscillator is unreliable.
- The divider counts divide-by-4 edges, so a later release moves the first `fb` edge in steps of 1.5625 ns. The transistor divider and the transistor oscillator put that edge only 0.3 and 0.66 ns late, so their release was moved later (`advance` of −1.5625 ns and −0.85 ns).

Transistor oscillator with the coil and nothing else on `lp` and `ln`, 20 µA into `ib`, frequency over the last 6 ns of 14 ns (runs in `build/swap/vco_tune/`):

| Band | vctrl (V) | Frequency (GHz) |
|---|---|---|
| 6 | 0.75 | 2.5603 |
| 7 | 0.75 | 2.5360 |
| 7 | 0.90 | 2.5573 |
| 7 | 0.95 | 2.5646 |
| 7 | 1.00 | 2.5714 |

## Results

| Block on transistors | Run (µs) | Start error (ns) | Lock figure (ps) | Static phase error (ps) | CPU (s) | Locked |
|---|---|---|---|---|---|---|
| none (all behavioural) | 3.5 | 1.50 | 5.01 | −5.49 | 448 | yes |
| pfd | 3.5 | 1.50 | 4.51 | +1.96 | 3014 | yes |
| chargepump | 3.5 | 1.45 | 5.95 | +3.51 | 2898 | yes |
| loopfilter | 3.5 | 1.39 | 6.15 | −6.19 | 737 | yes |
| bias | 3.5 | 1.52 | 4.68 | −1.27 | 1461 | yes |
| cml_div4 | 3.5 | 1.39 | 4.56 | −5.31 | 582 | yes |
| tspc_div8 | 3.5 | 1.83 | 6.07 | −5.40 | 1424 | yes |
| outbuf | 3.5 | 1.50 | 4.94 | −5.48 | 831 | yes |
| vco | 4.0 | 2.17 | 2.14 | −1.16 | 2530 | yes |

Every variant locked. CPU is the ngspice user and system time of the one run. `build/swap/results.csv` also holds `vctrl` at the detector's release and the largest cycle-by-cycle difference from the all-behavioural run.

The bias run ends with a static phase error 4 ps later than the all-behavioural run, and `vctrl` had already drifted to 0.886 V when the detector was released. Both probably come from the behavioural filter's preset switches, which still pass about 1.7 µS towards `vcal` when off, so `vcal` from the transistor bias (0 V at the `uic` start) pulls on `vctrl`. `vcal` was not saved in these runs.

Note that the transistor pump put out almost no net charge for its first 8 cycles after the detector's release (`vctrl` fell from 0.92 to 0.87 V while the behavioural pump took it to 1.11 V). Its bias and replica amplifier were most likely still coming up from the `uic` start. From then on it pumped normally and the loop settled with the behavioural one.

## Problems met

Each line gives the cause and the fix.

- ngspice keeps the first of two subcircuits of one name and ignores the second with a warning, so including a transistor file after `blocks.spice` changed nothing. The script writes a copy of `blocks.spice` without the swapped block.
- Under `uic` the oscillator's tail gate filter (23 kΩ into about 10 pF) started above vdd, the tank died within 10 ns and `fb` toggled every 2.3 ns. The oscillator run starts from its operating point.
- The behavioural oscillator's phase node has no DC path, and with a leak added, gmin and source stepping still failed on the behavioural latches in the pump and bias decks. ngspice then fell back to a transient operating point that ran for over 5 minutes. Every run but the oscillator's keeps `uic`.
- With the transistor divider or oscillator the first `fb` edge came only 0.3 or 0.66 ns late. Their divider release was moved later. A first move of 1.17 ns on the divider run changed nothing, because the count starts on a divide-by-4 edge, and it was rerun with 1.5625 ns.
- `wrdata` with 8 digits repeats time points late in a long record, and `read_wrdata` rejects them. The swap decks set `numdgt` to 12.

# ALRIC

ALRIC is a 2.56 GHz integer-N charge-pump PLL for the sampling clock of a multichannel TDC. It multiplies an 80 MHz reference by 32 with an LC oscillator, a 4-bit switched-capacitor bank and a band-select calibration. It is built on the SKY130 PDK for 1.8 V ±5 % and -40 to 125 °C, and carries to this process the 65 nm design of "A low noise clock generator for high-resolution time-to-digital convertors" (sections 2 and 3).

```
            +-----+  up/dn  +------------+ vctrl +-------+  lp/ln      +-----------+
 ref ------>| pfd |========>| chargepump |--+--->|  vco  |------+------>|  outbuf   |--> out (100 fF)
 80 MHz     +-----+  hold   +------------+  |    +-------+      |       +-----------+
               ^             ^ vc1  |       |     ^ band  ^ lct |
               |             +------+  +----------+    |  (off-block coil)
               |                       | loopfilter|<- vcal (bias)
               |  fb 80 MHz            +----------+   |  +----------+ 640 MHz +-----------+
               +-----------------------------------------| tspc_div8|<--------| cml_div4  |
                                                       |  +----------+   CML   +-----------+
```

## Results

Every figure below comes from schematic simulation in ngspice of the first-cut transistor circuits. None comes from the model or an extracted layout, because neither exists yet. The benches are those of `bench/characterise.py`, and the loop bench's two runs are described under "Loop bench".

The figures come from one run of `.ci/run` on a clean clone (`signoff run signoff/alric.toml`, 8 cores), at the corners of the specification: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low).

| Row | Limit | tt | ss | ff | Bench and run |
|---|---|---|---|---|---|
| Lowest frequency of the bank (`tuning_low`) | at most 2.50 GHz | 2.331 | 2.240 | 2.399 | oscillator |
| Highest frequency of the bank (`tuning_high`) | at least 2.62 GHz | 2.815 | 2.742 | 2.862 | oscillator |
| Worst overlap of adjacent bands (`band_overlap`) | at least 0.5 of the span | 0.79 | 0.74 | 0.82 | oscillator |
| Output swing into 100 fF (`output_swing`) | at least 0.9 of vdd | 1.045 | 1.030 | 1.044 | oscillator |
| Output duty cycle (`output_duty`) | 45 to 55 % | 49.7 | 49.9 | 49.7 | oscillator |
| Band searched at one temperature extreme, margin at the other (`drift_after_calibration`, the project's row) | at least 0 MHz | 33.7 | 14.5 | 59.7 | oscillator |
| Lock, peak-to-peak phase error (`lock_typical`, `lock`) | at most 10 ps | 2.7 | 4.0 | 2.3 | loop, settling run |
| Start phase error (`lock_start`) | at least 500 ps | 1312 | 1478 | 1174 | loop, settling run |
| Power in lock (`power`) | at most 36 mW at tt | 15.0 | 12.0 | 18.8 | loop, transistor run |
| Output edges per reference cycle | 32 | 32 | 32 | 32 | loop, transistor run |

The oscillator bench also prints figures for information, which no row judges.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band picked by the search, at `vcal` | 6 | 3 | 9 |
| `vcal` (V) | 0.885 | 0.817 | 0.968 |
| Lock voltage in that band (V) | 0.749 | 0.658 | 0.899 |
| Band step (MHz) | 25.4 | 27.5 | 23.2 |
| Smallest varactor span (MHz) | 104 | 89 | 114 |
| Margin from the pull range to the control limits, low and high (MHz) | 14.8, 45.7 | 10.5, 40.2 | 18.5, 47.0 |
| Kvco at the low and high ends of the pull range (MHz/V) | 113, 148 | 126, 137 | 101, 133 |
| Static phase error of the settling run, mean of the last 40 cycles (ps) | -28 | -38 | -25 |
| Transistor run: start error and change of `vc1` | +200 ps, +3.8 mV | +200 ps, +2.7 mV | +200 ps, +6.1 mV |
| Oscillator at the preset voltage in the whole loop, off target (MHz) | -2.0 | -2.6 | -1.9 |

Kvco at the low end of the pull range is 25 to 33 % below the plan's 150 MHz/V at tt and ff, outside the plan's ±20 %. No row judges it yet, and the bandwidth and peaking rows that it feeds wait for the model.

Rows that are not met or not built yet are listed in `signoff/pending` with their reasons, which CI prints.

## Design

The blocks are hand-written SPICE subcircuits in `circuits/`, one a file, joined by `circuits/alric.spice`. Every device carries junction areas, every block has a labelled group of estimated wire loads, and the reason for each size is next to the device.

| Block | First cut | Supply current at tt, block testbench |
|---|---|---|
| `bias` | An opamp forces vdd/2 across a `res_high_po` resistor built from the loop resistor's own unit, so Icp·R follows only the supply. Four cascoded 20 µA sinks, start-up, `vcal` = (20/23)·vdd minus a replica of the tank's common mode, buffered for the 51 pF preset | 0.39 mA |
| `pfd` | Static edge-triggered flops, an AOI21 reset (about 250 ps pulse), cross-coupled alignment latches on `up/upb` and `dn/dnb`, and `hold` from two `fb`-clocked samples of `dn` | 0.05 mA |
| `chargepump` | Current steering with transmission gates, a class-AB replica buffer held to `vc1`, a 6-bit binary DAC of 4.17 µA units with shared cascodes, `en` low or `hold` high steering both currents into the replica | 0.30 mA |
| `loopfilter` | 5-bit ladder of 31 `res_high_po` units (0.9 kΩ each) with transmission-gate bypasses, C1 = 50 pF and C2 = 1.3 pF of MIM, preset gates to `vcal` | 0 |
| `vco` | PMOS tail of 4.5 mA into the coil's centre tap, 192 µm `nfet_01v8_lvt` cross-coupled pair, four `cap_var_hvt` slices AC coupled and biased from staggered taps, 15 equal MIM bank units with virtual-ground NMOS switches | 4.6 mA |
| `cml_div4` | Two CML divide-by-2 stages, AC coupled from the tank, `res_high_po` loads | 1.2 mA |
| `tspc_div8` | AC-coupled self-biased converter and three TSPC stages, every stage reset, with the reset state putting the first `fb` edge one reference period after release | 0.12 mA |
| `outbuf` | Two AC-coupled self-biased stages with cross-coupled averaging, and a driver for 100 fF | 1.7 mA |

The coil is outside the IP. `bench/coil.spice` models it as two 1.0 nH halves with 1.61 Ω each (Q = 10 at 2.56 GHz), 50 fF at each end and 20 fF at the tap.

### Loop bench

The whole loop on transistors costs about 22 ms of CPU per 7.8 ps time step, so the 3 to 3.5 µs that it needs to settle would take two and a half hours or more at each corner. The loop bench therefore uses the two-run form of the specification, and each figure names its run.

1. The transistor oscillator is measured at the corner. The band search is replayed on it with `vctrl` at `vcal`, and the band's tuning curve gives the lock voltage.
2. Settling run: detector, pump, filter and bias on transistors, with the oscillator and dividers replaced by a phase integrator that follows the measured tuning curve. `vctrl` and `vc1` start at the lock voltage and the first `fb` edge is about 1.3 ns late. It runs for 3.5 µs. This run gives `lock_wander_ps` and `start_error_ps`.
3. Transistor run: every block on transistors with the same codes and preset, the divider released on a reference edge and the detector on the falling edge between, about 200 ps of start error and ten reference cycles. It must count 32 output edges in every cycle and move `vc1` the way that corrects the error. It gives `power_mw`, the edge counts and the estimate of a whole transistor settling run.

The lock figure is the peak-to-peak phase error t(fb) - t(ref) over the last 40 reference cycles, raised to the peak-to-peak over the last 80 cycles or to the drift still to come from the means of the last three windows, whichever is larger. So a slow exponential or an undershoot caught at its turning point fails.

CPU time of the loop bench in that run, each corner on one core while the other five benches ran beside it:

| Corner | Settling run, 3.5 µs | Transistor run, 144 ns | Whole bench | Whole transistor loop for 3.5 µs, estimated from the transistor run |
|---|---|---|---|---|
| tt | 624 s | 419 s | 1404 s | 131 min |
| ss | 588 s | 421 s | 1364 s | 132 min |
| ff | 757 s | 400 s | 1613 s | 125 min |

The oscillator bench took 900, 818 and 982 s at tt, ss and ff, and the whole of `.ci/run` took 36 minutes.

## Commands

On a fresh machine of this kind (ngspice 45, the SKY130 PDK under `$PDK_ROOT` and `signoff` installed), from the repository's root:

| What | Command |
|---|---|
| Main job: the typical closed loop | `make loop` |
| Tests: unit tests of the measurements, then `signoff run` on every configuration | `python3 -m pip install -r requirements.txt && make check` |
| One corner of every block testbench | `make blocks CORNER=ss` |
| Tuning and lock plots from the typical runs | `make oscillator loop && make plots` (needs matplotlib) |
| The behavioural loop with one block at a time on transistors | `make bringup` |

`.ci/run` does the same from a clean clone, installing what it needs first.

The project needs `signoff`, the sign-off command of this machine, which judges every row of the specification from the project's benches. Only a run whose last line is SIGNOFF PASS is signed off. While rows stay open in `signoff/pending` the verdict is SIGNOFF OPEN.

![Tuning curves at tt](doc/tuning_tt.png) ![Lock transient at tt](doc/lock_tt.png)

Both plots come from the typical runs of that same `.ci/run` (`make plots` with `OSCILLATOR_RUN` and `LOOP_RUN` set to its folders).

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/failures.md`: the design failures met on the way, with cause and fix.
- `doc/logic.md`: rules for the control logic, which is not written yet.
- `doc/bringup.md`: the behavioural loop with one block at a time on transistors.

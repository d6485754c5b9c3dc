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

Every figure below comes from schematic simulation in ngspice of the first-cut transistor circuits. None comes from the model or an extracted layout, because neither exists yet. The runs are the benches of `bench/characterise.py`, run by `signoff` as named in each line.

RESULTS_TABLE

Rows that are not met or not built yet are listed in `signoff/pending` with their reasons, which CI prints.

## Design

The blocks are hand-written SPICE subcircuits in `circuits/`, one a file, joined by `circuits/alric.spice`. Every device carries junction areas, every block has a labelled group of estimated wire loads, and the reason for each size is next to the device.

| Block | First cut | Supply current at tt |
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

RUNTIME_TABLE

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

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/failures.md`: the design failures met on the way, with cause and fix.
- `doc/logic.md`: rules for the control logic, which is not written yet.
- `doc/bringup.md`: the behavioural loop with one block at a time on transistors.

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

RESULTS_TABLE

## Commands

On a fresh machine of this kind (ngspice, the SKY130 PDK under `$PDK_ROOT` and `signoff` installed), from the repository's root:

| What | Command |
|---|---|
| Main job: the typical closed loop | `make loop` |
| Tests: unit tests of the measurements, then `signoff run` on every configuration | `python3 -m pip install -r requirements.txt && make check` |
| Tuning and lock plots at typical | `make plots` (needs matplotlib) |

`.ci/run` does the same from a clean clone, installing what it needs first.

The project needs `signoff`, the sign-off command of this machine, which judges every row of the specification from the project's benches. Only a run whose last line is SIGNOFF PASS is signed off. While rows stay open in `signoff/pending` the verdict is SIGNOFF OPEN.

# Design failures

Each note gives what failed, its cause and the fix. They were met in schematic simulations of the first cut, at the corner named where it mattered.

## Oscillator

- Loop gain was 1.1 at ss and 125 °C in band 15 with 3 mA and a 48 µm pair, because the coil's parallel resistance falls to about 245 Ω at 2.2 GHz. The tail was raised to 4.5 mA and the pair to 192 µm, and the varactor fingers were narrowed. The worst small-signal loop gain is now 2.35.
- The `cap_var_lvt` curve shifts by ±0.112 V at ss and ff. The slices now use `cap_var_hvt`, which shifts by ±0.074 V.
- Varactor fingers 5 µm wide had a Q of about 8 in accumulation and were a large part of the tank loss. Fingers of 2 µm give a Q of about 12.
- PMOS pull-ups on the bank plates would forward-bias their drain junctions at the top of the swing. The plates are biased through `res_high_po` resistors from the inverted bit instead.
- The larger swing smeared the varactor's C-V curve and shrank the span from 136 to 86 MHz. The varactor area was raised by 1.4 and the bias taps were spaced 0.28 V apart, which brought the span back to 135 MHz at tt.

## Bias and vcal

- A replica of the tank's common mode plus a fixed offset missed the varactor midpoint by about ±80 mV over corners, because the midpoint follows vdd and the varactor's own process shift is invisible at DC. `vcal` is now (20/23)·vdd minus the replica voltage, which lands within 8 mV of the midpoint at tt, ss and ff.
- A regular `pfet_01v8` needs 1.4 V of gate drive at L = 2 µm, so the reference's pass gate sat at 0.39 V and the opamp had no room. The PMOS mirror uses `pfet_01v8_lvt`.
- The first cascoded sinks fell out of saturation with a low-sitting diode load. They became wide-swing cascodes with 0.25 V on the bottom devices.
- Start-up sensed the NMOS mirror gate and let go too early, so a restart took 0.9 µs. It now senses the reference resistor's voltage, and a restart takes 40 to 90 ns.
- The reference resistor's unit differed in width from the loop resistor's, so head resistance moved their ratio by ±1 % over corners. Both are built from the same unit now.
- The preset step coupled through the `vcal` buffer's tail into the shared mirror gate and moved every output by about 10 %. The buffer tail has its own diode.
- The NMOS-input `vcal` buffer's tail went into triode near 0.75 V. It has a PMOS input pair.
- Summing inside the 51 pF buffer halved its bandwidth and preset settling at ss took over 900 ns. A small summing amplifier now sits ahead of a unity-gain buffer.

## Detector

- Pass-gate FETs had drain and gate swapped, so the complement node sat at mid-rail and the pulses were 1 ns wide. The pin order was corrected.
- The flop output drove the pass gate and the 3 µm driver directly, which gave reset pulses of about 1 ns. An output buffer was added and the clear path became one AOI21.
- `fb` clocked three flops against one on `ref`, so the buffer edge on `fb` was slower and the UP and DN widths differed by 55 ps in lock. The sample flops are clocked through two inverters and `ref` carries a dummy inverter.
- A minimum-size NOR turned the 240 ps UP pulse into a 120 ps clear of the sample flops, and `hold` did not fall when `ref` returned. The NOR was widened.
- Slow buffer edges shrank short pulses more than long ones, which gave a 21 ps transfer error at 1 ns. The output buffer was doubled (now 14 ps).

## Dividers and output buffer

- The second CML stage stuck at its balanced point because its hold pair matched the sense pair and its loop gain was about 1.2. The hold pair is twice the sense pair.
- At 0.55 and 0.35 mA the first CML stage free-ran at 5.7 GHz and failed to divide 0.2 V inputs. The currents were cut to 0.3 and 0.2 mA, and the stage now free-runs near 2.6 GHz and divides down to 0.1 V per side.
- A perfectly symmetric CML divider has nothing to move it off its DC point in a noiseless simulation. Each master has one load 1 % longer.
- A scripted edit duplicated a `.subckt` and ngspice silently used the first copy. The file was repaired, with one definition per name.
- A `pfet_01v8` diode of W = 4, L = 1 put the divider's `ib` pin 1.37 V below vdd, too low for the bias cell's sinks. It became a `pfet_01v8_lvt` of W = 8, L = 1.
- A single self-biased input stage in `outbuf` gave 45.2 % duty at ss with 0.25 V inputs and a 20 mV offset. A second AC-coupled self-biased stage holds the worst case at 52.0 %.
- The first `outbuf` inverter stopped toggling at ss with 0.2 V inputs because the cross-coupled pairs held their state. The first two inverters were enlarged.
- A Miller feedback resistor across each TSPC input inverter would have been over 300 µm of `res_high_po`. The inverters are biased from a replica inverter through 41 kΩ resistors instead.

## Charge pump and loop filter

- A plain five-transistor replica buffer collapsed the replica node to 0.1 V, because it cannot source the whole pump current while both currents are steered into it. The buffer has a class-AB output stage with a floating control.
- A regular `pfet_01v8` has a threshold near 1.0 V, so the pump's `ib` pin sat 1.2 V below vdd and PMOS input pairs had no range. The PMOS side uses `pfet_01v8_lvt`.
- Regular-threshold bypass gates in the resistor ladder reached 1.1 kΩ at mid-rail. They are wider LVT gates of about 55 Ω.
- A cascode for each DAC bit put about 1 pF on the switched nodes, which did not settle within a 200 ps pulse. One shared cascode per side keeps them small.
- The PMOS source sat close to triode and the UP current sloped by about 4 µA/V with `vctrl`. The PMOS unit was widened and its cascode lengthened.
- One buffer driving `dn` of two pumps in the testbench skewed `dn` against `up`. Each pump instance has its own buffer.
- Equal UP and DN pulses still leave +2 to +8 fC per cycle in the pump's testbench, which the settling runs show as a static phase error of -25 to -38 ps. The cause is not found yet, and the static phase error row waits for the detector bench.

## Benches

- The oscillator bench stopped on its first deck with "Error: ... out of range for cosh". The kit's varactor model evaluates cosh() on wild Newton steps of the operating point, ngspice rejects the step and converges. The bench lets exactly that message through and still stops on any other error line.
- A whole transistor loop costs about 22 ms of CPU per time step at 7.8 ps, so 3 µs would take about 2.5 hours. The loop bench uses the two-run form: a settling run with the oscillator and dividers fitted to the transistor oscillator, and a ten-cycle run of every block on transistors.
- The behavioural loop dithered by about ±5 ps per cycle at ngspice's default `trtol`, which is numerical. The behavioural deck runs at `trtol` = 1.
- Releasing the detector on the same reference edge as the divider let the detector count that edge with no `fb` partner, and the loop slipped a cycle. The detector is released on the falling reference edge between.
- In the bring-up runs, including a transistor block's file after the behavioural blocks changed nothing, because ngspice keeps the first of two subcircuits of one name. The bring-up script writes a copy of the behavioural blocks without the swapped one.
- Started from `uic`, the oscillator's tail gate filter began above vdd and the tank died within 10 ns. The oscillator's bring-up run starts from its operating point with the control voltage and a tank kick held.
- The bring-up scripts first read their model header and ngspice start-up file from an uncommitted folder, so they could not run on a clean clone. Both now come from `bench/corner.py`.

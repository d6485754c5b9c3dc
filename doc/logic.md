# Control logic

The control logic `alric_ctrl` is not written yet. It will be synthesisable SystemVerilog clocked by `ref` (80 MHz) and `fb`, with a start-up sequencer, the four-step band search, lock and reference monitors, a register block and the relock path that keeps the band. This page holds the rules that the circuits and benches already assume, so that the logic is built to them.

## Loop release

The divider and detector are released in two steps. `div_rst_n` rises on a reference edge, and the TSPC divider's reset state puts its first `fb` edge one reference period later (8 cycles of its 640 MHz input, 12.36 ns at tt in the divider's testbench, spread ±0.7 ns over the input's phase). `pfd_rst` falls on the falling reference edge between, so the detector's first comparison pairs that `fb` edge with the next reference edge. A detector released on the same edge as the divider can count a reference edge that has no `fb` partner and turn a 0.7 ns lag into an 11.8 ns lead. Relock must be simulated over several phases of the unreset 640 MHz clock.

## Lock detection

`lock` is taken from the phase, not from counts. It is set after many consecutive reference cycles whose `up` and `dn` pulses are short, and cleared on repeated long pulses or a cycle slip. A count of `fb` against `ref` over 32 cycles cannot tell a loop stuck 44 MHz off (1.7 %) from a locked one. The logic bench must include a loop held 5 MHz off.

## Reference monitor

While the bias settles and the band search runs, the pump is off, so `ref_monitor` must see 64 `fb` cycles with no change of the divided reference before it sets `ref_lost`. With four cycles, a 20 MHz reference is flagged as lost between every pair of its toggles and the search restarts for ever. The logic bench must include a 20 MHz reference, which must end in `cal_fail`.

"""Charge bench: the drawn pump's static phase error and its charge per pulse."""

import os

from decks import PULSE_WIDTHS, pfd_ports
from measure import zero_crossing
from runs import band_lock_point, offset_sweep, pulse_charges
from simulation import ROOT, Corner

# the blocks around the pump, from their schematics
NEIGHBOURS = ("pfd", "loopfilter", "bias", "vco", "cml_div4", "tspc_div8", "outbuf")


def run():
    corner = Corner()
    # one netlist with the neighbours, because the oscillator's decks look for its core there
    joined = corner.folder / "cells_with_neighbours.spice"
    joined.write_text("\n".join([corner.netlist.read_text()]
                                + [(ROOT / f"circuits/{cell}.spice").read_text() for cell in NEIGHBOURS]))
    corner.netlist = joined
    os.environ["SIGNOFF_NETLIST"] = str(joined)
    ports = pfd_ports(joined)
    point = band_lock_point(corner)
    _, offsets, charges, _ = offset_sweep(corner, point, ports)
    static = zero_crossing(offsets, charges)
    ratios, currents = pulse_charges(corner, point["lock"])

    figures = {
        "static_error_ps": abs(static) * 1e12,
        "static_offset_ps": static * 1e12,
        "lock_band": point["band"],
        "lock_vctrl_v": point["lock"],
    }
    for (direction, code), pulses in ratios.items():
        figures[f"{direction}{code}_ua"] = abs(currents[direction, code]) * 1e6
        for width, ratio in pulses:
            nominal = min(PULSE_WIDTHS, key=lambda value: abs(value - width))
            figures[f"{direction}{code}_{nominal * 1e12:.0f}ps_ratio"] = ratio
    figures["tuning_drift_mhz"] = corner.worst_drift() / 1e6
    figures["bench_cpu_s"] = corner.cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: static_error_ps is fb - ref at zero net charge per cycle, in magnitude, from open-loop runs of the "
          "detector's and the loop filter's schematics with this netlist's pump at the lock voltage of the band that "
          "the search picks on the oscillator's schematic, at the registers' reset codes")
    print("note: *_ratio is the charge of one UP or DN pulse into vctrl held at the lock voltage, with the replica "
          "input held there too, over Icp times the pulse's width at the pump's pins; Icp is read at the end of a "
          "20 ns pulse of the same pump")

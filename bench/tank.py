"""Tank bench: the oscillator core's highest frequency and the wiring capacitance on its tank nodes."""

import re

from decks import CONTROL_MARGIN
from measure import MeasurementError
from runs import run_oscillator
from simulation import ROOT, Corner

TANK_NODES = ("lp", "ln")
# the core's bias and the stages on its tank, from their schematics
LOADS = ("bias", "cml_div4", "tspc_div8", "outbuf")
VALUE = re.compile(r"^([-+]?\d+(\.\d*)?([eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def capacitor_value(text):
    """A SPICE capacitor value in F, with the usual scale suffixes."""
    match = VALUE.match(text.lower())
    if not match or match.group(4)[:1] not in SCALE:
        raise MeasurementError(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(4)[:1]]


def wiring_capacitance(netlist, cell, nodes=TANK_NODES):
    """Total capacitance of the plain capacitors in `cell` on each of `nodes`, in F.

    A capacitor between two of the nodes counts on both.
    """
    body, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif key == ".ends" and inside:
            break
        elif inside and key.startswith("c"):
            body.append(words)
    else:
        if not inside:
            raise MeasurementError(f"the netlist has no subcircuit {cell}")
        raise MeasurementError(f"subcircuit {cell} has no .ends")
    totals = {node: 0.0 for node in nodes}
    for words in body:
        if len(words) < 4:
            raise MeasurementError(f"capacitor line {' '.join(words)!r} is short")
        value = capacitor_value(words[3])
        for node in nodes:
            if node in (words[1].lower(), words[2].lower()):
                totals[node] += value
    return totals


def run():
    corner = Corner()
    corner.schematics = [ROOT / f"circuits/{cell}.spice" for cell in LOADS]
    top = round(corner.vdd - CONTROL_MARGIN, 4)
    point = run_oscillator(corner, 0, top, name="tank_b0_top")
    wiring = wiring_capacitance(corner.netlist.read_text(), "vco")
    print(f"fmax_ghz = {point['frequency'] / 1e9:.6g}")
    print(f"band0_top_vctrl_v = {top:.6g}")
    for node, value in wiring.items():
        print(f"{node}_wiring_ff = {value * 1e15:.6g}")
    print(f"tank_wiring_difference_ff = {(wiring['lp'] - wiring['ln']) * 1e15:.6g}")
    print(f"tuning_drift_mhz = {point['drift'] / 1e6:.4g}")
    print("note: fmax_ghz is band 0 with vctrl at vdd - 0.4 V on the settled oscillator, with the coil's pi model, "
          "and the schematics of the bias cell, the dividers and the output buffer; *_wiring_ff sum the wiring capacitors of the oscillator "
          "core's netlist on each tank node")

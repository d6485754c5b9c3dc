"""Tests of the tank bench's wiring capacitance."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

from measure import MeasurementError  # noqa: E402
from tank import capacitor_value, wiring_capacitance  # noqa: E402

NETLIST = """* two cells
.subckt other lp ln
C1 lp 0 1p
.ends
.subckt vco vdd vss lp ln lct
X1 lp ln vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Cw0 lp vss 2.5e-15
Cw1 ln vss 4f
Cw2 lp ln 1.0e-15
Cw3 lct vss 9f
.ends vco
"""


def test_wiring_known_answer():
    totals = wiring_capacitance(NETLIST, "vco")
    assert totals["lp"] == pytest.approx(3.5e-15)
    assert totals["ln"] == pytest.approx(5.0e-15)


def test_wiring_sides_not_swapped():
    swapped = NETLIST.replace("Cw0 lp", "Cw0 ln").replace("Cw1 ln", "Cw1 lp")
    totals = wiring_capacitance(swapped, "vco")
    assert totals["lp"] == pytest.approx(5.0e-15)
    assert totals["ln"] == pytest.approx(3.5e-15)


@pytest.mark.parametrize("text, value", [("2.5e-15", 2.5e-15), ("4f", 4e-15), ("1.5p", 1.5e-12), ("3fF", 3e-15)])
def test_capacitor_value(text, value):
    assert capacitor_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", [
    "* nothing\n",
    ".subckt vco lp ln\nCw0 lp 0 1f\n",
    ".subckt vco lp ln\nCw0 lp 0 lots\n.ends\n",
    ".subckt vco lp ln\nCw0 lp 0\n.ends\n",
])
def test_wiring_garbled(text):
    with pytest.raises(MeasurementError):
        wiring_capacitance(text, "vco")

"""Tests of the flattened schematic with extracted wiring."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))

from wired import NetlistError, wired  # noqa: E402

SCHEMATIC = """* cells
.subckt leg a b vss size=2
* inner device
XR a mid vss sky130_fd_pr__res_high_po w=0.35 l={size}
XC mid b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends leg
.subckt top vdd vss p n
XL1 p n vss leg size=7
XL2 n p vss leg
XM p n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
+ nf=2
.ends top
"""
EXTRACTED = """* top, extracted
.subckt top vdd vss p n
X0 p n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 n p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Cw0 p vss 2e-15
Cw1 xl1_mid xl2_mid 5e-16
.ends top
"""


def test_flattened_names_and_parameters():
    ports, devices, capacitors, total = wired(SCHEMATIC, "top", EXTRACTED)
    assert ports == ["vdd", "vss", "p", "n"]
    assert "Xl1_xr p xl1_mid vss sky130_fd_pr__res_high_po w=0.35 l=7" in devices
    assert "Xl2_xr n xl2_mid vss sky130_fd_pr__res_high_po w=0.35 l=2" in devices
    assert "Xl2_xc xl2_mid p sky130_fd_pr__cap_mim_m3_1 w=5 l=5" in devices
    assert "Xm p n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2" in devices
    assert len(devices) == 5
    assert capacitors == ["Cw0 p vss 2e-15", "Cw1 xl1_mid xl2_mid 5e-16"]
    assert total == pytest.approx(2.5e-15)


@pytest.mark.parametrize("extracted", [
    EXTRACTED.replace("xl2_mid", "xl3_mid"),
    EXTRACTED.replace(".subckt top vdd vss p n", ".subckt top vdd vss n p"),
    EXTRACTED.replace("Cw0 p vss 2e-15", "Cw0 p vss"),
    EXTRACTED.replace("2e-15", "two"),
    EXTRACTED.replace(".ends top\n", ""),
    EXTRACTED.replace("subckt top", "subckt other"),
])
def test_garbled_extraction_fails(extracted):
    with pytest.raises((NetlistError, ValueError)):
        wired(SCHEMATIC, "top", extracted)


def test_unknown_model_fails():
    with pytest.raises(NetlistError):
        wired(SCHEMATIC.replace("leg size=7", "limb size=7"), "top", EXTRACTED)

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


UNITS = """* two alike units in parallel
.subckt unit p n sel vss
XCP p plate_p sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XCN n plate_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XSW plate_p sel plate_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4
.ends unit
.subckt bank p n sel vss
XB0 p n sel vss unit
XB1 p n sel vss unit
.ends bank
"""
# Magic leaves the plates of alike units unnamed; the switch fingers join b with c and a with d
UNITS_EXTRACTED = """* bank, extracted
.subckt bank p n sel vss
X0 p net_b sky130_fd_pr__cap_mim_m3_1 l=6.5 w=6.5
X1 n net_c sky130_fd_pr__cap_mim_m3_1 l=6.5 w=6.5
X2 p net_a sky130_fd_pr__cap_mim_m3_1 l=6.5 w=6.5
X3 n net_d sky130_fd_pr__cap_mim_m3_1 l=6.5 w=6.5
X4 net_b sel net_c vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X5 net_c sel net_b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X6 net_a sel net_d vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
Cw0 net_b net_c 1e-16
Cw1 net_a net_d 2e-16
Cw2 net_d vss 3e-16
.ends bank
"""


def test_alike_units_keep_their_pairs():
    _, _, capacitors, _ = wired(UNITS, "bank", UNITS_EXTRACTED)
    first, second, ground = (line.split() for line in capacitors)
    for words in (first, second):
        units = {node.split("_plate")[0] for node in words[1:3]}
        assert len(units) == 1 and {node.split("_plate")[1] for node in words[1:3]} == {"_p", "_n"}
    assert ground[1].endswith("_plate_n") and ground[1].split("_plate")[0] == second[1].split("_plate")[0]


def test_unnamed_net_without_a_match_fails():
    odd = UNITS_EXTRACTED.replace("X6 net_a sel net_d", "X6 net_a vss net_d")
    with pytest.raises(NetlistError):
        wired(UNITS, "bank", odd)


def test_shorted_dummies_are_left_out():
    """A dummy finger with every terminal on one rail is in the extraction only; it names nothing and is dropped."""
    dummies = UNITS_EXTRACTED.replace("Cw0 ", "X7 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\nCw0 ")
    _, devices, capacitors, _ = wired(UNITS, "bank", dummies)
    assert len(devices) == 6
    assert capacitors == wired(UNITS, "bank", UNITS_EXTRACTED)[2]

import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import decks  # noqa: E402
from decks import clock_source, pfd_ports  # noqa: E402
from measure import MeasurementError, crossings  # noqa: E402
from simulation import code_bits  # noqa: E402

PS = 1e-12
PERIOD = 12.5e-9


def test_pfd_ports(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* cells\n.subckt pfd_inv in out vdd vss wn=0.42\n.ends\n"
                    ".SUBCKT pfd vdd vss ref fb rst arm up upb dn dnb hold wide late\n.ends\n")
    ports = pfd_ports(path)
    assert ports[5] == "arm" and ports[-1] == "late"


@pytest.mark.parametrize("text", [
    "* nothing here\n",
    ".subckt pfd vdd vss ref fb rst up upb dn dnb hold wide\n.ends\n",
    ".subckt pfd vdd vss ref fb rst up upb dn dnb hold wide arm late\n.ends\n",
    ".subckt pfd vdd vss fb ref rst arm up upb dn dnb hold wide late\n.ends\n",
])
def test_pfd_ports_garbled(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        pfd_ports(path)


class Netlist:
    def __init__(self, path):
        self.netlist = path


DIVIDER = """.subckt tspc_div8 vdd vss inp inn rst_n fb
Xstage3 vdd vss q2 rst rst_n_late q3 tspc_div8_stage
Xbuf1 vdd vss q3 q3b tspc_div8_inv wn=0.42 wp=0.84
Xbuf2 vdd vss q3b fb tspc_div8_inv wn=1 wp=2
Cw_q3 q3 vss 1f
Cw_fb fb vss 3f
.ends tspc_div8
"""


def test_divider_output_lines(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(DIVIDER)
    lines = decks.divider_output_lines(path, "fb_stage", "fb")
    assert lines == ["Xdivider_buf1 vdd 0 fb_stage fb_inner tspc_div8_inv wn=0.42 wp=0.84",
                     "Xdivider_buf2 vdd 0 fb_inner fb tspc_div8_inv wn=1 wp=2",
                     "Cdivider_w_q3 fb_stage 0 1f", "Cdivider_w_fb fb 0 3f"]


@pytest.mark.parametrize("text", [
    "* no divider\n",
    DIVIDER.replace("Xbuf2 vdd vss q3b fb", "Xbuf2 vdd vss q3b fbx"),
    DIVIDER.replace("Cw_q3 q3 vss 1f", "Xextra vdd vss q2 fb tspc_div8_inv"),
    DIVIDER.replace("rst_n fb\n", "rst_n fbout\n", 1),
])
def test_divider_output_lines_garbled(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        decks.divider_output_lines(path, "fb_stage", "fb")


def test_detector_instance_disarms_the_sampler(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt pfd vdd vss ref fb rst arm up upb dn dnb hold wide late\n.ends\n")
    line, wide = decks.detector_instance(Netlist(path), "pfd", "ref", "fb", "lo", "pfd_")
    assert line == "Xpfd vdd 0 ref fb lo lo pfd_up pfd_upb pfd_dn pfd_dnb pfd_hold pfd_wide pfd_late pfd"
    assert wide


def test_release_lines_raise_div_rst_n_half_a_period_before_the_release():
    class Corner:
        vdd = 1.8
    released = decks.RELEASED
    lines = decks.release_lines(Corner(), 0.0, released)
    source = next(line for line in lines if line.startswith("Vdiv_release "))
    points = np.array(source[source.index("PWL(") + 4:-1].split(), dtype=float).reshape(-1, 2)
    rise = points[np.argmax(points[:, 1] > 0.9), 0] - 50e-12
    assert rise == pytest.approx(released - PERIOD / 2, abs=1e-15)
    assert (rise - decks.GRID_START) / PERIOD % 1 == pytest.approx(0.5, abs=1e-9)
    shifted = decks.release_lines(Corner(), 0.3e-9, released)
    source = next(line for line in shifted if line.startswith("Vdiv_release "))
    points = np.array(source[source.index("PWL(") + 4:-1].split(), dtype=float).reshape(-1, 2)
    assert points[np.argmax(points[:, 1] > 0.9), 0] - 50e-12 == pytest.approx(rise + 0.3e-9, abs=1e-15)


def test_retime_lines_use_the_kit_flop_pin_order():
    line, = decks.retime_lines("ref", "div_rst_n", "div_release_n")
    assert line.split() == ["Xretime", "ref", "div_rst_n", "0", "0", "vdd", "vdd", "div_release_n",
                            "sky130_fd_sc_hd__dfxtp_1"]


def test_phase_length_from_band_search(tmp_path):
    path = tmp_path / "band_search.sv"
    path.write_text("module band_search;\n  localparam int SETTLE_CYCLES = 4;\n  localparam int PHASE_LENGTH = 24;\n")
    assert decks.phase_length(path) == 24
    path.write_text("module band_search;\n  localparam int SETTLE_CYCLES = 4;\n")
    with pytest.raises(MeasurementError):
        decks.phase_length(path)


@pytest.mark.parametrize("text", [
    "  localparam int PHASE_LENGTH = 2 * M;\n",
    "  localparam int PHASE_LENGTH = 16;\n  localparam int PHASE_LENGTH = 32;\n",
    "  localparam int PHASE_LENGTH = 1;\n",
    "  parameter PHASE_LENGTH = 16;\n",
])
def test_garbled_phase_length_fails(tmp_path, text):
    path = tmp_path / "band_search.sv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        decks.phase_length(path)


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(MeasurementError):
        decks.phase_length(tmp_path / "band_search.sv")
    with pytest.raises(MeasurementError):
        decks.bias_cycles(tmp_path / "sequencer.sv")


def test_bias_cycles(tmp_path):
    path = tmp_path / "sequencer.sv"
    path.write_text("  localparam int BIAS_CYCLES = 56;\n  localparam int RETURN_CYCLES = 4;\n")
    assert decks.bias_cycles(path) == 56
    path.write_text("  localparam int RETURN_CYCLES = 4;\n")
    with pytest.raises(MeasurementError):
        decks.bias_cycles(path)


def test_clock_source_edges():
    edges = 5e-9 + PERIOD * np.arange(3) + np.array([0, -20, 60]) * PS
    line = clock_source("fb", edges, 1.8)
    points = np.array(line[line.index("PWL(") + 4:-1].split(), dtype=float).reshape(-1, 2)
    t = np.linspace(0, points[-1, 0], 200001)
    wave = np.interp(t, points[:, 0], points[:, 1])
    assert crossings(t, wave, 0.9, "rise") == pytest.approx(edges, abs=0.1 * PS)
    assert np.diff(crossings(t, wave, 0.9, "fall") - crossings(t, wave, 0.9, "rise")) == pytest.approx(0, abs=0.1 * PS)


ACQUISITION = decks.ACQUISITION
VDD = 1.8


def test_acquisition_schedule():
    assert ACQUISITION == (81, (63, 13), (38, 16))
    assert decks.checked_schedule(ACQUISITION) == ACQUISITION


def test_switch_back_is_a_falling_reference_edge_81_periods_after_release():
    when = decks.switch_back(ACQUISITION)
    assert when == pytest.approx(1061.25e-9, abs=1e-15)
    assert (when - decks.GRID_START) / PERIOD % 1 == pytest.approx(0.5, abs=1e-9)
    assert decks.switch_back(decks.STATIC_CODES) == pytest.approx(48.75e-9, abs=1e-15)


@pytest.mark.parametrize("schedule", [
    (-1, (63, 13), (38, 16)),
    (80.0, (63, 13), (38, 16)),
    (True, (63, 13), (38, 16)),
    (80, (64, 13), (38, 16)),
    (80, (63, 32), (38, 16)),
    (80, (63, 13), (38, -1)),
    (80, (63,), (38, 16)),
    (80, (63, 13.0), (38, 16)),
    (80, (63, 13)),
    None,
    "80 63 13 38 16",
])
def test_garbled_schedule_fails(schedule):
    with pytest.raises(MeasurementError):
        decks.checked_schedule(schedule)
    with pytest.raises(MeasurementError):
        decks.code_lines(schedule, VDD)


def driven(lines):
    """{net: (level before, level after, edge start, edge end)} of the code sources and their buffers."""
    sources = {}
    for line in lines:
        match = re.fullmatch(r"V(\w+)_source \1_source 0 PWL\(0 (\S+) (\S+) (\S+) (\S+) (\S+)\)", line)
        if match:
            net, first, start, held, end, last = match.groups()
            assert float(first) == float(held)
            sources[net] = (float(first), float(last), float(start), float(end))
    nets = {}
    for line in lines:
        match = re.fullmatch(r"X(\w+)_buffer (\w+)_source 0 0 vbench vbench (\w+) sky130_fd_sc_hd__buf_2", line)
        if match:
            assert match.group(1) == match.group(2) == match.group(3)
            nets[match.group(3)] = sources.pop(match.group(2))
    assert not sources
    return nets


def codes_of(lines, nets):
    """Codes before and after the switch, and the edge times of every switched bit."""
    levels = {"hi": (VDD, VDD), "lo": (0.0, 0.0)}
    switched = driven(lines)
    levels.update({net: level[:2] for net, level in switched.items()})
    bits = [levels[net] for net in nets.split()]
    before, after = (sum(1 << bit for bit, level in enumerate(bits) if level[which] > VDD / 2) for which in (0, 1))
    return before, after, [level[2:] for level in switched.values()]


def test_code_lines_drive_the_window_then_the_registers_codes():
    lines, pump, resistor = decks.code_lines(ACQUISITION, VDD)
    assert len(pump.split()) == 6 and len(resistor.split()) == 5
    when = decks.switch_back(ACQUISITION)
    pump_before, pump_after, edges = codes_of(lines, pump)
    resistor_before, resistor_after, _ = codes_of(lines, resistor)
    assert (pump_before, pump_after) == (63, 38)
    assert (resistor_before, resistor_after) == (13, 16)

    # a buffer for each filter bit that switches, one for the pump's falling bits
    assert sorted(driven(lines)) == ["icp_falling", "rsel0", "rsel2", "rsel3", "rsel4"]
    assert pump == "icp_falling hi hi icp_falling icp_falling hi"
    assert resistor == "rsel0 lo rsel2 rsel3 rsel4"
    for start, end in edges:
        assert start == pytest.approx(when - 50e-12, abs=1e-15)
        assert end == pytest.approx(when + 50e-12, abs=1e-15)


def test_code_lines_follow_a_swapped_schedule():
    swapped = decks.CodeSchedule(ACQUISITION.cycles, (38, 16), (63, 13))
    lines, pump, resistor = decks.code_lines(swapped, VDD)
    assert codes_of(lines, pump)[:2] == (38, 63)
    assert codes_of(lines, resistor)[:2] == (16, 13)
    assert pump == "icp_rising hi hi icp_rising icp_rising hi"
    assert driven(lines)["rsel4"][:2] == (VDD, 0.0)
    assert driven(lines)["rsel0"][:2] == (0.0, VDD)


def test_static_codes_use_the_tie_cells_alone():
    lines, pump, resistor = decks.code_lines(decks.STATIC_CODES, VDD)
    assert lines == []
    assert pump == code_bits(38, 6) and resistor == code_bits(16, 5)


def test_code_lines_follow_a_shifted_reference():
    lines, pump, _ = decks.code_lines(ACQUISITION, VDD, decks.RELEASED - 1e-9)
    start = codes_of(lines, pump)[2][0][0]
    assert start == pytest.approx(decks.switch_back(ACQUISITION) - 1e-9 - 50e-12, abs=1e-15)


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan"), "1.8"])
def test_code_lines_need_a_supply(vdd):
    with pytest.raises(MeasurementError, match="supply"):
        decks.code_lines(ACQUISITION, vdd)


def test_log_errors_pass_only_the_varactor_overflow():
    from simulation import bad_lines
    log = "\n".join([
        " Reference value :  1.00000e+03Error: -711.98 out of range for cosh",
        "Error: -718.363 out of range for cosh",
        "    in line b.xvco.xv1.xvn.bcg",
        "Error: -3.58991e+307, -6.66667 out of range for *",
        "Note: Dynamic gmin stepping completed",
    ])
    assert bad_lines(log) == []
    for line in ("Error: -3.58991e+307 out of range for *", "Error: 1, 2 out of range for /",
                 "Error: singular matrix", "doAnalyses: TRAN:  Timestep too small", "Error: 1, 2 out of range for cosh",
                 " Reference value :  6.30957e+08Error: singular matrix"):
        assert bad_lines(f"Note: fine\n{line}\n") == [line]


# inner nets of the oscillator core

def test_inner_separator_schematic_and_flat(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt vco_slice lp ln vctrl bias vss count=10\n.ends\n"
                         ".subckt vco vdd vss lp ln\nXV1 lp ln vctrl tap1 vss vco_slice count=36\n.ends\n")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt vco vdd vss lp ln\nXv1_xcp lp xv1_gate_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27\n.ends\n")
    assert decks.inner_separator(str(schematic)) == "."
    assert decks.inner_separator(str(flat)) == "_"
    lines = decks.settled_start_lines(netlist=str(flat))
    assert any("xvco.xv1_gate_p" in line for line in lines)
    assert any("xvco.xb3_7_plate_n" in line for line in lines)
    assert not any("xvco.xv1.gate_p" in line for line in lines)


@pytest.mark.parametrize("text", ["* nothing\n", ".subckt vco vdd vss lp ln\nXM1 lp ln vss vss nfet\n.ends\n"])
def test_inner_separator_garbled(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(decks.SimulationError):
        decks.inner_separator(str(path))


def test_inner_separator_missing(tmp_path):
    with pytest.raises(decks.SimulationError):
        decks.inner_separator(str(tmp_path / "none.spice"))

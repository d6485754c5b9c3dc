import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import characterise
import divider
from divider import (SETTLING_CYCLES, WINDOW_CYCLES, Division, check_division, division_from_file,
                     rising_edges, search_edge)
from measure import MeasurementError

FREQUENCY = 3e9
PERIOD = 1 / FREQUENCY
VDD = 1.8
MHZ = 1e6
GHZ = 1e9


def clock(t, period, low, high, delay=0.0, rise=0.1):
    """Trapezoid clock between low and high with its rising midpoint at delay, edges a fraction rise of the period."""
    phase = np.mod((t - delay) / period + rise / 2, 1.0)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - 0.5) / rise, 0, 1)
    return low + (high - low) * (up - down)


def record(divide, load_divide=None, points=50):
    """Differential output and fb of a chain dividing by divide and then by 8, sampled like the bench."""
    cycles = SETTLING_CYCLES + WINDOW_CYCLES + 1
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    load_divide = load_divide or 8 * divide
    differential = clock(t, divide * PERIOD, -0.45, 0.45, delay=0.3 * PERIOD)
    fb = clock(t, load_divide * PERIOD, 0.0, VDD, delay=1.7 * PERIOD)
    return t, differential, fb


def check(t, differential, fb):
    return check_division(t, differential, fb, PERIOD, SETTLING_CYCLES * PERIOD, WINDOW_CYCLES, VDD)


# edges

def test_edges_known_times():
    t = np.linspace(0, 10e-9, 10001)
    v = clock(t, 1e-9, -0.4, 0.4, delay=0.25e-9)
    edges = rising_edges(t, v, 0.0, 0.05)
    assert edges.size == 10
    assert edges[0] == pytest.approx(0.25e-9, abs=1e-13)
    assert np.diff(edges) == pytest.approx(np.full(9, 1e-9), rel=1e-6)


def test_edges_ignore_ripple_inside_band():
    t = np.linspace(0, 10e-9, 20001)
    v = clock(t, 1e-9, -0.4, 0.4, delay=0.25e-9, rise=0.8) + 0.03 * np.sin(2 * np.pi * 12e9 * t)
    assert rising_edges(t, v, 0.0, 0.05).size == 10
    assert rising_edges(t, v, 0.0, 0.01).size > 10


def test_edges_none_when_flat():
    t = np.linspace(0, 1e-9, 101)
    assert rising_edges(t, np.full(t.size, 0.02), 0.0, 0.05).size == 0


# division

def test_divide_by_four_passes():
    found = check(*record(4))
    assert found.passed
    assert (found.output_edges, found.load_edges) == (32, 4)
    assert found.ratio == 4
    assert found.swing == pytest.approx(0.9, rel=1e-3)


@pytest.mark.parametrize("divide, edges", [(2, 64), (3, 43), (5, 26), (8, 16)])
def test_other_divisions_fail(divide, edges):
    found = check(*record(divide))
    assert not found.passed
    assert found.output_edges in (edges - 1, edges)
    assert found.ratio == pytest.approx(divide, rel=0.05)


def test_swapped_outputs_still_divide():
    t, differential, fb = record(4)
    swapped = check(t, -differential, fb)
    assert swapped.passed
    assert (swapped.output_edges, swapped.load_edges) == (32, 4)


def test_three_five_pattern_fails():
    t, _, fb = record(4)
    # rising edges alternate 3 and 5 input cycles apart: 32 in the window, mean period 4
    rises = np.cumsum(np.tile([3, 5], 40)) * PERIOD + 0.3 * PERIOD
    last = rises[np.clip(np.searchsorted(rises, t, side="right") - 1, 0, None)]
    differential = np.where((t >= last) & (t - last < 1.5 * PERIOD), 0.45, -0.45)
    found = check(t, differential, fb)
    assert found.output_edges == 32
    assert not found.passed
    assert "period" in found.reason


def test_wrong_load_division_fails():
    found = check(*record(4, load_divide=16))
    assert found.output_edges == 32
    assert found.load_edges == 8
    assert not found.passed
    assert "fb" in found.reason


def test_no_output_fails():
    t, _, fb = record(4)
    found = check(t, np.full(t.size, 0.3), fb)
    assert not found.passed
    assert found.output_edges == 0
    assert found.ratio == np.inf


@pytest.mark.parametrize("garble", ["nan", "short_record", "cycles", "length"])
def test_division_garbled_input(garble):
    t, differential, fb = record(4)
    cycles = WINDOW_CYCLES
    if garble == "nan":
        differential[4000] = np.nan
    elif garble == "short_record":
        t, differential, fb = t[:5000], differential[:5000], fb[:5000]
    elif garble == "cycles":
        cycles = WINDOW_CYCLES + 4
    elif garble == "length":
        differential = differential[:-1]
    with pytest.raises(MeasurementError):
        check_division(t, differential, fb, PERIOD, SETTLING_CYCLES * PERIOD, cycles, VDD)


# waveform file

def write_record(path, t, outp, outn, fb):
    rows = np.column_stack([t, outp, outn, fb])
    path.write_text("\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_file_divides_by_four(tmp_path):
    t, differential, fb = record(4)
    path = tmp_path / "divide.txt"
    write_record(path, t, 1.5 + differential / 2, 1.5 - differential / 2, fb)
    found = division_from_file(path, FREQUENCY, VDD)
    assert found.passed and found.output_edges == 32


def test_file_missing(tmp_path):
    with pytest.raises(MeasurementError):
        division_from_file(tmp_path / "absent.txt", FREQUENCY, VDD)


@pytest.mark.parametrize("garble", ["text", "columns", "empty", "truncated"])
def test_file_garbled(tmp_path, garble):
    t, differential, fb = record(4)
    path = tmp_path / "divide.txt"
    write_record(path, t, 1.5 + differential / 2, 1.5 - differential / 2, fb)
    lines = path.read_text().splitlines()
    if garble == "text":
        lines[300] = "Error: timestep too small"
    elif garble == "columns":
        lines[300] = " ".join(lines[300].split()[:3])
    elif garble == "empty":
        lines = []
    elif garble == "truncated":
        lines = lines[:len(lines) // 2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        division_from_file(path, FREQUENCY, VDD)


# search

class Fake:
    """Pass or fail by a rule, counting the calls."""

    def __init__(self, rule):
        self.rule = rule
        self.calls = []

    def __call__(self, frequency):
        self.calls.append(frequency)
        return self.rule(frequency)


@pytest.mark.parametrize("edge", [2.31 * GHZ, 3.437 * GHZ, 3.45 * GHZ, 5.1 * GHZ])
def test_search_upwards(edge):
    fake = Fake(lambda f: f <= edge)
    found, failed = search_edge(fake, 2.2 * GHZ, 6 * GHZ, 0.25 * GHZ, 20 * MHZ)
    assert edge - 20 * MHZ <= found <= edge
    assert edge < failed <= found + 20 * MHZ
    assert len(fake.calls) == len(set(fake.calls))


@pytest.mark.parametrize("edge", [1.633 * GHZ, 1.95 * GHZ, 2.19 * GHZ])
def test_search_downwards(edge):
    fake = Fake(lambda f: f >= edge)
    found, failed = search_edge(fake, 2.2 * GHZ, 1.2 * GHZ, 0.25 * GHZ, 20 * MHZ)
    assert edge <= found <= edge + 20 * MHZ
    assert found - 20 * MHZ <= failed < edge


def test_search_stops_at_first_failure():
    # a gap from 2.9 to 3.0 GHz, passing again above it
    fake = Fake(lambda f: not 2.9 * GHZ <= f < 3.0 * GHZ)
    found, failed = search_edge(fake, 2.2 * GHZ, 6 * GHZ, 0.25 * GHZ, 20 * MHZ)
    assert 2.88 * GHZ <= found < 2.9 * GHZ
    assert max(fake.calls) == pytest.approx(2.95 * GHZ)


def test_search_all_pass():
    fake = Fake(lambda f: True)
    found, failed = search_edge(fake, 2.2 * GHZ, 6 * GHZ, 0.25 * GHZ, 20 * MHZ)
    assert found == pytest.approx(5.95 * GHZ)
    assert failed is None
    assert len(fake.calls) == 16


def test_search_start_fails():
    with pytest.raises(MeasurementError):
        search_edge(Fake(lambda f: f > 2.5 * GHZ), 2.2 * GHZ, 6 * GHZ, 0.25 * GHZ, 20 * MHZ)


@pytest.mark.parametrize("edge", [2.31 * GHZ, 3.437 * GHZ, 5.1 * GHZ, 9.87 * GHZ])
def test_search_side_by_side_upwards(edge):
    fake = Fake(lambda f: f <= edge)
    found, failed = search_edge(fake, 2.2 * GHZ, 16 * GHZ, 1 * GHZ, 20 * MHZ, workers=3)
    assert edge - 20 * MHZ <= found <= edge
    assert edge < failed <= found + 20 * MHZ
    assert len(fake.calls) == len(set(fake.calls))


@pytest.mark.parametrize("edge", [1.633 * GHZ, 2.19 * GHZ])
def test_search_side_by_side_downwards(edge):
    fake = Fake(lambda f: f >= edge)
    found, failed = search_edge(fake, 2.2 * GHZ, 1.2 * GHZ, 0.25 * GHZ, 20 * MHZ, workers=3)
    assert edge <= found <= edge + 20 * MHZ
    assert found - 20 * MHZ <= failed < edge


def test_search_side_by_side_takes_first_failure_of_a_batch():
    # a gap from 2.9 to 3.0 GHz, passing again above it: the pass at 3.2 GHz in the same batch
    # of coarse steps must not count
    fake = Fake(lambda f: not 2.9 * GHZ <= f < 3.0 * GHZ)
    found, failed = search_edge(fake, 2.2 * GHZ, 6 * GHZ, 0.25 * GHZ, 20 * MHZ, workers=3)
    assert 2.88 * GHZ <= found < 2.9 * GHZ
    assert 2.9 * GHZ <= failed < 3.0 * GHZ
    assert max(fake.calls) < 3.3 * GHZ


def test_search_side_by_side_all_pass():
    fake = Fake(lambda f: True)
    found, failed = search_edge(fake, 2.2 * GHZ, 6 * GHZ, 0.25 * GHZ, 20 * MHZ, workers=3)
    assert found == pytest.approx(5.95 * GHZ)
    assert failed is None


@pytest.mark.parametrize("workers", [0, -1, 1.5, True])
def test_search_bad_workers(workers):
    with pytest.raises(MeasurementError):
        search_edge(Fake(lambda f: True), 2.2 * GHZ, 6 * GHZ, 0.25 * GHZ, 20 * MHZ, workers=workers)


# whole bench on fake runs

class FakeCorner:
    cpu = 0.0


def fake_bench(monkeypatch, rule):
    monkeypatch.setattr(divider, "bias_current", lambda corner: 20e-6)

    def divide_at(corner, frequency, label, bias):
        if rule(frequency):
            return Division(32, 4, 4.0, 0.8, True, "")
        return Division(64, 8, 2.0, 0.3, False, "64 output edges in 128 input cycles")
    monkeypatch.setattr(divider, "Corner", FakeCorner)
    monkeypatch.setattr(divider, "divide_at", divide_at)


def printed(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines() if " = " in line and not line.startswith("note"))}


def test_bench_edges(monkeypatch, capsys):
    fake_bench(monkeypatch, lambda f: 1.5 * GHZ <= f <= 3.61 * GHZ)
    assert characterise.main(["characterise.py", "divider"]) == 0
    figures = printed(capsys.readouterr().out)
    assert 3.59 <= figures["fmax_ghz"] <= 3.61
    assert 1.5 <= figures["fmin_ghz"] <= 1.52
    assert figures["fail_division"] == 2
    assert figures["lowest_tried_ghz"] < 1.5


def test_bench_bottom_fails(monkeypatch, capsys):
    fake_bench(monkeypatch, lambda f: f > 2.3 * GHZ)
    assert characterise.main(["characterise.py", "divider"]) != 0
    output = capsys.readouterr()
    assert "fmax_ghz" not in output.out
    assert "error:" in output.err


# bias current from the operating point's log

def test_bias_current_known_answer(tmp_path):
    log = tmp_path / "bias_op.log"
    log.write_text("Note: no compatibility mode selected\n\ni(vdiv) = -2.01234e-05\n")
    assert divider.current_from_log(log) == pytest.approx(20.1234e-6)


@pytest.mark.parametrize("text", ["", "i(vdiv) = abc\n", "i(vdiv) = 2.0e-05\n",
                                  "i(vdiv) = -2e-05\ni(vdiv) = -2e-05\n", "i(vdiv) = -2e-03\n"])
def test_bias_current_garbled_or_wrong_sign_fails(tmp_path, text):
    log = tmp_path / "bias_op.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        divider.current_from_log(log)


def test_bias_current_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        divider.current_from_log(tmp_path / "absent.log")

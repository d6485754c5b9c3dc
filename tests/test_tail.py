"""Tests of the tail bench's measurements."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

from measure import MeasurementError  # noqa: E402
from tail import (  # noqa: E402
    SEQUENCER, cycle_average, largest_error, release_delay, restart_error_pct, sequencer_cycles, settling_time,
    swing_built,
)

SETTLED = 4.5e-3


def recovery(depth=0.05, tau=2e-6, restart=1e-6, stop=4e-6, step=1e-9):
    """Settled current until `restart`, then `depth` low, recovering with `tau`."""
    t = np.arange(0, stop, step)
    current = np.where(t < restart, SETTLED, SETTLED * (1 - depth * np.exp(-(t - restart) / tau)))
    return t, current


# sequencer cycles

def test_sequencer_cycles_from_the_logic():
    bias, align = sequencer_cycles()
    assert bias >= 1 and align >= 1
    assert release_delay(bias, align) == pytest.approx((bias + align + 1) * 12.5e-9)
    assert SEQUENCER.name == "sequencer.sv"


def test_sequencer_cycles_known_answer(tmp_path):
    path = tmp_path / "sequencer.sv"
    path.write_text("module s;\n  localparam int ALIGN_CYCLES = 4;\n  localparam int BIAS_CYCLES = 96;\nendmodule\n")
    assert sequencer_cycles(path) == (96, 4)
    assert release_delay(96, 4) == pytest.approx(101 * 12.5e-9)


@pytest.mark.parametrize("text", [
    "  localparam int ALIGN_CYCLES = 4;\n",
    "  localparam int BIAS_CYCLES = 64;\n  localparam int BIAS_CYCLES = 48;\n  localparam int ALIGN_CYCLES = 4;\n",
    "  localparam int BIAS_CYCLES = sixty;\n  localparam int ALIGN_CYCLES = 4;\n",
    "  localparam int BIAS_CYCLES = 0;\n  localparam int ALIGN_CYCLES = 4;\n",
])
def test_sequencer_cycles_fail_when_missing_or_garbled(tmp_path, text):
    path = tmp_path / "sequencer.sv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        sequencer_cycles(path)


def test_sequencer_cycles_fail_without_the_file(tmp_path):
    with pytest.raises(MeasurementError):
        sequencer_cycles(tmp_path / "absent.sv")


# error at the release

def test_restart_error_known_answer():
    # 5 % low at the restart, released 1 us later with tau = 2 us: 5 * exp(-0.5) = 3.033 % low
    t, current = recovery()
    error = restart_error_pct(t, current, 0.2e-6, 0.9e-6, 2e-6)
    assert error == pytest.approx(-5 * math.exp(-0.5), abs=0.01)


def test_restart_error_keeps_a_high_current_positive():
    t, current = recovery(depth=-0.03)
    assert restart_error_pct(t, current, 0.2e-6, 0.9e-6, 1e-6) == pytest.approx(3.0, abs=0.01)


def test_restart_error_sees_a_step_inside_the_window():
    t, current = recovery(depth=0.0)
    current = np.where((t > 2.3e-6) & (t < 2.4e-6), SETTLED * 1.04, current)
    assert restart_error_pct(t, current, 0.2e-6, 0.9e-6, 2e-6) == pytest.approx(4.0, abs=1e-6)
    # the same step after the window is not judged
    assert restart_error_pct(t, current, 0.2e-6, 0.9e-6, 1.2e-6) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("change", ["nan", "short", "backwards", "late_window", "settled_after_release", "negative"])
def test_restart_error_refuses_garbled_records(change):
    t, current = recovery()
    release = 2e-6
    settled_to = 0.9e-6
    if change == "nan":
        current[100] = np.nan
    elif change == "short":
        current = current[:-1]
    elif change == "backwards":
        t[200] = t[199]
    elif change == "late_window":
        release = 3.5e-6
    elif change == "settled_after_release":
        settled_to = 2.5e-6
    elif change == "negative":
        current = -current
    with pytest.raises(MeasurementError):
        restart_error_pct(t, current, 0.2e-6, settled_to, release)


# worst over the off times

def test_largest_error_in_both_orders():
    errors = {"0.5": 1.2, "1": -3.4, "3": 2.0, "10": 0.1}
    assert largest_error(errors) == ("1", -3.4)
    assert largest_error(dict(reversed(list(errors.items())))) == ("1", -3.4)
    assert largest_error({"0.5": -1.0, "1": 1.5}) == ("1", 1.5)
    assert largest_error({"1": 1.5, "0.5": -1.0}) == ("1", 1.5)


@pytest.mark.parametrize("errors", [{}, {"1": float("nan")}, {"1": 0.5, "3": float("inf")}])
def test_largest_error_refuses_empty_or_garbled(errors):
    with pytest.raises(MeasurementError):
        largest_error(errors)


# cold start

def test_settling_time_known_answer():
    # from 0 with tau = 100 ns after the enable at 100 ns: within 2 % after 100 ns * ln(50)
    t = np.arange(0, 2e-6, 0.1e-9)
    current = np.where(t < 100e-9, 0.0, SETTLED * (1 - np.exp(-(t - 100e-9) / 100e-9)))
    assert settling_time(t, current, 100e-9, SETTLED) == pytest.approx(100e-9 * math.log(50), abs=0.2e-9)


def test_settling_time_takes_the_last_entry():
    t = np.arange(0, 2e-6, 1e-9)
    current = np.full(t.size, SETTLED)
    current[t < 100e-9] = 0.0
    current[(t > 500e-9) & (t < 600e-9)] = SETTLED * 0.95
    assert settling_time(t, current, 100e-9, SETTLED) == pytest.approx(500e-9, abs=2e-9)


@pytest.mark.parametrize("change", ["unsettled", "start_outside", "mismatch", "settled_before"])
def test_settling_time_refuses(change):
    t = np.arange(0, 2e-6, 1e-9)
    current = np.where(t < 100e-9, 0.0, SETTLED)
    start = 100e-9
    if change == "unsettled":
        current = current * 0.9
    elif change == "start_outside":
        start = 3e-6
    elif change == "mismatch":
        current = current[1:]
    elif change == "settled_before":
        start = 500e-9
    with pytest.raises(MeasurementError):
        settling_time(t, current, start, SETTLED)


# running oscillator

def test_cycle_average_removes_the_ripple():
    t = np.arange(0, 100e-9, 1e-12)
    value = SETTLED * (1 + 0.3 * np.sin(2 * np.pi * 5e9 * t))
    averaged_t, averaged = cycle_average(t, value, 10e-9)
    assert averaged_t[0] >= 10e-9
    assert np.max(np.abs(averaged - SETTLED)) < 1e-4 * SETTLED


def test_swing_built_known_answer():
    # amplitude grows as 1 - exp(-t / 20 ns) from 50 ns: 90 % at 20 ns * ln(10) = 46 ns
    t = np.arange(0, 300e-9, 5e-12)
    amplitude = np.where(t < 50e-9, 1e-3, 0.8 * (1 - np.exp(-(t - 50e-9) / 20e-9)) + 1e-3)
    differential = amplitude * np.sin(2 * np.pi * 2.56e9 * t)
    assert swing_built(t, differential, 50e-9, 0.8) == pytest.approx(20e-9 * math.log(10), abs=0.5e-9)


def test_swing_built_fails_when_the_swing_stays_small():
    t = np.arange(0, 100e-9, 5e-12)
    with pytest.raises(MeasurementError):
        swing_built(t, 0.1 * np.sin(2 * np.pi * 2.56e9 * t), 10e-9, 0.8)

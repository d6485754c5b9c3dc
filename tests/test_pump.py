"""Tests of the pump bench's measurements."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

from measure import MeasurementError  # noqa: E402
from pump import mismatch_pct, worst_in_window  # noqa: E402


# mismatch

def test_mismatch_known_answer_and_sign():
    assert mismatch_pct(102e-6, 98e-6) == pytest.approx(4.0)
    assert mismatch_pct(98e-6, 102e-6) == pytest.approx(-4.0)


def test_mismatch_catches_half_current():
    # DN at half of UP is 66.7 %, far from a factor of 2 either way
    assert mismatch_pct(160e-6, 80e-6) == pytest.approx(200 / 3)


def test_mismatch_per_point():
    values = mismatch_pct([100e-6, 110e-6], [100e-6, 90e-6])
    assert values == pytest.approx([0.0, 20.0])


@pytest.mark.parametrize("up, dn", [
    ([1e-4, 1e-4], [1e-4]),
    ([], []),
    ([1e-4], [np.nan]),
    ([1e-4], [-1e-4]),
    ([0.0], [1e-4]),
])
def test_mismatch_refuses_garbled_currents(up, dn):
    with pytest.raises(MeasurementError):
        mismatch_pct(up, dn)


# worst over the lock voltages

def test_worst_keeps_sign_in_both_orders():
    voltages = np.linspace(0.5, 1.2, 8)
    values = np.array([0.1, -0.3, 0.2, 1.5, -0.4, -2.5, 0.0, 9.0])
    assert worst_in_window(voltages, values, 0.55, 1.15) == pytest.approx(-2.5)
    assert worst_in_window(voltages[::-1], values[::-1], 0.55, 1.15) == pytest.approx(-2.5)
    assert worst_in_window(voltages, -values, 0.55, 1.15) == pytest.approx(2.5)


def test_worst_leaves_points_outside_the_window():
    voltages = np.linspace(0.5, 1.2, 8)
    values = np.array([5.0, 0.1, 0.2, 0.3, 0.2, 0.1, 0.0, -7.0])
    assert worst_in_window(voltages, values, 0.55, 1.15) == pytest.approx(0.3)


@pytest.mark.parametrize("low, high", [(0.4, 1.0), (0.6, 1.3), (1.0, 0.8), (0.61, 0.62)])
def test_worst_refuses_a_window_outside_or_empty(low, high):
    with pytest.raises(MeasurementError):
        worst_in_window(np.linspace(0.5, 1.2, 8), np.zeros(8), low, high)


@pytest.mark.parametrize("voltages, values", [
    ([0.5, 1.0], [0.0]),
    ([0.5, np.nan, 1.2], [0.0, 0.0, 0.0]),
    ([0.5, 0.8, 1.2], [0.0, np.inf, 0.0]),
])
def test_worst_refuses_garbled_input(voltages, values):
    with pytest.raises(MeasurementError):
        worst_in_window(voltages, values, 0.6, 1.1)

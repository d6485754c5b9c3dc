import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

from measure import MeasurementError  # noqa: E402
import runs  # noqa: E402
import settled  # noqa: E402
from settled import band_step, bracket_zero, pull_low_target, window_figures  # noqa: E402

PS = 1e-12
FC = 1e-15
MHZ = 1e6
PERIOD = 12.5e-9
VDD = 1.71


# Band step and the pull range's low end

def test_band_step_known_answer():
    at_vcal = {0: 2.80e9, 3: 2.70e9, 15: 2.35e9}
    assert band_step(at_vcal) == pytest.approx(30 * MHZ, rel=1e-9)


@pytest.mark.parametrize("at_vcal", [{0: 2.35e9, 15: 2.80e9}, {0: 2.8e9}, {15: 2.35e9}, None, {0: np.nan, 15: 2.3e9}])
def test_band_step_bad_input(at_vcal):
    with pytest.raises(MeasurementError):
        band_step(at_vcal)


def test_pull_low_target_known_answer():
    assert pull_low_target(2.60e9, 30 * MHZ) == pytest.approx(2.55e9, rel=1e-12)
    # the step and the resolution both count once
    assert pull_low_target(2.60e9, 30 * MHZ, 10 * MHZ) == pytest.approx(2.56e9, rel=1e-12)


@pytest.mark.parametrize("values", [(2.6e9, -30e6), (2.6e9, 0.0), (np.nan, 30e6), (2.6e9, 30e6, -20e6)])
def test_pull_low_target_bad_input(values):
    with pytest.raises(MeasurementError):
        pull_low_target(*values)


# Windows of a settled run

def clock(t, edges):
    """A clock with 100 ps linear edges, rising at each edge and high for half a period."""
    times, levels = [0.0], [0.0]
    for edge in edges:
        times += [edge - 50 * PS, edge + 50 * PS, edge + PERIOD / 2 - 50 * PS, edge + PERIOD / 2 + 50 * PS]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(t, times, levels)


def settled_record(offset, charges, cycles=settled.CYCLES):
    """ref and fb at the reference rate, fb `offset` after ref, and one charge a cycle from the list."""
    t = np.linspace(0, runs.DETECTOR_START + (cycles + 0.5) * PERIOD, 200 * (cycles + 2) + 1)
    edges = runs.DETECTOR_START + PERIOD * np.arange(cycles + 1)
    wave = {"ref": clock(t, edges), "fb": clock(t, edges + offset), runs.SENSE: np.zeros_like(t)}
    step = t[1] - t[0]
    for cycle, edge in enumerate(edges[:-1]):
        wave[runs.SENSE][int(np.searchsorted(t, edge + 1e-9))] = charges[cycle] / step
    return t, wave


def test_window_figures_known_answer():
    # the charge falls from 3 fC to 1 fC over the run, so the two windows differ
    charges = np.linspace(3 * FC, 1 * FC, settled.CYCLES)
    t, wave = settled_record(40 * PS, charges)
    figures = window_figures(t, wave, VDD)
    assert figures["offset"] == pytest.approx(40 * PS, abs=0.5 * PS)
    assert figures["charge"] == pytest.approx(np.mean(charges[-settled.READ:]), rel=1e-6)
    assert figures["before"] == pytest.approx(np.mean(charges[-2 * settled.READ:-settled.READ]), rel=1e-6)


def test_window_figures_sign_of_the_offset():
    t, wave = settled_record(-25 * PS, np.full(settled.CYCLES, 2 * FC))
    assert window_figures(t, wave, VDD)["offset"] == pytest.approx(-25 * PS, abs=0.5 * PS)
    # ref and fb swapped read the opposite offset
    wave["ref"], wave["fb"] = wave["fb"], wave["ref"]
    assert window_figures(t, wave, VDD)["offset"] == pytest.approx(25 * PS, abs=0.5 * PS)


def test_window_figures_bad_records():
    t, wave = settled_record(10 * PS, np.full(settled.CYCLES, 2 * FC))
    with pytest.raises(MeasurementError):
        window_figures(t, wave, VDD, cycles=settled.CYCLES + 1)
    with pytest.raises(MeasurementError):
        window_figures(t, wave, VDD, read=settled.CYCLES)
    missing = {name: value for name, value in wave.items() if name != runs.SENSE}
    with pytest.raises((MeasurementError, KeyError)):
        window_figures(t, missing, VDD)
    garbled = dict(wave, fb=np.zeros_like(t))
    with pytest.raises(MeasurementError):
        window_figures(t, garbled, VDD)


# Bracketing the zero

def linear_pump(zero, gain=0.125 * FC / PS):
    calls = []

    def charge_at(offset):
        calls.append(offset)
        return gain * (offset - zero)
    return charge_at, calls


@pytest.mark.parametrize("zero", [57 * PS, -44 * PS, 12 * PS])
def test_bracket_zero_known_answer(zero):
    charge_at, calls = linear_pump(zero)
    offsets, charges, found = bracket_zero(charge_at)
    assert found == pytest.approx(zero, abs=1e-3 * PS)
    assert charges[0] <= 0 <= charges[-1]
    # a zero inside the first pair needs no more runs, one outside it needs one
    assert len(calls) == (2 if abs(zero) < 30 * PS else 3)


def test_bracket_zero_gives_up():
    charge_at, _ = linear_pump(5000 * PS, gain=1e-6 * FC / PS)

    def bent(offset):
        # the line's prediction always falls short
        return charge_at(offset) - 1e-3 * FC * abs(offset / PS) ** 0.5

    with pytest.raises(MeasurementError):
        bracket_zero(bent, rounds=2)


def test_bracket_zero_falling_charge_fails():
    charge_at, _ = linear_pump(10 * PS, gain=-0.125 * FC / PS)
    with pytest.raises(MeasurementError):
        bracket_zero(charge_at)

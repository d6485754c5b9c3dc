import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

from detector import (charge_from_voltage, charge_per_cycle, clock_source, fourier_component, local_gain,
                      pfd_ports, spur_dbc, value_at, zero_crossing)
from measure import MeasurementError, crossings

PS = 1e-12
FC = 1e-15
PERIOD = 12.5e-9
REFERENCE = 80e6


def pulse_train(charge, cycles=10, width=200 * PS, points=400):
    """Triangular current pulses of the given charge, one a period, 3 ns into each period."""
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = np.mod(t, PERIOD) - 3e-9
    shape = np.clip(1 - np.abs(phase - width / 2) / (width / 2), 0, None)
    return t, shape * 2 * charge / width


# charge per cycle from a current

def test_charge_from_current_known_answer():
    t, current = pulse_train(3 * FC)
    assert charge_per_cycle(t, current, 0.0, PERIOD, 8) == pytest.approx(3 * FC, rel=1e-3)


def test_charge_from_current_sign():
    t, current = pulse_train(-2 * FC)
    assert charge_per_cycle(t, current, PERIOD / 2, PERIOD, 6) == pytest.approx(-2 * FC, rel=1e-3)


@pytest.mark.parametrize("garble", ["nan", "short", "outside", "zero_cycles", "length"])
def test_charge_from_current_garbled(garble):
    t, current = pulse_train(3 * FC)
    start, cycles = 0.0, 8
    if garble == "nan":
        current[100] = np.nan
    elif garble == "short":
        t, current = t[:1], current[:1]
    elif garble == "outside":
        cycles = 11
    elif garble == "zero_cycles":
        cycles = 0
    elif garble == "length":
        current = current[:-1]
    with pytest.raises(MeasurementError):
        charge_per_cycle(t, current, start, PERIOD, cycles)


# charge per cycle from a voltage

def ramp_with_ripple(charge, capacitance, cycles=10, ripple=2e-3):
    t = np.linspace(0, cycles * PERIOD, cycles * 200 + 1)
    steps = charge / capacitance * t / PERIOD
    return t, 0.75 + steps + ripple * np.exp(-np.mod(t, PERIOD) / 4e-9)


def test_charge_from_voltage_known_answer():
    t, voltage = ramp_with_ripple(5 * FC, 50e-12)
    assert charge_from_voltage(t, voltage, 1e-9, PERIOD, 8, 50e-12) == pytest.approx(5 * FC, rel=1e-6)


def test_charge_from_voltage_sign():
    t, voltage = ramp_with_ripple(-1 * FC, 2e-12)
    assert charge_from_voltage(t, voltage, 0.0, PERIOD, 9, 2e-12) == pytest.approx(-1 * FC, rel=1e-6)


@pytest.mark.parametrize("capacitance", [0.0, -1e-12, np.nan])
def test_charge_from_voltage_bad_capacitance(capacitance):
    t, voltage = ramp_with_ripple(5 * FC, 50e-12)
    with pytest.raises(MeasurementError):
        charge_from_voltage(t, voltage, 0.0, PERIOD, 8, capacitance)


def test_charge_from_voltage_reversed_time():
    t, voltage = ramp_with_ripple(5 * FC, 50e-12)
    with pytest.raises(MeasurementError):
        charge_from_voltage(t[::-1], voltage, 0.0, PERIOD, 8, 50e-12)


# Fourier component at the reference frequency

def test_fourier_component_known_answer():
    t = np.linspace(0, 12 * PERIOD, 12 * 300 + 1)
    wave = 0.75 + 0.4e-3 * np.cos(2 * np.pi * REFERENCE * t + 0.6) + 0.3e-3 * np.cos(4 * np.pi * REFERENCE * t)
    component = fourier_component(t, wave, REFERENCE, 2 * PERIOD, 8)
    assert abs(component) == pytest.approx(0.4e-3, rel=1e-3)
    assert np.angle(component) == pytest.approx(0.6, abs=1e-3)


def test_fourier_component_ignores_drift():
    t = np.linspace(0, 12 * PERIOD, 12 * 300 + 1)
    wave = 0.75 + 2e-3 * t / PERIOD + 0.1e-3 * np.sin(2 * np.pi * REFERENCE * t)
    assert abs(fourier_component(t, wave, REFERENCE, PERIOD, 10)) == pytest.approx(0.1e-3, rel=1e-2)


def test_fourier_component_of_narrow_pulses():
    # a train of narrow steps decaying with 18 ns: the fundamental of the periodic part, by hand
    tau = 18e-9
    t = np.linspace(0, 10 * PERIOD, 10 * 2000 + 1)
    wave = 1e-3 * np.exp(-np.mod(t, PERIOD) / tau)
    omega = 2 * np.pi * REFERENCE
    expected = 2 / PERIOD * 1e-3 * (1 - np.exp(-PERIOD / tau)) / (1 / tau + 1j * omega)
    assert fourier_component(t, wave, REFERENCE, 0.0, 9) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("garble", ["nan", "frequency", "outside", "short"])
def test_fourier_component_garbled(garble):
    t = np.linspace(0, 12 * PERIOD, 12 * 300 + 1)
    wave = np.cos(2 * np.pi * REFERENCE * t)
    frequency, cycles = REFERENCE, 8
    if garble == "nan":
        wave[5] = np.nan
    elif garble == "frequency":
        frequency = 0.0
    elif garble == "outside":
        cycles = 13
    elif garble == "short":
        t, wave = t[:1], wave[:1]
    with pytest.raises(MeasurementError):
        fourier_component(t, wave, frequency, 0.0, cycles)


# zero crossing of the charge against the offset

OFFSETS = np.array([-60, -20, 20, 60]) * PS


def linear_charges(zero, gain=0.15 * FC / PS):
    return gain * (OFFSETS - zero)


@pytest.mark.parametrize("zero", [-13 * PS, 7 * PS, -45 * PS])
def test_zero_crossing_known_answer(zero):
    assert zero_crossing(OFFSETS, linear_charges(zero)) == pytest.approx(zero, abs=1e-3 * PS)


def test_zero_crossing_either_order():
    charges = linear_charges(-13 * PS)
    forward = zero_crossing(OFFSETS, charges)
    backward = zero_crossing(OFFSETS[::-1], charges[::-1])
    shuffled = zero_crossing(OFFSETS[[2, 0, 3, 1]], charges[[2, 0, 3, 1]])
    assert forward == pytest.approx(-13 * PS, abs=1e-3 * PS)
    assert backward == pytest.approx(forward, abs=1e-6 * PS)
    assert shuffled == pytest.approx(forward, abs=1e-6 * PS)


def test_zero_crossing_falling_transfer():
    assert zero_crossing(OFFSETS, -linear_charges(25 * PS)) == pytest.approx(25 * PS, abs=1e-3 * PS)


def test_zero_crossing_uses_the_bracketing_pair():
    # bent transfer: the outer points alone would put the zero at 0 ps
    charges = np.array([-10, -1, 3, 10]) * FC
    assert zero_crossing(OFFSETS, charges) == pytest.approx(-10 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("garble", ["no_change", "two_changes", "nan", "one_point", "lengths", "repeated"])
def test_zero_crossing_garbled(garble):
    offsets, charges = OFFSETS.copy(), linear_charges(-13 * PS)
    if garble == "no_change":
        charges = linear_charges(-90 * PS)
    elif garble == "two_changes":
        charges = np.array([-1, 2, -3, 4]) * FC
    elif garble == "nan":
        charges[1] = np.nan
    elif garble == "one_point":
        offsets, charges = offsets[:1], charges[:1]
    elif garble == "lengths":
        charges = charges[:3]
    elif garble == "repeated":
        offsets[2] = offsets[1]
    with pytest.raises(MeasurementError):
        zero_crossing(offsets, charges)


def test_value_at_complex_either_order():
    phasors = np.array([1 + 1j, 2 - 1j, 3 + 0j, 4 + 2j]) * 1e-3
    expected = (1.5 + 0j) * 1e-3
    assert value_at(OFFSETS, phasors, -40 * PS) == pytest.approx(expected)
    assert value_at(OFFSETS[::-1], phasors[::-1], -40 * PS) == pytest.approx(expected)


@pytest.mark.parametrize("where", [-61 * PS, 70 * PS, np.nan])
def test_value_at_outside(where):
    with pytest.raises(MeasurementError):
        value_at(OFFSETS, [1.0, 2.0, 3.0, 4.0], where)


# spur from the control ripple

def test_spur_known_answer():
    # beta = 100 MHz/V * 1 mV / 80 MHz = 1.25e-3, sideband beta/2
    assert spur_dbc(100e6, 1e-3, REFERENCE) == pytest.approx(-64.08, abs=0.01)


def test_spur_scales_with_ripple():
    assert spur_dbc(100e6, 2e-3, REFERENCE) - spur_dbc(100e6, 1e-3, REFERENCE) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("values", [(0, 1e-3, REFERENCE), (100e6, -1e-3, REFERENCE), (100e6, np.nan, REFERENCE),
                                    (100e6, 1e-3, 0)])
def test_spur_bad_input(values):
    with pytest.raises(MeasurementError):
        spur_dbc(*values)


# oscillator gain at the lock voltage

def test_local_gain_known_answer():
    # f = 2.3 GHz + 150 MHz/V * v - 40 MHz/V^2 * v^2, slope 150 - 80 v MHz/V
    voltages = np.array([0.6, 0.75, 0.9])
    frequencies = 2.3e9 + 150e6 * voltages - 40e6 * voltages ** 2
    assert local_gain(voltages, frequencies, 0.8) == pytest.approx(86e6, rel=1e-9)
    assert local_gain(voltages, frequencies, 0.6) == pytest.approx(102e6, rel=1e-9)


@pytest.mark.parametrize("garble", ["two_points", "falling", "outside", "nan"])
def test_local_gain_garbled(garble):
    voltages, frequencies, voltage = [0.6, 0.75, 0.9], [2.54e9, 2.56e9, 2.58e9], 0.7
    if garble == "two_points":
        voltages, frequencies = voltages[:2], frequencies[:2]
    elif garble == "falling":
        voltages = voltages[::-1]
    elif garble == "outside":
        voltage = 0.95
    elif garble == "nan":
        frequencies[1] = np.nan
    with pytest.raises(MeasurementError):
        local_gain(voltages, frequencies, voltage)


# deck helpers

def test_pfd_ports(tmp_path):
    old = tmp_path / "old.spice"
    old.write_text("* cells\n.subckt pfd_inv in out vdd vss wn=0.42\n.ends\n"
                   ".subckt pfd vdd vss ref fb rst up upb dn dnb hold\n.ends\n")
    new = tmp_path / "new.spice"
    new.write_text(".SUBCKT pfd vdd vss ref fb rst up upb dn dnb hold wide\n.ends\n")
    assert pfd_ports(old)[-1] == "hold"
    assert pfd_ports(new)[-1] == "wide"


@pytest.mark.parametrize("text", ["* nothing here\n", ".subckt pfd vdd vss fb ref rst up upb dn dnb hold\n.ends\n"])
def test_pfd_ports_garbled(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        pfd_ports(path)


def test_clock_source_edges():
    edges = 5e-9 + PERIOD * np.arange(3) + np.array([0, -20, 60]) * PS
    line = clock_source("fb", edges, 1.8)
    points = np.array(line[line.index("PWL(") + 4:-1].split(), dtype=float).reshape(-1, 2)
    t = np.linspace(0, points[-1, 0], 200001)
    wave = np.interp(t, points[:, 0], points[:, 1])
    assert crossings(t, wave, 0.9, "rise") == pytest.approx(edges, abs=0.1 * PS)
    assert np.diff(crossings(t, wave, 0.9, "fall") - crossings(t, wave, 0.9, "rise")) == pytest.approx(0, abs=0.1 * PS)

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import detector
from detector import (charge_from_voltage, charge_per_cycle, clock_source, current_figures, edge_offset,
                      event_charge, fourier_component, gain_ratio, local_gain, pfd_ports, pump_charges,
                      sampled_charge, spur_dbc, static_terms, switch_pulses, switch_timing, switched_charge,
                      term_figures, term_schedule, value_at, window_mean, zero_crossing)
from measure import MeasurementError, crossings

PS = 1e-12
FC = 1e-15
PERIOD = 12.5e-9
REFERENCE = 80e6


def pulse_train(charge, cycles=10, width=250 * PS, points=400):
    """Triangular current pulses of the given charge, one a period, 3 ns into each period."""
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = np.mod(t, PERIOD) - 3e-9
    shape = np.clip(1 - np.abs(phase - width / 2) / (width / 2), 0, None)
    return t, shape * 2 * charge / width


# charge per cycle from a current

def test_charge_from_current_known_answer():
    t, current = pulse_train(3 * FC)
    assert charge_per_cycle(t, current, 0.0, PERIOD, 8) == pytest.approx(3 * FC, rel=1e-3, abs=0)


def test_charge_from_current_sign():
    t, current = pulse_train(-2 * FC)
    assert charge_per_cycle(t, current, PERIOD / 2, PERIOD, 6) == pytest.approx(-2 * FC, rel=1e-3, abs=0)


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
    assert charge_from_voltage(t, voltage, 1e-9, PERIOD, 8, 50e-12) == pytest.approx(5 * FC, rel=1e-6, abs=0)


def test_charge_from_voltage_sign():
    t, voltage = ramp_with_ripple(-1 * FC, 2e-12)
    assert charge_from_voltage(t, voltage, 1e-9, PERIOD, 9, 2e-12) == pytest.approx(-1 * FC, rel=1e-6, abs=0)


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


# pump charge between the simulator's own points

def ringing_record(charge, cycles=6, points=50):
    """A pulse of the given charge each cycle, then a ring of +-5 uA from point to point that carries no charge."""
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = np.mod(np.arange(t.size), points)
    current = np.where(phase == 10, charge / (t[1] - t[0]), 0.0)
    ringing = (phase >= 12) & (phase < 48)
    current[ringing] = 5e-6 * (-1.0) ** phase[ringing]
    return t, current


def test_sampled_charge_known_answer():
    t, current = ringing_record(3 * FC)
    assert sampled_charge(t, current, 0.0, PERIOD, 5) == pytest.approx(3 * FC, rel=1e-9, abs=0)


def test_sampled_charge_sign_off_the_grid():
    t, current = ringing_record(-2 * FC)
    start = 0.37 * (t[1] - t[0])
    assert sampled_charge(t, current, start, PERIOD, 4) == pytest.approx(-2 * FC, rel=1e-9, abs=0)


@pytest.mark.parametrize("garble", ["nan", "outside", "cycles", "length"])
def test_sampled_charge_garbled(garble):
    t, current = ringing_record(3 * FC)
    cycles = 5
    if garble == "nan":
        current[7] = np.nan
    elif garble == "outside":
        cycles = 7
    elif garble == "cycles":
        cycles = 0
    elif garble == "length":
        current = current[1:]
    with pytest.raises(MeasurementError):
        sampled_charge(t, current, 0.0, PERIOD, cycles)


# switch pulses and timing

VDD = 1.8
TIME = np.linspace(0, 10e-9, 100001)


def gate(begins, widths, edge=40 * PS, high=True):
    """Gate pulses with linear edges of the given 0-100 % time, each width at the half level."""
    wave = np.zeros_like(TIME)
    for begin, width in zip(np.atleast_1d(begins), np.atleast_1d(widths)):
        rise = np.clip((TIME - begin) / edge + 0.5, 0, 1)
        fall = np.clip((begin + width - TIME) / edge + 0.5, 0, 1)
        wave = np.maximum(wave, np.minimum(rise, fall))
    wave *= VDD
    return wave if high else VDD - wave


def pair(begins, widths, lag=0.0):
    return [gate(begins, widths), gate(np.atleast_1d(begins) + lag, widths, high=False)]


def test_switch_pulses_known_answer():
    begins, ends = switch_pulses(TIME, *pair([2e-9, 6e-9], [300 * PS, 320 * PS], lag=4 * PS), VDD / 2, 1e-9, 9e-9)
    assert begins == pytest.approx([2e-9 + 2 * PS, 6e-9 + 2 * PS], abs=0.05 * PS)
    assert ends - begins == pytest.approx([300 * PS, 320 * PS], abs=0.05 * PS)


def test_switch_pulses_whole_pulses_only():
    # the first pulse starts before the window and the last ends after it
    begins, _ = switch_pulses(TIME, *pair([1e-9, 4e-9, 8.9e-9], [300 * PS] * 3), VDD / 2, 1.1e-9, 9e-9)
    assert begins == pytest.approx([4e-9], abs=0.05 * PS)


@pytest.mark.parametrize("garble", ["none", "one_gate", "apart", "length", "window"])
def test_switch_pulses_garbled(garble):
    high, low = pair([2e-9, 6e-9], [300 * PS] * 2)
    start, stop = 1e-9, 9e-9
    if garble == "none":
        start, stop = 3e-9, 5e-9
    elif garble == "one_gate":
        low = gate([2e-9], [300 * PS], high=False)
    elif garble == "apart":
        low = gate([2.3e-9, 6e-9], [300 * PS] * 2, high=False)
    elif garble == "length":
        low = low[:-1]
    elif garble == "window":
        stop = 11e-9
    with pytest.raises(MeasurementError):
        switch_pulses(TIME, high, low, VDD / 2, start, stop)


def test_switch_timing_fb_late():
    # fb 20 ps late: UP from ref, DN 20 ps later, both reset together, and UP 3 ps longer still
    up = pair([2e-9, 5e-9], [373 * PS] * 2)
    dn = pair([2e-9 + 20 * PS, 5e-9 + 20 * PS], [350 * PS] * 2)
    timing = switch_timing(TIME, up, dn, VDD / 2, 1e-9, 9e-9, 20 * PS)
    assert timing["up"] == pytest.approx(373 * PS, abs=0.05 * PS)
    assert timing["dn"] == pytest.approx(350 * PS, abs=0.05 * PS)
    assert timing["overlap"] == pytest.approx(350 * PS, abs=0.05 * PS)
    assert timing["skew"] == pytest.approx(3 * PS, abs=0.05 * PS)


def test_switch_timing_fb_early():
    up = pair([2e-9 + 30 * PS], [360 * PS])
    dn = pair([2e-9], [385 * PS])
    timing = switch_timing(TIME, up, dn, VDD / 2, 1e-9, 9e-9, -30 * PS)
    assert timing["overlap"] == pytest.approx(355 * PS, abs=0.05 * PS)
    assert timing["skew"] == pytest.approx(5 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("garble", ["count", "apart", "offset"])
def test_switch_timing_garbled(garble):
    up = pair([2e-9, 5e-9], [300 * PS] * 2)
    dn = pair([2e-9, 5e-9], [300 * PS] * 2)
    offset = 0.0
    if garble == "count":
        dn = pair([2e-9], [300 * PS])
    elif garble == "apart":
        dn = pair([2.5e-9, 5.5e-9], [300 * PS] * 2)
    elif garble == "offset":
        offset = np.nan
    with pytest.raises(MeasurementError):
        switch_timing(TIME, up, dn, VDD / 2, 1e-9, 9e-9, offset)


def test_edge_offset_both_signs():
    ref = gate([3e-9], [2e-9])
    assert edge_offset(TIME, ref, gate([3e-9 + 17 * PS], [2e-9]), VDD / 2, 2e-9, 4e-9) == pytest.approx(17 * PS, abs=0.05 * PS)
    assert edge_offset(TIME, ref, gate([3e-9 - 9 * PS], [2e-9]), VDD / 2, 2e-9, 4e-9) == pytest.approx(-9 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("garble", ["missing", "twice", "nan"])
def test_edge_offset_garbled(garble):
    ref, fb = gate([3e-9], [2e-9]), gate([3e-9], [2e-9])
    if garble == "missing":
        fb = np.zeros_like(TIME)
    elif garble == "twice":
        fb = gate([2.5e-9, 3.5e-9], [200 * PS] * 2)
    elif garble == "nan":
        ref[50] = np.nan
    with pytest.raises(MeasurementError):
        edge_offset(TIME, ref, fb, VDD / 2, 2e-9, 4.5e-9)


# windows and event charges

def test_window_mean_known_answer():
    assert window_mean(TIME, 2 * TIME / 1e-9, 2e-9, 4e-9) == pytest.approx(6.0, rel=1e-9)


def test_event_charge_takes_off_the_baseline():
    current = 3e-6 + np.where((TIME > 5e-9) & (TIME < 5.4e-9), 100e-6, 0.0)
    assert event_charge(TIME, current, 4e-9, 8e-9, (3e-9, 4e-9)) == pytest.approx(40 * FC, rel=1e-3, abs=0)
    assert event_charge(TIME, -current, 4e-9, 8e-9, (3e-9, 4e-9)) == pytest.approx(-40 * FC, rel=1e-3, abs=0)


@pytest.mark.parametrize("quiet", [(4e-9, 5e-9), (3e-9,), None, (-2e-9, -1e-9)])
def test_event_charge_bad_quiet_window(quiet):
    with pytest.raises(MeasurementError):
        event_charge(TIME, np.zeros_like(TIME), 4e-9, 8e-9, quiet)


# gain ratio and switched capacitance

def test_gain_ratio_known_answer_either_order():
    offsets = np.array([-19.6, 20.1]) * PS
    charges = 135e-6 * offsets + 0.2 * FC
    assert gain_ratio(offsets, charges, 128e-6) == pytest.approx(135 / 128, rel=1e-9)
    assert gain_ratio(offsets[::-1], charges[::-1], 128e-6) == pytest.approx(135 / 128, rel=1e-9)


@pytest.mark.parametrize("garble", ["one_point", "current", "nan", "repeated"])
def test_gain_ratio_garbled(garble):
    offsets, charges, current = [-20 * PS, 20 * PS], [-2 * FC, 2 * FC], 128e-6
    if garble == "one_point":
        offsets, charges = offsets[:1], charges[:1]
    elif garble == "current":
        current = 0.0
    elif garble == "nan":
        charges = [np.nan, 2 * FC]
    elif garble == "repeated":
        offsets = [20 * PS, 20 * PS]
    with pytest.raises(MeasurementError):
        gain_ratio(offsets, charges, current)


def test_switched_charge_known_answer_any_order():
    voltages = np.array([1.4e-3, -48e-3, 51e-3])
    charges = 0.1 * FC + 0.26e-12 * voltages
    for order in ([0, 1, 2], [2, 0, 1]):
        capacitance, at_zero = switched_charge(voltages[order], charges[order])
        assert capacitance == pytest.approx(0.26e-12, rel=1e-9, abs=0)
        assert at_zero == pytest.approx(0.1 * FC, rel=1e-6, abs=0)


@pytest.mark.parametrize("garble", ["one_point", "repeated", "nan"])
def test_switched_charge_garbled(garble):
    voltages, charges = [0.0, -0.05, 0.05], [0.0, -1e-14, 1e-14]
    if garble == "one_point":
        voltages, charges = voltages[:1], charges[:1]
    elif garble == "repeated":
        voltages = [0.0, 0.0, 0.05]
    elif garble == "nan":
        charges = [0.0, np.nan, 1e-14]
    with pytest.raises(MeasurementError):
        switched_charge(voltages, charges)


# static error by cause

TERMS = dict(static=5 * PS, overlap=375 * PS, skew=6 * PS, up=130e-6, dn=128e-6, switching=0.26 * FC,
             switched=0.26e-12, buffer_offset=2e-3, leak=-0.3e-9, period=PERIOD)


def test_static_terms_known_answer():
    terms = static_terms(**TERMS)
    # Icp 129 uA: 375 ps x 2 uA, 0.26 fC, 0.52 fC and -3.75 fC over Icp
    assert terms["mismatch"] == pytest.approx(-375 * PS * 2 / 129, rel=1e-9, abs=0)
    assert terms["skew"] == pytest.approx(-6 * PS, rel=1e-9, abs=0)
    assert terms["switching"] == pytest.approx(-0.26 * FC / 129e-6, rel=1e-9, abs=0)
    assert terms["buffer"] == pytest.approx(-0.52 * FC / 129e-6, rel=1e-9, abs=0)
    assert terms["leakage"] == pytest.approx(0.3e-9 * PERIOD / 129e-6, rel=1e-9, abs=0)
    named = sum(value for name, value in terms.items() if name != "residual")
    assert terms["residual"] == pytest.approx(5 * PS - named, abs=1e-18)


def test_static_terms_signs_follow_the_cause():
    strong_dn = static_terms(**{**TERMS, "up": 128e-6, "dn": 130e-6})
    assert strong_dn["mismatch"] == pytest.approx(-static_terms(**TERMS)["mismatch"], rel=1e-9, abs=0)
    low_rep = static_terms(**{**TERMS, "buffer_offset": -2e-3})
    assert low_rep["buffer"] > 0 > static_terms(**TERMS)["buffer"]


@pytest.mark.parametrize("change", [{"up": 0.0}, {"dn": -1e-6}, {"overlap": 0.0}, {"switched": -1e-13},
                                    {"leak": np.nan}, {"period": 0.0}])
def test_static_terms_garbled(change):
    with pytest.raises(MeasurementError):
        static_terms(**{**TERMS, **change})


# DC points of the pump

def test_current_figures_known_answer():
    figures = current_figures({"held": "-3.0248E-10 0.00138971\n", "up": "0.000128093\n", "dn": "-0.000127082\n"})
    assert figures == pytest.approx({"leak": -3.0248e-10, "buffer_offset": 1.38971e-3, "up": 128.093e-6,
                                     "dn": 127.082e-6}, rel=1e-9, abs=0)


@pytest.mark.parametrize("texts", [
    {"held": "-3e-10 0.001", "up": "0.000128"},
    {"held": "-3e-10", "up": "0.000128", "dn": "-0.000127"},
    {"held": "-3e-10 0.001", "up": "-0.000128", "dn": "-0.000127"},
    {"held": "-3e-10 0.001", "up": "0.000128", "dn": "0.000127"},
    {"held": "-3e-10 nan", "up": "0.000128", "dn": "-0.000127"},
    {"held": "no such vector", "up": "0.000128", "dn": "-0.000127"},
])
def test_current_figures_garbled(texts):
    with pytest.raises(MeasurementError):
        current_figures(texts)


# term run as a whole, on a synthetic record

def synthetic_terms(capacitance=0.26e-12, at_zero=0.5 * FC, up_width=380 * PS, dn_width=372 * PS, offset=4 * PS):
    schedule = term_schedule(0.85, offset)
    t = np.linspace(0, schedule["stop"], 400001)
    differences = np.array([1.4e-3, -48e-3, 52e-3])
    current = np.zeros_like(t)
    rep = np.full_like(t, 0.85)
    gates = {name: np.zeros_like(t) for pair in detector.GATES.values() for name in pair}
    for event, difference in zip(schedule["events"], differences):
        inside = (t > event + 1e-9) & (t < event + 1.2e-9)
        current[inside] = (at_zero + capacitance * difference) / 0.2e-9
        rep[(t > event - 3e-9) & (t < event + 3e-9)] += difference
    for name, begin, width in (("up", 0.0, up_width), ("dn", offset, dn_width)):
        high, low = detector.GATES[name]
        for event in schedule["events"]:
            shape = np.clip(np.minimum((t - event - 0.3e-9 - begin) / 40e-12 + 0.5,
                                       (event + 0.3e-9 + begin + width - t) / 40e-12 + 0.5), 0, 1)
            gates[high] = np.maximum(gates[high], VDD * shape)
        gates[low] = VDD - gates[high]
    wave = {"ref": np.zeros_like(t), "fb": np.zeros_like(t), "vctrl": np.full_like(t, 0.85), "xpump.rep": rep,
            detector.SENSE: current, **gates}
    for name, shift in (("ref", 0.0), ("fb", offset)):
        for event in np.concatenate(([schedule["events"][0] - PERIOD], schedule["events"])):
            wave[name] = np.maximum(wave[name], VDD * np.clip((t - event - shift) / 50e-12 + 0.5, 0, 1)
                                    * (t < event + PERIOD / 2))
    return t, wave, schedule


def test_term_figures_known_answer():
    t, wave, schedule = synthetic_terms()
    figures = term_figures(t, wave, schedule, VDD, 130e-6, 128e-6)
    assert figures["switched"] == pytest.approx(0.26e-12, rel=1e-3, abs=0)
    assert figures["switching"] == pytest.approx(0.5 * FC - (130e-6 * 380 * PS - 128e-6 * 372 * PS), abs=0.01 * FC)
    assert figures["overlap"] == pytest.approx(372 * PS, abs=0.1 * PS)
    assert figures["skew"] == pytest.approx(380 * PS - 372 * PS - 4 * PS, abs=0.1 * PS)
    assert figures["offset"] == pytest.approx(4 * PS, abs=0.1 * PS)


def test_term_figures_swapped_currents():
    t, wave, schedule = synthetic_terms()
    swapped = term_figures(t, wave, schedule, VDD, 128e-6, 130e-6)["switching"]
    assert swapped == pytest.approx(0.5 * FC - (128e-6 * 380 * PS - 130e-6 * 372 * PS), abs=0.01 * FC)


def test_term_figures_missing_pulse():
    t, wave, schedule = synthetic_terms()
    high, low = detector.GATES["dn"]
    late = t > schedule["events"][2] - 1e-9
    wave[high][late], wave[low][late] = 0.0, VDD
    with pytest.raises(MeasurementError):
        term_figures(t, wave, schedule, VDD, 130e-6, 128e-6)


# pump charge of each offset in a detector run

def detector_record(charges):
    per_offset = detector.SETTLING_CYCLES + detector.MEASURED_CYCLES
    cycles = per_offset * len(charges)
    t = np.linspace(0, detector.GRID_START + (cycles + 0.5) * PERIOD, 200 * (cycles + 2) + 1)
    edges = detector.GRID_START + PERIOD * np.arange(cycles + 1)
    ref = np.zeros_like(t)
    for edge in edges:
        ref[(t >= edge) & (t < edge + PERIOD / 2)] = VDD
    current = np.zeros_like(t)
    step = t[1] - t[0]
    for cycle, edge in enumerate(edges[:-1]):
        index = int(np.searchsorted(t, edge + 1e-9))
        current[index] = charges[cycle // per_offset] / step
    return t, {"ref": ref, detector.SENSE: current}


def test_pump_charges_known_answer():
    t, wave = detector_record([-2.5 * FC, 6.5 * FC])
    assert pump_charges(t, wave, 2, VDD) == pytest.approx([-2.5 * FC, 6.5 * FC], rel=1e-6, abs=0)


def test_pump_charges_wrong_count():
    t, wave = detector_record([-2.5 * FC, 6.5 * FC])
    with pytest.raises(MeasurementError):
        pump_charges(t, wave, 3, VDD)


# the sweep as the model bench calls it

class FakeCorner:
    vdd = VDD


def fake_detector_run(corner, label, offsets, lock, load, ports):
    """A record of the right shape: fb at each offset and a charge per cycle of 0.15 fC/ps times the offset."""
    per_offset = detector.SETTLING_CYCLES + detector.MEASURED_CYCLES
    cycles = per_offset * len(offsets)
    t = np.linspace(0, detector.GRID_START + (cycles + 0.5) * PERIOD, 200 * (cycles + 2) + 1)
    edges = detector.GRID_START + PERIOD * np.arange(cycles + 1)
    shifts = np.repeat(list(offsets) + [offsets[-1]], [per_offset] * len(offsets) + [1])
    wave = {name: np.zeros_like(t) for name in ("ref", "fb", detector.SENSE)}
    charge_slope = 0.15 * FC / PS
    ramp = np.zeros_like(t)
    for cycle, (edge, shift) in enumerate(zip(edges, shifts)):
        wave["ref"][(t >= edge) & (t < edge + PERIOD / 2)] = VDD
        wave["fb"][(t >= edge + shift) & (t < edge + shift + PERIOD / 2)] = VDD
        if cycle < cycles:
            index = int(np.searchsorted(t, edge + 1e-9))
            wave[detector.SENSE][index] = charge_slope * shift / (t[1] - t[0])
            ramp[t >= edge + 1e-9] += charge_slope * shift
    wave["vc1"] = 0.9 + ramp / (detector.C1 + detector.C2 + load)
    wave["vctrl"] = wave["vc1"].copy()
    return t, wave, 0.0


@pytest.mark.parametrize("pump", [False, True])
def test_offset_sweep_interface(monkeypatch, pump):
    monkeypatch.setattr(detector, "detector_run", fake_detector_run)
    point = {"lock": 0.9, "load": 1.2e-12}
    result = detector.offset_sweep(FakeCorner(), point, ["vdd"], pump=pump) if pump else \
        detector.offset_sweep(FakeCorner(), point, ["vdd"])
    assert len(result) == (5 if pump else 4)
    nominal, offsets, charges = result[:3]
    assert sorted(nominal) == pytest.approx(np.array([-60, -20, 20, 60]) * PS, rel=1e-9, abs=0)
    assert detector.zero_crossing(offsets, charges) == pytest.approx(0.0, abs=0.5 * PS)
    if pump:
        assert result[4] == pytest.approx(0.15 * FC / PS * nominal, rel=1e-3, abs=1e-3 * FC)

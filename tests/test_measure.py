import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import measure  # noqa: E402
from measure import (MeasurementError, charge_from_voltage, charge_per_cycle, crossings, duty_pct,  # noqa: E402
                     edges_per_cycle, error_before, fourier_component, frequency, lock_wander, phase_errors,
                     read_wrdata, sampled_charge, swing_ratio, value_at, window_mean, zero_crossing)

PS = 1e-12
REF_PERIOD = 12.5e-9
OUT_FREQUENCY = 2.56e9


def square(t, period, duty, delay=0.0, rise=20 * PS):
    """Trapezoid clock from 0 to 1 V with its rising 50 % point at delay."""
    phase = np.mod(t - delay + rise / 2, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - duty * period) / rise, 0, 1)
    return up - down


def reference_edges(cycles, jitter=0.0, seed=0):
    edges = 100e-9 + REF_PERIOD * np.arange(cycles)
    return edges + np.random.default_rng(seed).normal(0, jitter, cycles)


# wrdata files

def write_columns(path, columns, header=None):
    lines = [header] if header else []
    lines += ["".join(f" {value: .8e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def test_wrdata_pairs(tmp_path):
    t = np.linspace(0, 1e-9, 51)
    path = tmp_path / "pairs.txt"
    write_columns(path, [t, np.sin(t * 1e10), t, 2 * t / 1e-9])
    times, vectors = read_wrdata(path, ["a", "b"])
    assert np.allclose(times, t, rtol=1e-7, atol=0)
    assert np.allclose(vectors["a"], np.sin(t * 1e10), atol=1e-8)
    assert vectors["b"][-1] == pytest.approx(2.0)


def test_wrdata_single_scale_with_names(tmp_path):
    t = np.linspace(0, 1e-9, 51)
    path = tmp_path / "single.txt"
    write_columns(path, [t, 1 + 0 * t, 3 + 0 * t], header=" time  v(a)  v(b)")
    times, vectors = read_wrdata(path, ["a", "b"])
    assert times.size == 51
    assert vectors["a"][0] == 1.0 and vectors["b"][0] == 3.0


@pytest.mark.parametrize("garble", ["text", "nan", "reversed", "columns", "pair_times", "empty"])
def test_wrdata_garbled(tmp_path, garble):
    t = np.linspace(0, 1e-9, 11)
    columns = [t, t, t, t]
    if garble == "reversed":
        columns = [t[::-1], t, t[::-1], t]
    if garble == "pair_times":
        columns = [t, t, t + 1e-12, t]
    if garble == "columns":
        columns = [t, t, t, t, t]
    path = tmp_path / "bad.txt"
    write_columns(path, columns)
    lines = path.read_text().splitlines()
    if garble == "text":
        lines[5] = lines[5].replace(" ", " x", 1)
    if garble == "nan":
        lines[5] = " 5.0e-10  nan  5.0e-10  1.0"
    if garble == "empty":
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a", "b"])


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt", ["a"])


# Crossings and frequency

def test_crossings_rise_and_fall():
    t = np.linspace(0, 4e-9, 4001)
    v = square(t, 1e-9, 0.3, delay=0.2e-9)
    rises = crossings(t, v, 0.5, "rise")
    falls = crossings(t, v, 0.5, "fall")
    assert np.allclose(rises, 0.2e-9 + 1e-9 * np.arange(4), atol=0.01 * PS)
    assert np.allclose(falls, 0.5e-9 + 1e-9 * np.arange(4), atol=0.01 * PS)
    assert crossings(t, v, 2.0, "rise").size == 0


@pytest.mark.parametrize("edge", ["both", "Rise", None])
def test_crossings_bad_edge(edge):
    t = np.linspace(0, 1, 10)
    with pytest.raises(MeasurementError):
        crossings(t, t, 0.5, edge)


def test_crossings_garbled():
    t = np.linspace(0, 1, 10)
    v = np.sin(t)
    with pytest.raises(MeasurementError):
        crossings(t[::-1], v, 0.5, "rise")
    with pytest.raises(MeasurementError):
        crossings(t, np.where(t > 0.5, np.nan, v), 0.5, "rise")
    with pytest.raises(MeasurementError):
        crossings(t, v[:-1], 0.5, "rise")
    with pytest.raises(MeasurementError):
        crossings([], [], 0.5, "rise")


def test_frequency_of_sampled_sine():
    t = np.arange(0, 60e-9, 7.8 * PS)
    v = 0.9 + 0.4 * np.sin(2 * np.pi * OUT_FREQUENCY * t + 0.7)
    assert frequency(t, v, 0.9, 100) == pytest.approx(OUT_FREQUENCY, rel=1e-3)


def test_frequency_uses_last_cycles():
    t = np.arange(0, 40e-9, 5 * PS)
    v = np.where(t < 20e-9, np.sin(2 * np.pi * 1e9 * t), np.sin(2 * np.pi * 2e9 * t))
    assert frequency(t, v, 0.0, 10) == pytest.approx(2e9, rel=1e-3)


def test_frequency_too_few_cycles():
    t = np.arange(0, 3e-9, 5 * PS)
    v = np.sin(2 * np.pi * 1e9 * t + 0.3)
    with pytest.raises(MeasurementError):
        frequency(t, v, 0.0, 5)
    with pytest.raises(MeasurementError):
        frequency(t, v, 0.0, 0)


# Duty, swing and edge count

@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty(duty):
    t = np.arange(0, 20e-9, 2 * PS)
    v = square(t, 1 / OUT_FREQUENCY, duty, delay=0.1e-9)
    assert duty_pct(t, v, 0.5) == pytest.approx(100 * duty, abs=0.1)


def test_duty_too_few_periods():
    t = np.arange(0, 2.2e-9, 2 * PS)
    v = square(t, 1e-9, 0.5, delay=0.3e-9)
    with pytest.raises(MeasurementError):
        duty_pct(t, v, 0.5)

    t = np.arange(0, 2.5e-9, 2 * PS)
    v = square(t, 1e-9, 0.5, delay=0.3e-9)
    assert duty_pct(t, v, 0.5) == pytest.approx(50, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_swing_either_order(order):
    v = np.array([1.5, 0.9, 1.2, 0.3, 1.0])[::order]
    assert swing_ratio(v, 1.8) == pytest.approx(1.2 / 1.8)


def test_swing_garbled():
    with pytest.raises(MeasurementError):
        swing_ratio([], 1.8)
    with pytest.raises(MeasurementError):
        swing_ratio([0.1, np.nan, 1.0], 1.8)
    with pytest.raises(MeasurementError):
        swing_ratio([0.1, 1.0], 0.0)


def test_edges_per_cycle():
    ref = reference_edges(6)
    out = ref[0] + 50 * PS + np.arange(5 * 32) / OUT_FREQUENCY
    assert list(edges_per_cycle(out, ref)) == [32] * 5
    assert list(edges_per_cycle(np.delete(out, 40), ref)) == [32, 31, 32, 32, 32]
    assert list(edges_per_cycle([], ref)) == [0] * 5
    with pytest.raises(MeasurementError):
        edges_per_cycle(out, ref[:1])
    with pytest.raises(MeasurementError):
        edges_per_cycle(out[::-1], ref)


# Phase error

@pytest.mark.parametrize("offset", [300 * PS, -300 * PS])
def test_phase_error_sign(offset):
    ref = reference_edges(50, jitter=2 * PS)
    errors = phase_errors(ref, ref + offset)
    assert errors.size == 50
    assert np.allclose(errors, offset, atol=1e-18)


def test_phase_error_from_waveforms():
    t = np.arange(0, 300e-9, 10 * PS)
    ref = crossings(t, square(t, REF_PERIOD, 0.5, delay=3e-9), 0.5, "rise")
    fb = crossings(t, square(t, REF_PERIOD, 0.5, delay=3e-9 + 1.5e-9), 0.5, "rise")
    assert np.allclose(phase_errors(ref, fb), 1.5e-9, atol=0.1 * PS)


def test_phase_error_edges_of_record():
    ref = reference_edges(20)
    fb = ref + 2e-9
    assert phase_errors(ref, fb[:-1]).size == 19
    assert phase_errors(ref, fb[1:]).size == 19


def test_phase_error_missing_or_extra_fb():
    ref = reference_edges(20)
    fb = ref + 1e-9
    with pytest.raises(MeasurementError):
        phase_errors(ref, fb[2:])
    with pytest.raises(MeasurementError):
        phase_errors(ref, np.delete(fb, 7))
    with pytest.raises(MeasurementError):
        phase_errors(ref, np.sort(np.append(fb, fb[7] + 2e-9)))
    with pytest.raises(MeasurementError):
        phase_errors(ref, np.delete(fb, 7) + REF_PERIOD * 0.6)
    with pytest.raises(MeasurementError):
        phase_errors(ref[::-1], fb)


# Lock

CYCLES = np.arange(200)


def settling_turn(period, decay, depth, cycles=200):
    """Damped cosine ending exactly at the turning point of an undershoot of depth."""
    omega = 2 * np.pi / period
    turn = (np.pi - np.arctan(1 / (omega * decay))) / omega
    x = turn - np.arange(cycles - 1, -1, -1)
    wave = np.exp(-x / decay) * np.cos(omega * x)
    return depth * wave / abs(wave[-1])


def test_lock_settled_noise():
    noise = np.random.default_rng(3).normal(0, 1 * PS, 200)
    assert lock_wander(noise + 8 * PS) < 10 * PS


@pytest.mark.parametrize("period", [2, 3, 5, 8, 16])
def test_lock_steady_ripple(period):
    ripple = 8 * PS + 2 * PS * np.sin(2 * np.pi * CYCLES / period + 0.3)
    assert lock_wander(ripple) < 10 * PS


def test_lock_constant_offset():
    assert lock_wander(np.full(120, 8 * PS)) == 0.0


def test_lock_slow_exponential_fails():
    errors = 25 * PS * np.exp(-CYCLES[:120] * REF_PERIOD / 2e-6)
    assert np.ptp(errors[-40:]) < 5 * PS
    assert lock_wander(errors) > 10 * PS


def test_lock_undershoot_turn_fails():
    errors = settling_turn(period=400, decay=400, depth=25) * PS
    assert errors[-1] < errors[-2] < errors[-40]
    assert np.ptp(errors[-40:]) < 10 * PS
    assert lock_wander(errors) > 10 * PS


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_ramp_fails(sign):
    ramp = sign * 0.1 * PS * CYCLES
    assert np.ptp(ramp[-40:]) < 10 * PS
    assert lock_wander(ramp) > 10 * PS


def test_lock_large_swing():
    errors = 30 * PS * np.sin(2 * np.pi * CYCLES / 10)
    assert lock_wander(errors) == pytest.approx(np.ptp(errors[-80:]))
    assert lock_wander(errors) > 50 * PS


def test_lock_garbled():
    with pytest.raises(MeasurementError):
        lock_wander(np.zeros(119))
    with pytest.raises(MeasurementError):
        lock_wander(np.where(CYCLES == 150, np.nan, 0.0))
    with pytest.raises(MeasurementError):
        lock_wander(np.zeros(200), window=1)




FC = 1e-15
PERIOD = 12.5e-9
REFERENCE = 80e6


def pulse_train(charge, cycles=10, width=250 * PS, points=400):
    """Triangular current pulses of the given charge, one a period, 3 ns into each period."""
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = np.mod(t, PERIOD) - 3e-9
    shape = np.clip(1 - np.abs(phase - width / 2) / (width / 2), 0, None)
    return t, shape * 2 * charge / width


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


TIME = np.linspace(0, 10e-9, 100001)


def test_window_mean_known_answer():
    assert window_mean(TIME, 2 * TIME / 1e-9, 2e-9, 4e-9) == pytest.approx(6.0, rel=1e-9)


def record(errors, first=55e-9):
    errors = np.asarray(errors, dtype=float)
    return first + PERIOD * np.arange(errors.size), errors


def test_error_before_known_answer():
    times, errors = record([1.2e-9, 0.6e-9, 0.2e-9, -0.1e-9, -0.05e-9])
    assert error_before(times, errors, times[2] + PERIOD / 2) == pytest.approx(0.2e-9)
    assert error_before(times, errors, times[3] + PERIOD / 2) == pytest.approx(-0.1e-9)
    assert error_before(times, errors, times[3]) == pytest.approx(0.2e-9)


def test_error_before_fails_on_a_missing_or_late_cycle():
    times, errors = record([1.2e-9, 0.6e-9, 0.2e-9, -0.1e-9, -0.05e-9])
    kept = np.r_[0:2, 3:5]
    with pytest.raises(MeasurementError, match="period before"):
        error_before(times[kept], errors[kept], times[2] + PERIOD / 2)
    with pytest.raises(MeasurementError, match="period before"):
        error_before(times, errors, times[0] - 1e-12)
    with pytest.raises(MeasurementError, match="period before"):
        error_before(times, errors, times[-1] + 2 * PERIOD)


@pytest.mark.parametrize("when", [float("nan"), float("inf")])
def test_error_before_fails_on_a_garbled_time(when):
    with pytest.raises(MeasurementError):
        error_before(*record([1e-9, 0.5e-9, 0.2e-9]), when)


def test_error_before_fails_on_garbled_records():
    times, errors = record([1e-9, 0.5e-9, 0.2e-9])
    with pytest.raises(MeasurementError):
        error_before(times, errors[:2], times[1])
    with pytest.raises(MeasurementError):
        error_before(times[::-1], errors, times[1])
    with pytest.raises(MeasurementError):
        error_before(times, [1e-9, float("nan"), 0.0], times[1])


def test_window_gap_counts_only_the_cycles_before_its_end():
    reference = record([1.2e-9, 0.6e-9, 0.2e-9, 0.0, 0.0])
    model = record([1.2e-9, 0.66e-9, 0.2e-9, 0.0, 0.24e-9])
    end = reference[0][3] + PERIOD / 2
    assert measure.model_error_pct(reference, model, 1.2e-9, until=end) == pytest.approx(5.0)
    assert measure.model_error_pct(model, reference, 1.2e-9, until=end) == pytest.approx(5.0)
    assert measure.model_error_pct(reference, model, 1.2e-9) == pytest.approx(20.0)
    assert measure.model_error_pct(reference, model, 1.2e-9, until=reference[0][1]) == pytest.approx(0.0)


@pytest.mark.parametrize("until", [55e-9, 0.0, float("nan")])
def test_window_gap_fails_without_cycles(until):
    reference = record([1.2e-9, 0.6e-9])
    with pytest.raises(MeasurementError):
        measure.model_error_pct(reference, reference, 1.2e-9, until=until)


def test_phase_csv_reads_back(tmp_path):
    times, errors = record([1.3e-9, -0.25e-9, 16e-12])
    measure.write_phase_csv(tmp_path / "whole_phase.csv", times, errors)
    back_times, back_errors = measure.read_phase_csv(tmp_path / "whole_phase.csv")
    assert np.allclose(back_times, times, rtol=1e-6, atol=0)
    assert np.allclose(back_errors, errors, rtol=1e-6, atol=0)


def test_model_error_known_answer():
    reference = record([1.2e-9, 0.8e-9, 0.3e-9, 0.0])
    model = record([1.2e-9, 0.74e-9, 0.33e-9, 0.01e-9])
    assert measure.model_error_pct(reference, model, 1.2e-9) == pytest.approx(5.0)


def test_model_error_worst_in_either_order():
    reference = record([1.0e-9, 0.5e-9, 0.2e-9])
    early = record([1.0e-9, 0.2e-9, 0.2e-9])
    late = record([1.0e-9, 0.5e-9, 0.35e-9])
    assert measure.model_error_pct(reference, early, 1e-9) == pytest.approx(30.0)
    assert measure.model_error_pct(early, reference, 1e-9) == pytest.approx(30.0)
    assert measure.model_error_pct(reference, late, 1e-9) == pytest.approx(15.0)
    assert measure.model_error_pct(late, reference, 1e-9) == pytest.approx(15.0)


def test_model_error_uses_magnitude_of_start():
    reference = record([-1.0e-9, -0.5e-9])
    model = record([-1.0e-9, -0.4e-9])
    assert measure.model_error_pct(reference, model, -1e-9) == pytest.approx(10.0)


def test_model_error_unequal_length_fails():
    with pytest.raises(MeasurementError, match="cycles"):
        measure.model_error_pct(record([1e-9, 0.5e-9, 0.2e-9]), record([1e-9, 0.5e-9]), 1e-9)


def test_model_error_misaligned_cycles_fail():
    reference = record([1e-9, 0.5e-9, 0.2e-9])
    shifted = record([1e-9, 0.5e-9, 0.2e-9], first=55e-9 + PERIOD)
    with pytest.raises(MeasurementError, match="cycle 0"):
        measure.model_error_pct(reference, shifted, 1e-9)


@pytest.mark.parametrize("start", [0.0, float("nan")])
def test_model_error_bad_start_fails(start):
    with pytest.raises(MeasurementError):
        measure.model_error_pct(record([1e-9]), record([1e-9]), start)


def test_model_error_garbled_record_fails():
    with pytest.raises(MeasurementError):
        measure.model_error_pct(record([1e-9, float("nan")]), record([1e-9, 0.0]), 1e-9)
    with pytest.raises(MeasurementError):
        measure.model_error_pct(record([]), record([]), 1e-9)


def test_phase_record_drops_an_unpaired_first_edge():
    ref = 5e-9 + PERIOD * np.arange(6)
    fb = ref[1:] + 0.3e-9
    times, errors = measure.phase_record(ref, fb)
    assert np.allclose(times, ref[1:])
    assert np.allclose(errors, 0.3e-9)


def test_read_phase_csv(tmp_path):
    path = tmp_path / "phase.csv"
    path.write_text("t_s,phase_error_s\n5.5e-08,1.2e-09\n6.75e-08,9.0e-10\n")
    times, errors = measure.read_phase_csv(path)
    assert np.allclose(times, [55e-9, 67.5e-9])
    assert np.allclose(errors, [1.2e-9, 0.9e-9])


@pytest.mark.parametrize("text", ["", "time,error\n1,2\n", "t_s,phase_error_s\n", "t_s,phase_error_s\n1e-9,abc\n",
                                  "t_s,phase_error_s\n1e-9,2e-9,3\n"])
def test_read_phase_csv_garbled(tmp_path, text):
    path = tmp_path / "phase.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_phase_csv(path)


def test_read_phase_csv_missing(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_phase_csv(tmp_path / "none.csv")


# Settled points and oscillator dynamics

def edges_of(rate, stop, step=1e-12):
    """Rising-edge times of an oscillator whose frequency is rate(t), from its integrated phase."""
    t = np.arange(0.0, stop, step)
    phase = np.concatenate([[0.0], np.cumsum(rate(t[:-1] + step / 2) * step)])
    whole = np.arange(1, int(phase[-1]))
    return np.interp(whole, phase, t)


def test_window_frequencies_known_answer():
    edges = edges_of(lambda t: np.full_like(t, 2.5e9), 20e-9)
    times, values = measure.window_frequencies(edges, 10)
    assert values == pytest.approx(2.5e9, rel=1e-6)
    assert np.all(np.diff(times) == pytest.approx(4e-9, rel=1e-6))


@pytest.mark.parametrize("edges, cycles", [([1e-9, 2e-9], 3), ([1e-9, 2e-9, 1.5e-9, 3e-9], 1), ([1e-9, 2e-9], 0)])
def test_window_frequencies_fail_on_short_or_garbled_edges(edges, cycles):
    with pytest.raises(MeasurementError):
        measure.window_frequencies(edges, cycles)


@pytest.mark.parametrize("slope", [1e6 / 4e-9, -2e6 / 4e-9])
def test_frequency_drift_known_answer_and_sign(slope):
    edges = edges_of(lambda t: 2.5e9 + slope * (t - 10e-9), 14.5e-9)
    drift = measure.frequency_drift(edges, 10e-9, 14.5e-9)
    inside = edges[(edges >= 10e-9) & (edges <= 14.5e-9)]
    assert drift == pytest.approx(slope * (inside[-1] - inside[0]), rel=0.02)


def test_frequency_drift_of_a_steady_point_is_small():
    edges = edges_of(lambda t: np.full_like(t, 2.56e9), 14.5e-9)
    assert abs(measure.frequency_drift(edges, 10e-9, 14.5e-9)) < 1e3


def test_frequency_drift_fails_without_edges():
    edges = edges_of(lambda t: np.full_like(t, 2.56e9), 14.5e-9)
    with pytest.raises(MeasurementError):
        measure.frequency_drift(edges, 14e-9, 14.5e-9)


@pytest.mark.parametrize("amplitude, tau", [(4e6, 200e-9), (-3e6, 80e-9)])
def test_relaxation_known_answer(amplitude, tau):
    times = np.linspace(10e-9, 300e-9, 60)
    values = 2.53e9 + amplitude * np.exp(-(times - 5e-9) / tau)
    final, fitted, fitted_tau = measure.relaxation(times, values, 5e-9)
    assert final == pytest.approx(2.53e9, abs=2e3)
    assert fitted == pytest.approx(amplitude, rel=0.02)
    assert fitted_tau == pytest.approx(tau, rel=0.02)


def test_relaxation_fails_when_the_record_does_not_fix_tau():
    times = np.linspace(10e-9, 300e-9, 60)
    with pytest.raises(MeasurementError):
        measure.relaxation(times, 2.53e9 + 1e3 * (times / 300e-9), 0.0)


@pytest.mark.parametrize("times, values", [([1, 2, 3], [1, 2, 3]), ([1, 2, 3, 4, 5], [1, 2, 3, 4]),
                                           ([1, 2, 2, 4, 5], [1, 2, 3, 4, 5]), ([1, 2, 3, 4, 5], [1, 2, np.nan, 4, 5])])
def test_relaxation_fails_on_garbled_records(times, values):
    with pytest.raises(MeasurementError):
        measure.relaxation(np.asarray(times, dtype=float) * 1e-8, values, 0.0)


# ngspice binary rawfile

def write_raw(path, names, values, flags="real", binary=True, cut=0):
    values = np.asarray(values, dtype="<f8")
    header = ["Title: * test deck", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    text = "\n".join(header) + "\n" + ("Binary:\n" if binary else "")
    body = values.tobytes()
    path.write_bytes(text.encode() + body[:len(body) - cut])
    return path


RAW_NAMES = ["frequency", "onoise.m.xvco.xpt.msky130_fd_pr__pfet_01v8", "onoise_r.xcoil.rp "]
RAW_VALUES = [[1e3, 2.5e-9, -1.0], [1e4, 3.75e-10, 0.5], [1e5, 1e-300, 7.0]]


def test_rawfile_reads_back_exactly(tmp_path):
    names, values = measure.read_raw(write_raw(tmp_path / "a.raw", RAW_NAMES, RAW_VALUES))
    assert names == ["frequency", "onoise.m.xvco.xpt.msky130_fd_pr__pfet_01v8", "onoise_r.xcoil.rp"]
    assert values.shape == (3, 3)
    assert np.array_equal(values, np.array(RAW_VALUES))
    # point by point, not vector by vector
    assert values[1, 0] == 1e4 and values[0, 1] == 2.5e-9


@pytest.mark.parametrize("change", [{"cut": 8}, {"cut": 1}, {"binary": False}, {"flags": "complex"}])
def test_broken_rawfile_raises(tmp_path, change):
    path = write_raw(tmp_path / "b.raw", RAW_NAMES, RAW_VALUES, **change)
    with pytest.raises(MeasurementError):
        measure.read_raw(path)


def test_missing_rawfile_raises(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_raw(tmp_path / "none.raw")


# charge per pulse

def pulse_record(widths, extra, icp=160e-6, long=(60e-9, 80e-9), sign=1.0):
    """Drive and pump current for single pulses of `widths`, each carrying `extra` charge over
    Icp times its width, spread over 1 ns after its fall, then a long pulse."""
    t = np.arange(0.0, 85e-9, 5e-12)
    starts = 5e-9 + 12.5e-9 * np.arange(len(widths))
    pulses = [(start, start + width) for start, width in zip(starts, widths)] + [long]
    drive = np.zeros_like(t)
    current = np.zeros_like(t)
    for index, (rise, fall) in enumerate(pulses):
        on = (t >= rise) & (t < fall)
        drive[on] = 1.8
        current[on] += icp
        if index < len(widths):
            current[(t >= fall) & (t < fall + 1e-9)] += extra[index] / 1e-9
    return t, drive, sign * current


def test_pulse_ratios_read_known_charges():
    widths = (0.25e-9, 0.5e-9, 1e-9, 2e-9)
    extra = (4e-15, 0.0, -16e-15, 8e-15)
    t, drive, current = pulse_record(widths, extra)
    ratios, icp = measure.pulse_charge_ratios(t, drive, current, 0.9, 4)
    assert icp == pytest.approx(160e-6, rel=1e-3)
    expected = [1 + charge / (160e-6 * width) for width, charge in zip(widths, extra)]
    assert [width for width, _ in ratios] == pytest.approx(widths, abs=10e-12)
    assert [ratio for _, ratio in ratios] == pytest.approx(expected, rel=0.02)
    assert expected[0] == pytest.approx(1.1) and expected[2] == pytest.approx(0.9)


def test_pulse_ratios_take_a_sinking_pump_and_an_offset_baseline():
    widths = (0.5e-9, 1e-9)
    t, drive, current = pulse_record(widths, (8e-15, 0.0), sign=-1.0)
    ratios, icp = measure.pulse_charge_ratios(t, drive, current - 3e-9, 0.9, 2)
    assert icp < 0
    assert [ratio for _, ratio in ratios] == pytest.approx([1.1, 1.0], rel=0.02)


def test_pulse_ratios_refuse_a_wrong_pulse_count_and_a_reversed_pulse():
    t, drive, current = pulse_record((0.5e-9, 1e-9), (0.0, 0.0))
    with pytest.raises(MeasurementError):
        measure.pulse_charge_ratios(t, drive, current, 0.9, 3)
    backwards = current.copy()
    backwards[(t > 4e-9) & (t < 9e-9)] *= -1
    with pytest.raises(MeasurementError):
        measure.pulse_charge_ratios(t, drive, backwards, 0.9, 2)
    with pytest.raises(MeasurementError):
        measure.pulse_charge_ratios(t, drive, current[:-5], 0.9, 2)

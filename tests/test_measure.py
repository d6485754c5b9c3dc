import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

from measure import (MeasurementError, crossings, duty_pct, edges_per_cycle, frequency,
                     lock_wander, phase_errors, read_wrdata, swing_ratio)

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

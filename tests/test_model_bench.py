import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import characterise  # noqa: E402
import models  # noqa: E402
from measure import MeasurementError  # noqa: E402

PERIOD = 12.5e-9


def record(errors, first=55e-9):
    errors = np.asarray(errors, dtype=float)
    return first + PERIOD * np.arange(errors.size), errors


# Model error

def test_model_error_known_answer():
    reference = record([1.2e-9, 0.8e-9, 0.3e-9, 0.0])
    model = record([1.2e-9, 0.74e-9, 0.33e-9, 0.01e-9])
    assert models.model_error_pct(reference, model, 1.2e-9) == pytest.approx(5.0)


def test_model_error_worst_in_either_order():
    reference = record([1.0e-9, 0.5e-9, 0.2e-9])
    early = record([1.0e-9, 0.2e-9, 0.2e-9])
    late = record([1.0e-9, 0.5e-9, 0.35e-9])
    assert models.model_error_pct(reference, early, 1e-9) == pytest.approx(30.0)
    assert models.model_error_pct(early, reference, 1e-9) == pytest.approx(30.0)
    assert models.model_error_pct(reference, late, 1e-9) == pytest.approx(15.0)
    assert models.model_error_pct(late, reference, 1e-9) == pytest.approx(15.0)


def test_model_error_uses_magnitude_of_start():
    reference = record([-1.0e-9, -0.5e-9])
    model = record([-1.0e-9, -0.4e-9])
    assert models.model_error_pct(reference, model, -1e-9) == pytest.approx(10.0)


def test_model_error_unequal_length_fails():
    with pytest.raises(MeasurementError, match="cycles"):
        models.model_error_pct(record([1e-9, 0.5e-9, 0.2e-9]), record([1e-9, 0.5e-9]), 1e-9)


def test_model_error_misaligned_cycles_fail():
    reference = record([1e-9, 0.5e-9, 0.2e-9])
    shifted = record([1e-9, 0.5e-9, 0.2e-9], first=55e-9 + PERIOD)
    with pytest.raises(MeasurementError, match="cycle 0"):
        models.model_error_pct(reference, shifted, 1e-9)


@pytest.mark.parametrize("start", [0.0, float("nan")])
def test_model_error_bad_start_fails(start):
    with pytest.raises(MeasurementError):
        models.model_error_pct(record([1e-9]), record([1e-9]), start)


def test_model_error_garbled_record_fails():
    with pytest.raises(MeasurementError):
        models.model_error_pct(record([1e-9, float("nan")]), record([1e-9, 0.0]), 1e-9)
    with pytest.raises(MeasurementError):
        models.model_error_pct(record([]), record([]), 1e-9)


# Records

def test_phase_record_drops_an_unpaired_first_edge():
    ref = 5e-9 + PERIOD * np.arange(6)
    fb = ref[1:] + 0.3e-9
    times, errors = models.phase_record(ref, fb)
    assert np.allclose(times, ref[1:])
    assert np.allclose(errors, 0.3e-9)


def test_read_phase_csv(tmp_path):
    path = tmp_path / "phase.csv"
    path.write_text("t_s,phase_error_s\n5.5e-08,1.2e-09\n6.75e-08,9.0e-10\n")
    times, errors = models.read_phase_csv(path)
    assert np.allclose(times, [55e-9, 67.5e-9])
    assert np.allclose(errors, [1.2e-9, 0.9e-9])


@pytest.mark.parametrize("text", ["", "time,error\n1,2\n", "t_s,phase_error_s\n", "t_s,phase_error_s\n1e-9,abc\n",
                                  "t_s,phase_error_s\n1e-9,2e-9,3\n"])
def test_read_phase_csv_garbled(tmp_path, text):
    path = tmp_path / "phase.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        models.read_phase_csv(path)


def test_read_phase_csv_missing(tmp_path):
    with pytest.raises(MeasurementError):
        models.read_phase_csv(tmp_path / "none.csv")


# Tuning table

def tank(capacitance):
    return 1 / (2 * np.pi * np.sqrt(1e-9 * capacitance))


def test_tuning_construction_matches_a_tank():
    # A tank of 1 nH with a bank of 16 steps of 40 fF and a varactor from 0.9 to 1.1 pF
    bank = 0.7e-12 + 40e-15 * np.arange(16)
    voltages = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4]
    varactor = np.linspace(1.1e-12, 0.9e-12, len(voltages))
    at_vcal = tank(bank + varactor[2])
    table = models.build_tuning(at_vcal, voltages, tank(bank[6] + varactor), 6)
    for band in (0, 6, 15):
        assert np.allclose(table[band], tank(bank[band] + varactor), rtol=1e-12)
    # a plain shift in frequency would be off by about 2 MHz at the ends of band 0
    shifted = tank(bank[6] + varactor) + at_vcal[0] - at_vcal[6]
    assert np.max(np.abs(shifted - tank(bank[0] + varactor))) > 1e6


def test_tuning_construction_rejects_bad_input():
    voltages = [0.4, 0.6, 0.8]
    good = tank(1e-12 - np.array([0, 0.05e-12, 0.1e-12]))
    with pytest.raises(MeasurementError):
        models.build_tuning(np.full(15, 2.5e9), voltages, good, 6)
    with pytest.raises(MeasurementError):
        models.build_tuning(np.full(16, 2.5e9), voltages, good[::-1], 6)
    with pytest.raises(MeasurementError):
        models.build_tuning(np.full(16, np.nan), voltages, good, 6)


def test_pull_range_ends():
    voltages = np.arange(0.4, 1.41, 0.05)
    bands = {band: 2.4e9 + 100e6 * voltages - 25e6 * band for band in range(16)}
    at_preset = [2.4e9 + 100e6 * 0.9 - 25e6 * band for band in range(16)]
    ends, step = models.pull_range({"voltages": voltages, "bands": bands, "at_preset": at_preset}, 3, at_preset[3])
    assert step == pytest.approx(25e6)
    assert ends["high"][0] == pytest.approx(0.9 + 0.2)
    assert ends["low"][0] == pytest.approx(0.9 - 0.45)
    assert ends["low"][1] == pytest.approx(100e6)


# Printed figures

def test_printed_values():
    text = "band = 6\nband_valid = 1\nrelock_us = 2.5\nrelock_us = 3.25\n"
    assert models.printed(text, "band", "tb") == [6.0]
    assert models.printed(text, "relock_us", "tb") == [2.5, 3.25]
    with pytest.raises(MeasurementError):
        models.printed(text, "cold_start_us", "tb")


# Block measurements

def test_settling_tau_known_answer():
    t = np.linspace(0, 600e-9, 6001)
    v = 0.9 - 0.9 * np.exp(-t / 60e-9)
    assert models.settling_tau(t, v, 0.9) == pytest.approx(60e-9, rel=0.01)
    slower = 0.9 - 0.9 * np.exp(-t / 120e-9)
    assert models.settling_tau(t, slower, 0.9) == pytest.approx(120e-9, rel=0.01)


def test_settling_tau_falling_and_unsettled():
    t = np.linspace(0, 600e-9, 6001)
    assert models.settling_tau(t, 0.5 + 1.3 * np.exp(-t / 50e-9), 0.5) == pytest.approx(50e-9, rel=0.01)
    with pytest.raises(MeasurementError):
        models.settling_tau(t, 0.9 - 0.9 * np.exp(-t / 300e-9), 0.9)
    with pytest.raises(MeasurementError):
        models.settling_tau(t, np.full(t.size, 0.9), 0.9)


def test_compliance_known_answer():
    v = np.linspace(0.05, 1.75, 341)
    up = 160e-6 * np.clip((1.6 - v) / 0.2, 0, 1)
    dn = 160e-6 * np.clip((v - 0.1) / 0.2, 0, 1)
    low, high = models.compliance(v, up, dn, 0.9)
    assert low == pytest.approx(0.28, abs=0.006)
    assert high == pytest.approx(1.42, abs=0.006)
    # swapping the currents moves both limits
    assert models.compliance(v, dn[::-1], up[::-1], 0.9) != (low, high)


def test_compliance_fails_off_the_sweep_or_without_current():
    v = np.linspace(0.05, 1.75, 341)
    current = np.full(v.size, 160e-6)
    with pytest.raises(MeasurementError):
        models.compliance(v, current, current, 1.8)
    with pytest.raises(MeasurementError):
        models.compliance(v, current, -current, 0.9)
    with pytest.raises(MeasurementError):
        models.compliance(v[::-1], current, current, 0.9)


def test_window_threshold():
    offsets = np.arange(0.7e-9, 1.51e-9, 0.05e-9)
    flags = offsets > 1.07e-9
    assert models.window_threshold(offsets, flags) == pytest.approx(1.075e-9)


@pytest.mark.parametrize("flags", [
    [0, 0, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1], [1, 0, 0, 0],
])
def test_window_threshold_fails_unless_one_step(flags):
    with pytest.raises(MeasurementError):
        models.window_threshold([1e-9, 1.1e-9, 1.2e-9, 1.3e-9], np.array(flags, dtype=bool))


def test_release_delays_known_answer():
    period = 1 / 640e6
    clock = 0.1e-9 + period * np.arange(40)
    releases = np.array([1.0e-9, 20.0e-9])
    # fb follows the 8th clock edge after each release by 0.5 ns
    fb = [clock[clock > release][7] + 0.5e-9 for release in releases]
    result = models.release_delays(releases, clock, np.array(fb), 15e-9)
    assert result["div_prop_s"] == pytest.approx(0.5e-9)
    assert result["counts"] == [8, 8]
    assert result["first_edges"][0] == pytest.approx(fb[0] - releases[0])


def test_release_delays_missing_fb_fails():
    clock = 0.1e-9 + np.arange(40) / 640e6
    with pytest.raises(MeasurementError):
        models.release_delays(np.array([1e-9]), clock, np.array([30e-9]), 15e-9)


def test_rise_time():
    t = np.linspace(0, 3e-6, 3001)
    current = np.where(t < 20e-9, 0.0, 4.5e-3 * (1 - np.exp(-(t - 20e-9) / 200e-9)))
    assert models.rise_time(t, current, 20e-9, 2.8e-6) == pytest.approx(200e-9 * np.log(10), rel=0.01)
    with pytest.raises(MeasurementError):
        models.rise_time(t, current * (t / 3e-6), 20e-9, 2.8e-6)


def test_build_up():
    t = np.linspace(0, 12e-9, 12001)
    envelope = 0.9 / (1 + 89 * np.exp(-t / 0.5e-9))
    result = {"t": t, "differential": envelope * np.sin(2 * np.pi * 2.56e9 * t)}
    when, settled = models.build_up(result, 0.01)
    assert settled == pytest.approx(0.9, rel=0.01)
    expected = 0.5e-9 * np.log(89 / (1 / 0.9 - 1))
    assert when == pytest.approx(expected, abs=0.4e-9)
    with pytest.raises(MeasurementError):
        models.build_up({"t": t, "differential": 0.005 * np.sin(2 * np.pi * 2.56e9 * t)}, 0.01)


def test_pull_range_gain_spans_both_segments():
    # slope 100 MHz/V below 0.55 V and 140 MHz/V above, with the low end right at the bend
    voltages = np.arange(0.4, 1.41, 0.05)
    shape = np.where(voltages < 0.55, 100e6 * (voltages - 0.55), 140e6 * (voltages - 0.55))
    bands = {band: 2.5e9 + shape - 25e6 * band for band in range(16)}
    at_preset = [2.545e9 - 25e6 * band for band in range(16)]
    ends, _ = models.pull_range({"voltages": voltages, "bands": bands, "at_preset": at_preset}, 0, 2.545e9)
    assert ends["low"][0] == pytest.approx(0.55)
    assert ends["low"][1] == pytest.approx(120e6)
    assert ends["high"][0] == pytest.approx(0.55 + 65e6 / 140e6)
    assert ends["high"][1] == pytest.approx(140e6)


def test_pull_range_too_near_the_table_end_fails():
    voltages = np.arange(0.4, 1.41, 0.05)
    bands = {band: 2.4e9 + 100e6 * voltages - 25e6 * band for band in range(16)}
    at_preset = [2.4e9 + 100e6 * 1.35 - 25e6 * band for band in range(16)]
    with pytest.raises(MeasurementError):
        models.pull_range({"voltages": voltages, "bands": bands, "at_preset": at_preset}, 3, at_preset[3])


@pytest.mark.parametrize("load", [float("nan"), -1e-12, float("inf")])
def test_step_error_rejects_a_bad_input_load(load):
    with pytest.raises(MeasurementError, match="load"):
        models.step_error(None, 6, 0.75, [0.6, 0.75, 0.9], [2.5e9, 2.56e9, 2.6e9], [0.0], [1e-9],
                          characterise.ACQUISITION, load)


def test_last_printed_takes_the_last_value_or_none():
    text = "relock_us = 3.5\nnoise\nrelock_us = 4.25\n"
    assert models.last_printed(text, "relock_us") == pytest.approx(4.25)
    assert models.last_printed("FATAL: phase error not under 20 ps\n", "relock_us") is None


# References of the review runs

def test_review_references_known_answer():
    # sixteen bands 24 MHz apart from 2.74 GHz down, the search left in band 6 at 2.596 GHz
    at_preset = [2.74e9 - 24e6 * code for code in range(16)]
    references = models.review_references(at_preset, 6, 24e6)
    resolution = models.RESOLUTION
    assert references["pull_low"] == pytest.approx((2.596e9 - 24e6 - resolution) / 32)
    assert references["pull_high"] == pytest.approx((2.596e9 + resolution) / 32)
    assert references["end_high"] == pytest.approx((2.74e9 - 12e6) / 32)
    assert references["end_low"] == pytest.approx((2.38e9 - 12e6) / 32)
    assert references["pull_low"] < 2.596e9 / 32 < references["pull_high"]
    assert references["end_low"] < references["end_high"]


@pytest.mark.parametrize("step", [0.0, -24e6])
def test_review_references_reject_a_rising_bank(step):
    with pytest.raises(MeasurementError):
        models.review_references([2.5e9 + 24e6 * code for code in range(16)], 6, step)


def release_case(delay, phases=8, prop=0.5e-9):
    period = 1 / 640e6
    clock = 0.1e-9 + period * np.arange(400)
    releases = 2e-9 + np.arange(phases) * (32 * period + period / phases)
    fb = [clock[clock > release + delay][7] + prop for release in releases]
    return releases, clock, np.array(fb)


@pytest.mark.parametrize("delay", [0.0, 0.3e-9, 0.9e-9, 1.2e-9])
def test_release_delay_known_answer(delay):
    releases, clock, fb = release_case(delay)
    result = models.release_delays(releases, clock, fb, 15e-9)
    period = 1 / 640e6
    # eight phases pin the delay to within an eighth of a period
    assert abs(result["div_release_s"] - delay) <= period / 8
    assert result["div_release_span_s"] <= period / 8 + 1e-15
    assert result["div_prop_s"] == pytest.approx(0.5e-9)


def test_release_delay_catches_a_late_count():
    releases, clock, fb = release_case(0.9e-9)
    early = models.release_delays(*release_case(0.0)[:2], release_case(0.0)[2], 15e-9)["div_release_s"]
    late = models.release_delays(releases, clock, fb, 15e-9)["div_release_s"]
    assert late - early == pytest.approx(0.9e-9, abs=1 / 640e6 / 8)


def test_release_delay_inconsistent_releases_fail():
    period = 1 / 640e6
    releases, clock, fb = release_case(0.2e-9, phases=4)
    # one fb edge a whole clock period early, which no single delay explains
    fb[1] -= 2 * period
    with pytest.raises(MeasurementError):
        models.release_delays(releases, clock, fb, 15e-9)

# Cold-start timeline

TIMELINE = """race_length = 128
band = 6
timeline_bias_us = 1.6187
timeline_race1_start_us = 1.7312
timeline_race1_end_us = 3.3312
timeline_race1_band = 8
timeline_race2_start_us = 3.4937
timeline_race2_end_us = 5.0937
timeline_race2_band = 4
timeline_race3_start_us = 5.2562
timeline_race3_end_us = 6.8562
timeline_race3_band = 6
timeline_race4_start_us = 7.0187
timeline_race4_end_us = 8.6187
timeline_race4_band = 6
races = 4
race_reruns = 1
timeline_pump_us = 8.7812
settled = 1
cold_start_us = 11.5312
"""


def test_timeline_known_answer():
    figures = models.read_timeline(TIMELINE)
    assert figures["timeline_bias_us"] == pytest.approx(1.6187)
    assert figures["timeline_race1_start_us"] == pytest.approx(1.7312)
    assert figures["timeline_race4_end_us"] == pytest.approx(8.6187)
    assert figures["races"] == 4
    assert figures["race_reruns"] == 1
    assert figures["timeline_pump_us"] == pytest.approx(8.7812)
    assert figures["timeline_settled_us"] == pytest.approx(11.5312)
    assert figures["acquisition_us"] == pytest.approx(2.75)
    assert "timeline_race5_start_us" not in figures


@pytest.mark.parametrize("old, new", [
    ("timeline_pump_us = 8.7812\n", ""),
    ("timeline_bias_us = 1.6187\n", ""),
    ("timeline_race3_end_us = 6.8562\n", ""),
    ("races = 4\n", "races = 5\n"),
    ("races = 4\n", "races = 3\n"),
    ("races = 4\n", "races = 0\n"),
    ("race_reruns = 1\n", "race_reruns = 4\n"),
    ("race_reruns = 1\n", ""),
    ("cold_start_us = 11.5312\n", "cold_start_us = nan\n"),
    ("cold_start_us = 11.5312\n", "cold_start_us = 8.0\n"),
    ("timeline_bias_us = 1.6187\n", "timeline_bias_us = 1.6187\ntimeline_bias_us = 1.7\n"),
    ("timeline_race2_start_us = 3.4937", "timeline_race2_start_us = 3.2"),
    ("timeline_race1_start_us = 1.7312\ntimeline_race1_end_us = 3.3312",
     "timeline_race1_start_us = 3.3312\ntimeline_race1_end_us = 1.7312"),
    ("timeline_bias_us = 1.6187", "timeline_bias_us = -1.0000"),
])
def test_timeline_missing_or_garbled_fails(old, new):
    assert old in TIMELINE
    with pytest.raises(MeasurementError):
        models.read_timeline(TIMELINE.replace(old, new))


def test_timeline_empty_log_fails():
    with pytest.raises(MeasurementError):
        models.read_timeline("")


# Worst of several runs

def test_worst_time_in_either_order():
    assert models.worst_time({"own": 11.5, "plus": 14.25, "minus": 12.0}, "cold") == pytest.approx(14.25)
    assert models.worst_time({"minus": 12.0, "plus": 14.25, "own": 11.5}, "cold") == pytest.approx(14.25)
    assert models.worst_time({"own": 14.25, "plus": 11.5}, "cold") == pytest.approx(14.25)
    assert models.worst_time({"plus": 11.5, "own": 14.25}, "cold") == pytest.approx(14.25)


@pytest.mark.parametrize("missing", [None, float("nan"), float("inf"), -1.0, "14.2", True])
def test_worst_time_fails_on_a_missing_run(missing):
    with pytest.raises(MeasurementError, match="1 of 3"):
        models.worst_time({"own": 11.5, "plus": missing, "minus": 12.0}, "cold")
    with pytest.raises(MeasurementError):
        models.worst_time({}, "cold")


def test_static_error_check():
    models.check_static_error("static_error_ps = 10.000\n", 10e-12, "tb")
    models.check_static_error("static_error_ps = -10.000\n", -10e-12, "tb")
    models.check_static_error("static_error_ps = 0.000\n", 0.0, "tb")
    for text, expected in (("static_error_ps = 10.000\n", -10e-12), ("static_error_ps = -10.000\n", 10e-12),
                           ("static_error_ps = 0.000\n", 10e-12), ("static_error_ps = 10.000\n", 0.0),
                           ("static_error_ps = 1.000\n", 10e-12), ("static_error_ps = nan\n", 0.0),
                           ("relock_us = 1.2\n", 0.0), ("", 10e-12)):
        with pytest.raises(MeasurementError):
            models.check_static_error(text, expected, "tb")

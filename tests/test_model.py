import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

from measure import MeasurementError  # noqa: E402
import model  # noqa: E402


def tank(capacitance):
    return 1 / (2 * np.pi * np.sqrt(1e-9 * capacitance))


def test_tuning_construction_matches_a_tank():
    # A tank of 1 nH with a bank of 16 steps of 40 fF and a varactor from 0.9 to 1.1 pF
    bank = 0.7e-12 + 40e-15 * np.arange(16)
    voltages = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4]
    varactor = np.linspace(1.1e-12, 0.9e-12, len(voltages))
    at_vcal = tank(bank + varactor[2])
    table = model.build_tuning(at_vcal, voltages, tank(bank[6] + varactor), 6)
    for band in (0, 6, 15):
        assert np.allclose(table[band], tank(bank[band] + varactor), rtol=1e-12)
    # a plain shift in frequency would be off by about 2 MHz at the ends of band 0
    shifted = tank(bank[6] + varactor) + at_vcal[0] - at_vcal[6]
    assert np.max(np.abs(shifted - tank(bank[0] + varactor))) > 1e6


def test_tuning_construction_rejects_bad_input():
    voltages = [0.4, 0.6, 0.8]
    good = tank(1e-12 - np.array([0, 0.05e-12, 0.1e-12]))
    with pytest.raises(MeasurementError):
        model.build_tuning(np.full(15, 2.5e9), voltages, good, 6)
    with pytest.raises(MeasurementError):
        model.build_tuning(np.full(16, 2.5e9), voltages, good[::-1], 6)
    with pytest.raises(MeasurementError):
        model.build_tuning(np.full(16, np.nan), voltages, good, 6)


def test_pull_range_ends():
    voltages = np.arange(0.4, 1.41, 0.05)
    bands = {band: 2.4e9 + 100e6 * voltages - 25e6 * band for band in range(16)}
    at_preset = [2.4e9 + 100e6 * 0.9 - 25e6 * band for band in range(16)]
    ends, step = model.pull_range({"voltages": voltages, "bands": bands, "at_preset": at_preset}, 3, at_preset[3])
    assert step == pytest.approx(25e6)
    assert ends["high"][0] == pytest.approx(0.9 + 0.2)
    assert ends["low"][0] == pytest.approx(0.9 - 0.45)
    assert ends["low"][1] == pytest.approx(100e6)


def test_settling_tau_known_answer():
    t = np.linspace(0, 600e-9, 6001)
    v = 0.9 - 0.9 * np.exp(-t / 60e-9)
    assert model.settling_tau(t, v, 0.9) == pytest.approx(60e-9, rel=0.01)
    slower = 0.9 - 0.9 * np.exp(-t / 120e-9)
    assert model.settling_tau(t, slower, 0.9) == pytest.approx(120e-9, rel=0.01)


def test_settling_tau_falling_and_unsettled():
    t = np.linspace(0, 600e-9, 6001)
    assert model.settling_tau(t, 0.5 + 1.3 * np.exp(-t / 50e-9), 0.5) == pytest.approx(50e-9, rel=0.01)
    with pytest.raises(MeasurementError):
        model.settling_tau(t, 0.9 - 0.9 * np.exp(-t / 300e-9), 0.9)
    with pytest.raises(MeasurementError):
        model.settling_tau(t, np.full(t.size, 0.9), 0.9)


def test_window_threshold():
    offsets = np.arange(0.7e-9, 1.51e-9, 0.05e-9)
    flags = offsets > 1.07e-9
    assert model.window_threshold(offsets, flags) == pytest.approx(1.075e-9)


@pytest.mark.parametrize("flags", [
    [0, 0, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1], [1, 0, 0, 0],
])
def test_window_threshold_fails_unless_one_step(flags):
    with pytest.raises(MeasurementError):
        model.window_threshold([1e-9, 1.1e-9, 1.2e-9, 1.3e-9], np.array(flags, dtype=bool))


def test_release_delays_known_answer():
    period = 1 / 640e6
    clock = 0.1e-9 + period * np.arange(40)
    releases = np.array([1.0e-9, 20.0e-9])
    # fb follows the 8th clock edge after each release by 0.5 ns
    fb = [clock[clock > release][7] + 0.5e-9 for release in releases]
    result = model.release_delays(releases, clock, np.array(fb), 15e-9)
    assert result["div_prop_s"] == pytest.approx(0.5e-9)
    assert result["counts"] == [8, 8]
    assert result["first_edges"][0] == pytest.approx(fb[0] - releases[0])


def test_release_delays_missing_fb_fails():
    clock = 0.1e-9 + np.arange(40) / 640e6
    with pytest.raises(MeasurementError):
        model.release_delays(np.array([1e-9]), clock, np.array([30e-9]), 15e-9)


def test_rise_time():
    t = np.linspace(0, 3e-6, 3001)
    current = np.where(t < 20e-9, 0.0, 4.5e-3 * (1 - np.exp(-(t - 20e-9) / 200e-9)))
    assert model.rise_time(t, current, 20e-9, 2.8e-6) == pytest.approx(200e-9 * np.log(10), rel=0.01)
    with pytest.raises(MeasurementError):
        model.rise_time(t, current * (t / 3e-6), 20e-9, 2.8e-6)


def test_build_up():
    t = np.linspace(0, 12e-9, 12001)
    envelope = 0.9 / (1 + 89 * np.exp(-t / 0.5e-9))
    result = {"t": t, "differential": envelope * np.sin(2 * np.pi * 2.56e9 * t)}
    when, settled = model.build_up(result, 0.01)
    assert settled == pytest.approx(0.9, rel=0.01)
    expected = 0.5e-9 * np.log(89 / (1 / 0.9 - 1))
    assert when == pytest.approx(expected, abs=0.4e-9)
    with pytest.raises(MeasurementError):
        model.build_up({"t": t, "differential": 0.005 * np.sin(2 * np.pi * 2.56e9 * t)}, 0.01)


def test_pull_range_gain_spans_both_segments():
    # slope 100 MHz/V below 0.55 V and 140 MHz/V above, with the low end right at the bend
    voltages = np.arange(0.4, 1.41, 0.05)
    shape = np.where(voltages < 0.55, 100e6 * (voltages - 0.55), 140e6 * (voltages - 0.55))
    bands = {band: 2.5e9 + shape - 25e6 * band for band in range(16)}
    at_preset = [2.545e9 - 25e6 * band for band in range(16)]
    ends, _ = model.pull_range({"voltages": voltages, "bands": bands, "at_preset": at_preset}, 0, 2.545e9)
    assert ends["low"][0] == pytest.approx(0.55)
    assert ends["low"][1] == pytest.approx(120e6)
    assert ends["high"][0] == pytest.approx(0.55 + 65e6 / 140e6)
    assert ends["high"][1] == pytest.approx(140e6)


def test_pull_range_too_near_the_table_end_fails():
    voltages = np.arange(0.4, 1.41, 0.05)
    bands = {band: 2.4e9 + 100e6 * voltages - 25e6 * band for band in range(16)}
    at_preset = [2.4e9 + 100e6 * 1.35 - 25e6 * band for band in range(16)]
    with pytest.raises(MeasurementError):
        model.pull_range({"voltages": voltages, "bands": bands, "at_preset": at_preset}, 3, at_preset[3])


def test_review_references_known_answer():
    # sixteen bands 24 MHz apart from 2.74 GHz down, the search left in band 6 at 2.596 GHz
    at_preset = [2.74e9 - 24e6 * code for code in range(16)]
    references = model.review_references(at_preset, 6, 24e6)
    resolution = model.RESOLUTION
    assert references["pull_low"] == pytest.approx((2.596e9 - 24e6 - resolution) / 32)
    assert references["pull_high"] == pytest.approx((2.596e9 + resolution) / 32)
    assert references["end_high"] == pytest.approx((2.74e9 - 12e6) / 32)
    assert references["end_low"] == pytest.approx((2.38e9 - 12e6) / 32)
    assert references["pull_low"] < 2.596e9 / 32 < references["pull_high"]
    assert references["end_low"] < references["end_high"]


@pytest.mark.parametrize("step", [0.0, -24e6])
def test_review_references_reject_a_rising_bank(step):
    with pytest.raises(MeasurementError):
        model.review_references([2.5e9 + 24e6 * code for code in range(16)], 6, step)


def release_case(delay, phases=8, prop=0.5e-9):
    period = 1 / 640e6
    clock = 0.1e-9 + period * np.arange(400)
    releases = 2e-9 + np.arange(phases) * (32 * period + period / phases)
    fb = [clock[clock > release + delay][7] + prop for release in releases]
    return releases, clock, np.array(fb)


@pytest.mark.parametrize("delay", [0.0, 0.3e-9, 0.9e-9, 1.2e-9])
def test_release_delay_known_answer(delay):
    releases, clock, fb = release_case(delay)
    result = model.release_delays(releases, clock, fb, 15e-9)
    period = 1 / 640e6
    # eight phases pin the delay to within an eighth of a period
    assert abs(result["div_release_s"] - delay) <= period / 8
    assert result["div_release_span_s"] <= period / 8 + 1e-15
    assert result["div_prop_s"] == pytest.approx(0.5e-9)


def test_release_delay_catches_a_late_count():
    releases, clock, fb = release_case(0.9e-9)
    early = model.release_delays(*release_case(0.0)[:2], release_case(0.0)[2], 15e-9)["div_release_s"]
    late = model.release_delays(releases, clock, fb, 15e-9)["div_release_s"]
    assert late - early == pytest.approx(0.9e-9, abs=1 / 640e6 / 8)


def test_release_delay_inconsistent_releases_fail():
    period = 1 / 640e6
    releases, clock, fb = release_case(0.2e-9, phases=4)
    # one fb edge a whole clock period early, which no single delay explains
    fb[1] -= 2 * period
    with pytest.raises(MeasurementError):
        model.release_delays(releases, clock, fb, 15e-9)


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
    figures = model.read_timeline(TIMELINE)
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
        model.read_timeline(TIMELINE.replace(old, new))


def test_timeline_empty_log_fails():
    with pytest.raises(MeasurementError):
        model.read_timeline("")


def test_worst_time_in_either_order():
    assert model.worst_time({"own": 11.5, "plus": 14.25, "minus": 12.0}, "cold") == pytest.approx(14.25)
    assert model.worst_time({"minus": 12.0, "plus": 14.25, "own": 11.5}, "cold") == pytest.approx(14.25)
    assert model.worst_time({"own": 14.25, "plus": 11.5}, "cold") == pytest.approx(14.25)
    assert model.worst_time({"plus": 11.5, "own": 14.25}, "cold") == pytest.approx(14.25)


@pytest.mark.parametrize("missing", [None, float("nan"), float("inf"), -1.0, "14.2", True])
def test_worst_time_fails_on_a_missing_run(missing):
    with pytest.raises(MeasurementError, match="1 of 3"):
        model.worst_time({"own": 11.5, "plus": missing, "minus": 12.0}, "cold")
    with pytest.raises(MeasurementError):
        model.worst_time({}, "cold")


def test_static_error_check():
    model.check_static_error("static_error_ps = 10.000\n", 10e-12, "tb")
    model.check_static_error("static_error_ps = -10.000\n", -10e-12, "tb")
    model.check_static_error("static_error_ps = 0.000\n", 0.0, "tb")
    for text, expected in (("static_error_ps = 10.000\n", -10e-12), ("static_error_ps = -10.000\n", 10e-12),
                           ("static_error_ps = 0.000\n", 10e-12), ("static_error_ps = 10.000\n", 0.0),
                           ("static_error_ps = 1.000\n", 10e-12), ("static_error_ps = nan\n", 0.0),
                           ("relock_us = 1.2\n", 0.0), ("", 10e-12)):
        with pytest.raises(MeasurementError):
            model.check_static_error(text, expected, "tb")


# Power and jitter figure of merit

def test_figure_of_merit_worked_example():
    # 10 log10(0.25e-24 * 16) = -233.98
    base = model.loop_noise.figure_of_merit(0.5e-12, 16.0)
    assert base == pytest.approx(-233.979, abs=0.001)
    # twice the jitter costs 6 dB, twice the power 3 dB
    assert model.loop_noise.figure_of_merit(1e-12, 16.0) - base == pytest.approx(6.021, abs=0.001)
    assert model.loop_noise.figure_of_merit(0.5e-12, 32.0) - base == pytest.approx(3.010, abs=0.001)


@pytest.mark.parametrize("jitter, power", [(0.5e-12, 0.0), (0.5e-12, -16.0), (0.0, 16.0), (-1e-12, 16.0),
                                           (None, 16.0), (0.5e-12, None), (float("nan"), 16.0)])
def test_figure_of_merit_needs_positive_inputs(jitter, power):
    with pytest.raises(MeasurementError):
        model.loop_noise.figure_of_merit(jitter, power)


def test_lock_power_adds_every_part():
    currents = {"oscillator": 8e-3, "pump": 0.5e-3, "filter": 1e-9, "detector": 0.1e-3}
    assert model.lock_power(1.8, currents) == pytest.approx(1.8 * 8.600001, rel=1e-12)


@pytest.mark.parametrize("currents", [{}, {"oscillator": 8e-3, "pump": -1e-6}, {"oscillator": float("nan")},
                                      {"oscillator": None}])
def test_lock_power_rejects_missing_or_negative_currents(currents):
    with pytest.raises(MeasurementError):
        model.lock_power(1.8, currents)


def test_settled_start_reads_a_settled_run():
    text = "band = 6\nsettled = 1\ncold_start_us = 35.3812\n"
    assert model.settled_start(text, "runts") == pytest.approx(35.3812, abs=1e-9)


@pytest.mark.parametrize("text", [
    "settled = 0\ncold_start_us = 80.0000\n",
    "settled = 1\n",
    "cold_start_us = 35.3812\n",
    "settled = 1\ncold_start_us = 35.3\ncold_start_us = 17.6\n",
    "settled = 1\ncold_start_us = nan\n",
    "settled = 1\ncold_start_us = -1.0000\n",
    "",
])
def test_settled_start_rejects_a_run_without_the_figure(text):
    with pytest.raises(MeasurementError):
        model.settled_start(text, "runts")


# Phase race

def test_release_schedule_steps_an_eighth_of_the_640_mhz_clock():
    edges, releases, changes = model.release_schedule(8)
    period = 12.5e-9
    clock = 1 / 640e6
    assert len(edges) == 24 and len(releases) == 8
    phases = [(release - releases[0]) / clock % 1 for release in releases]
    assert phases == pytest.approx([k / 8 for k in range(8)], abs=1e-6)
    # div_rst_n rises half a period before each release and falls before the next slot's reset edge
    rises = [when for when, level in changes if level == 1]
    falls = [when for when, level in changes if level == 0]
    assert np.array(releases) - np.array(rises) == pytest.approx(period / 2, abs=1e-15)
    assert np.array(falls) - np.array(releases) == pytest.approx(1.5 * period, abs=1e-15)
    assert all(release in [rise for rise, _ in edges] for release in releases)


def test_release_errors_known_answer():
    period = 12.5e-9
    first = period + np.array([-0.4, 0.1, 0.9, 0.3]) * 1e-9
    result = model.release_errors(first, period)
    assert result["release_error_min_s"] == pytest.approx(-0.4e-9)
    assert result["release_error_max_s"] == pytest.approx(0.9e-9)
    assert result["release_error_mean_s"] == pytest.approx(0.225e-9)
    assert result["release_error_half_spread_s"] == pytest.approx(0.65e-9)
    # the same edges in the other order give the same extremes
    again = model.release_errors(first[::-1], period)
    assert again["release_error_min_s"] == pytest.approx(-0.4e-9)
    assert again["release_error_max_s"] == pytest.approx(0.9e-9)


@pytest.mark.parametrize("first", [[], [12.5e-9], [12.5e-9, float("nan")], ["a", "b"], [12.5e-9, 20e-9]])
def test_release_errors_garbled_fail(first):
    with pytest.raises(MeasurementError):
        model.release_errors(first, 12.5e-9)


def test_release_edges_picks_the_reference_edge_of_each_release():
    period = 12.5e-9
    ref = 3e-9 + period * np.arange(6) + 20e-12
    releases = [3e-9 + period, 3e-9 + 4 * period]
    retimed = np.array(releases) + 0.25e-9
    found = model.release_edges(ref, retimed, releases)
    assert found == pytest.approx(np.array(releases) + 20e-12)
    with pytest.raises(MeasurementError):
        model.release_edges(ref, retimed[:1], releases)
    with pytest.raises(MeasurementError):
        model.release_edges(ref, np.array(releases) - 0.1e-9, releases)


def test_race_drift_known_answer():
    tau, length, period = 100e-9, 16, 12.5e-9
    window = (length + 1) * period
    # first race 300 ns after the start with 10 MHz of start drift
    worst, first, change = model.race_drift(10e6, 0.0, tau, length, 300e-9)
    expected = 10e6 / 2.56e9 * tau * (np.exp(-3.0) - np.exp(-(300e-9 + window) / tau))
    assert first == pytest.approx(expected, rel=1e-9)
    assert change == 0.0 and worst == first
    # a band change of 4 codes at 0.25 MHz a code, the race 4 cycles after it
    worst, first, change = model.race_drift(0.0, -0.25e6, tau, length, 300e-9)
    expected = 1e6 / 2.56e9 * tau * (np.exp(-4 * period / tau) - np.exp(-(4 * period + window) / tau))
    assert change == pytest.approx(expected, rel=1e-9)
    assert worst == change and first == 0.0


def test_race_drift_takes_the_worse_either_way():
    small, large = model.race_drift(1e6, 0.25e6, 100e-9, 16, 300e-9), model.race_drift(50e6, 0.25e6, 100e-9, 16, 300e-9)
    assert small[0] == small[2] > small[1]
    assert large[0] == large[1] > large[2]


@pytest.mark.parametrize("arguments", [
    (None, 0.2e6, 100e-9, 16, 300e-9), (1e6, 0.2e6, 0.0, 16, 300e-9), (1e6, 0.2e6, 100e-9, 16, -1e-9),
    (1e6, float("nan"), 100e-9, 16, 300e-9), (1e6, 0.2e6, 100e-9, 1, 300e-9), (1e6, 0.2e6, 100e-9, 16.0, 300e-9),
])
def test_race_drift_garbled_fails(arguments):
    with pytest.raises(MeasurementError):
        model.race_drift(*arguments)


def test_race_figures_known_answer():
    # 1 ns at fb over 16 periods of 12.5 ns is 1/200 of 2.56 GHz
    figures = model.race_figures(0.7e-9, 0.4e-9, -0.1e-9, 0.2e-9, 16)
    assert figures["resolution_hz"] == pytest.approx(2.56e9 / 200, rel=1e-9)
    assert figures["bias_hz"] == pytest.approx(0.5e-9 * 2.56e9 / 200e-9, rel=1e-9)
    # a sampler that needs fb later reads fast, so it takes from the bias
    assert model.race_figures(0.7e-9, 0.4e-9, 0.1e-9, 0.2e-9, 16)["bias_hz"] == pytest.approx(
        0.3e-9 * 2.56e9 / 200e-9, rel=1e-9)
    assert model.race_figures(0.7e-9, 0.4e-9, 0.1e-9, 0.2e-9, 32)["resolution_hz"] == pytest.approx(
        2.56e9 / 400, rel=1e-9)


@pytest.mark.parametrize("arguments", [
    (-0.1e-9, 0.4e-9, 0.0, 0.2e-9, 16), (0.7e-9, None, 0.0, 0.2e-9, 16), (0.7e-9, 0.4e-9, float("inf"), 0.2e-9, 16),
    (0.7e-9, 0.4e-9, 0.0, -0.2e-9, 16), (0.7e-9, 0.4e-9, 0.0, 0.2e-9, 0),
])
def test_race_figures_garbled_fail(arguments):
    with pytest.raises(MeasurementError):
        model.race_figures(*arguments)


# Searched band's pull against the phase race's budget

def test_searched_pull_known_answer():
    assert model.searched_pull("release_pull_mhz = 23.406\n", 10.5, 3.3, 24.5) == pytest.approx(23.406)
    assert model.searched_pull("release_pull_mhz = -13.0\n", 10.5, 3.3, 24.5) == pytest.approx(-13.0)


@pytest.mark.parametrize("pull, bias", [(-14.5, 3.3), (38.5, 3.3), (-14.5, -3.3), (38.5, -3.3)])
def test_searched_pull_outside_the_budget_fails(pull, bias):
    with pytest.raises(MeasurementError, match="budget"):
        model.searched_pull(f"release_pull_mhz = {pull}\n", 10.5, bias, 24.5)


@pytest.mark.parametrize("text", ["", "release_pull_mhz = nan\n", "release_pull_mhz = 1\nrelease_pull_mhz = 2\n",
                                  "release_pull_mhz = many\n"])
def test_searched_pull_missing_or_garbled_fails(text):
    with pytest.raises(MeasurementError):
        model.searched_pull(text, 10.5, 3.3, 24.5)


def test_searched_pull_needs_a_budget():
    with pytest.raises(MeasurementError):
        model.searched_pull("release_pull_mhz = 5\n", 0.0, 3.3, 24.5)
    with pytest.raises(MeasurementError):
        model.searched_pull("release_pull_mhz = 5\n", 10.5, 3.3, -1.0)


def test_review_references_take_a_wider_budget():
    at_preset = [2.5e9 + 24e6 * (15 - code) for code in range(16)]
    narrow = model.review_references(at_preset, 6, 24e6)
    wide = model.review_references(at_preset, 6, 24e6, resolution=25e6)
    assert wide["pull_high"] - narrow["pull_high"] == pytest.approx(5e6 / 32)
    assert narrow["pull_low"] - wide["pull_low"] == pytest.approx(5e6 / 32)
    assert wide["end_high"] == narrow["end_high"]

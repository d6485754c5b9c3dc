import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

from detector import (current_figures, edge_offset, event_charge, gain_ratio, spur_dbc, static_terms, switch_pulses,
                      switch_timing, switched_charge, term_figures, term_schedule)  # noqa: E402
from measure import MeasurementError  # noqa: E402
import runs  # noqa: E402

PS = 1e-12
FC = 1e-15
PERIOD = 12.5e-9
REFERENCE = 80e6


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


def test_event_charge_takes_off_the_baseline():
    current = 3e-6 + np.where((TIME > 5e-9) & (TIME < 5.4e-9), 100e-6, 0.0)
    assert event_charge(TIME, current, 4e-9, 8e-9, (3e-9, 4e-9)) == pytest.approx(40 * FC, rel=1e-3, abs=0)
    assert event_charge(TIME, -current, 4e-9, 8e-9, (3e-9, 4e-9)) == pytest.approx(-40 * FC, rel=1e-3, abs=0)


@pytest.mark.parametrize("quiet", [(4e-9, 5e-9), (3e-9,), None, (-2e-9, -1e-9)])
def test_event_charge_bad_quiet_window(quiet):
    with pytest.raises(MeasurementError):
        event_charge(TIME, np.zeros_like(TIME), 4e-9, 8e-9, quiet)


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


def synthetic_terms(capacitance=0.26e-12, at_zero=0.5 * FC, up_width=380 * PS, dn_width=372 * PS, offset=4 * PS):
    schedule = term_schedule(0.85, offset)
    t = np.linspace(0, schedule["stop"], 400001)
    differences = np.array([1.4e-3, -48e-3, 52e-3])
    current = np.zeros_like(t)
    rep = np.full_like(t, 0.85)
    gates = {name: np.zeros_like(t) for pair in runs.GATES.values() for name in pair}
    for event, difference in zip(schedule["events"], differences):
        inside = (t > event + 1e-9) & (t < event + 1.2e-9)
        current[inside] = (at_zero + capacitance * difference) / 0.2e-9
        rep[(t > event - 3e-9) & (t < event + 3e-9)] += difference
    for name, begin, width in (("up", 0.0, up_width), ("dn", offset, dn_width)):
        high, low = runs.GATES[name]
        for event in schedule["events"]:
            shape = np.clip(np.minimum((t - event - 0.3e-9 - begin) / 40e-12 + 0.5,
                                       (event + 0.3e-9 + begin + width - t) / 40e-12 + 0.5), 0, 1)
            gates[high] = np.maximum(gates[high], VDD * shape)
        gates[low] = VDD - gates[high]
    wave = {"ref": np.zeros_like(t), "fb": np.zeros_like(t), "vctrl": np.full_like(t, 0.85), "xpump.rep": rep,
            runs.SENSE: current, **gates}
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
    high, low = runs.GATES["dn"]
    late = t > schedule["events"][2] - 1e-9
    wave[high][late], wave[low][late] = 0.0, VDD
    with pytest.raises(MeasurementError):
        term_figures(t, wave, schedule, VDD, 130e-6, 128e-6)


# Race sampler

import detector  # noqa: E402


def test_sampler_flip_known_answer():
    offsets = np.array([-30, -10, 5, 9, 40]) * PS
    flip, gap = detector.sampler_flip(offsets, [0, 0, 0, 1, 1])
    assert flip == pytest.approx(7 * PS) and gap == pytest.approx(4 * PS)
    # the same readings given in another order
    order = [4, 2, 0, 3, 1]
    assert detector.sampler_flip(offsets[order], np.array([0, 0, 0, 1, 1])[order]) == pytest.approx((7 * PS, 4 * PS))
    # a negative offset: fb may lead by 12 ps and still read late
    flip, _ = detector.sampler_flip(np.array([-20, -14, -10, 0]) * PS, [0, 0, 1, 1])
    assert flip == pytest.approx(-12 * PS)


@pytest.mark.parametrize("offsets, readings", [
    ([-10e-12, 10e-12], [1, 0]),
    ([-10e-12, 0.0, 10e-12], [0, 1, 0]),
    ([-10e-12, 10e-12], [0, 0]),
    ([-10e-12, 10e-12], [0, 2]),
    ([-10e-12, -10e-12, 10e-12], [0, 0, 1]),
    ([0.0], [1]),
    ([float("nan"), 10e-12], [0, 1]),
])
def test_sampler_flip_garbled_fails(offsets, readings):
    with pytest.raises(MeasurementError):
        detector.sampler_flip(offsets, readings)


def test_race_fb_edges_put_the_armed_edge_at_the_offset():
    for offset in (-1e-9, 30e-12, PERIOD):
        edges, first_fall = detector.race_fb_edges(offset, 4, detector.RACE_START + 6 * PERIOD)
        assert edges[3][0] - (detector.RACE_START + 4 * PERIOD) == pytest.approx(offset, abs=1e-18)
        assert first_fall == pytest.approx(edges[0][0] - (PERIOD + offset / 4) / 2)
    # fb a whole period late has its third edge inside the armed window, late on its reference edge
    edges, _ = detector.race_fb_edges(PERIOD, 4, detector.RACE_START + 6 * PERIOD)
    times = detector.race_times(4)
    inside = [rise for rise, _ in edges if times["arm"][0] < rise < times["arm"][1]]
    assert len(inside) == 1 and inside[0] == pytest.approx(detector.RACE_START + 3.75 * PERIOD)


def test_race_times_place_arm_around_the_armed_comparison():
    times = detector.race_times(16)
    assert times["arm"][0] < times["compared"] < times["arm"][1]
    assert times["arm"][1] - times["arm"][0] == pytest.approx(PERIOD)
    assert times["reads"][0] < times["arm"][0] and times["arm"][1] < times["reads"][1] < times["reads"][2]
    for length in (1, 4.0, True):
        with pytest.raises(MeasurementError):
            detector.race_times(length)


def test_sampler_level():
    t = np.linspace(0, 10e-9, 11)
    wave = np.array([0, 0, 0, 0.9, 1.8, 1.8, 1.8, 1.8, 1.8, 0.1, 0.0])
    assert detector.sampler_level(t, wave, 1.5e-9, 1.8) == 0
    assert detector.sampler_level(t, wave, 6e-9, 1.8) == 1
    with pytest.raises(MeasurementError):
        detector.sampler_level(t, wave, 3e-9, 1.8)


def test_has_mismatch(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert detector.has_mismatch(path)
    path.write_text("* tt\n.param MC_MM_SWITCH=0\n")
    assert not detector.has_mismatch(path)
    for text in ("* tt\n", ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n", ".param MC_MM_SWITCH=x\n"):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            detector.has_mismatch(path)

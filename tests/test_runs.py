import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import measure  # noqa: E402
from measure import MeasurementError  # noqa: E402
import runs  # noqa: E402
from runs import pump_charges  # noqa: E402

PS = 1e-12
FC = 1e-15
PERIOD = 12.5e-9
VDD = 1.8


def detector_record(charges):
    per_offset = runs.SETTLING_CYCLES + runs.MEASURED_CYCLES
    cycles = per_offset * len(charges)
    t = np.linspace(0, runs.DETECTOR_START + (cycles + 0.5) * PERIOD, 200 * (cycles + 2) + 1)
    edges = runs.DETECTOR_START + PERIOD * np.arange(cycles + 1)
    ref = np.zeros_like(t)
    for edge in edges:
        ref[(t >= edge) & (t < edge + PERIOD / 2)] = VDD
    current = np.zeros_like(t)
    step = t[1] - t[0]
    for cycle, edge in enumerate(edges[:-1]):
        index = int(np.searchsorted(t, edge + 1e-9))
        current[index] = charges[cycle // per_offset] / step
    return t, {"ref": ref, runs.SENSE: current}


def test_pump_charges_known_answer():
    t, wave = detector_record([-2.5 * FC, 6.5 * FC])
    assert pump_charges(t, wave, 2, VDD) == pytest.approx([-2.5 * FC, 6.5 * FC], rel=1e-6, abs=0)


def test_pump_charges_wrong_count():
    t, wave = detector_record([-2.5 * FC, 6.5 * FC])
    with pytest.raises(MeasurementError):
        pump_charges(t, wave, 3, VDD)


class FakeCorner:
    vdd = VDD


def fake_detector_run(corner, label, offsets, lock, load, ports):
    """A record of the right shape: fb at each offset and a charge per cycle of 0.15 fC/ps times the offset."""
    per_offset = runs.SETTLING_CYCLES + runs.MEASURED_CYCLES
    cycles = per_offset * len(offsets)
    t = np.linspace(0, runs.DETECTOR_START + (cycles + 0.5) * PERIOD, 200 * (cycles + 2) + 1)
    edges = runs.DETECTOR_START + PERIOD * np.arange(cycles + 1)
    shifts = np.repeat(list(offsets) + [offsets[-1]], [per_offset] * len(offsets) + [1])
    wave = {name: np.zeros_like(t) for name in ("ref", "fb", runs.SENSE)}
    charge_slope = 0.15 * FC / PS
    ramp = np.zeros_like(t)
    for cycle, (edge, shift) in enumerate(zip(edges, shifts)):
        wave["ref"][(t >= edge) & (t < edge + PERIOD / 2)] = VDD
        wave["fb"][(t >= edge + shift) & (t < edge + shift + PERIOD / 2)] = VDD
        if cycle < cycles:
            index = int(np.searchsorted(t, edge + 1e-9))
            wave[runs.SENSE][index] = charge_slope * shift / (t[1] - t[0])
            ramp[t >= edge + 1e-9] += charge_slope * shift
    wave["vc1"] = 0.9 + ramp / (runs.C1 + runs.C2 + load)
    wave["vctrl"] = wave["vc1"].copy()
    return t, wave, 0.0


@pytest.mark.parametrize("pump", [False, True])
def test_offset_sweep_interface(monkeypatch, pump):
    monkeypatch.setattr(runs, "detector_run", fake_detector_run)
    point = {"lock": 0.9, "load": 1.2e-12}
    result = runs.offset_sweep(FakeCorner(), point, ["vdd"], pump=pump) if pump else \
        runs.offset_sweep(FakeCorner(), point, ["vdd"])
    assert len(result) == (5 if pump else 4)
    nominal, offsets, charges = result[:3]
    assert sorted(nominal) == pytest.approx(np.array([-60, -20, 20, 60]) * PS, rel=1e-9, abs=0)
    assert measure.zero_crossing(offsets, charges) == pytest.approx(0.0, abs=0.5 * PS)
    if pump:
        assert result[4] == pytest.approx(0.15 * FC / PS * nominal, rel=1e-3, abs=1e-3 * FC)


def test_compliance_known_answer():
    v = np.linspace(0.05, 1.75, 341)
    up = 160e-6 * np.clip((1.6 - v) / 0.2, 0, 1)
    dn = 160e-6 * np.clip((v - 0.1) / 0.2, 0, 1)
    low, high = runs.compliance(v, up, dn, 0.9)
    assert low == pytest.approx(0.28, abs=0.006)
    assert high == pytest.approx(1.42, abs=0.006)
    # swapping the currents moves both limits
    assert runs.compliance(v, dn[::-1], up[::-1], 0.9) != (low, high)


def test_compliance_fails_off_the_sweep_or_without_current():
    v = np.linspace(0.05, 1.75, 341)
    current = np.full(v.size, 160e-6)
    with pytest.raises(MeasurementError):
        runs.compliance(v, current, current, 1.8)
    with pytest.raises(MeasurementError):
        runs.compliance(v, current, -current, 0.9)
    with pytest.raises(MeasurementError):
        runs.compliance(v[::-1], current, current, 0.9)


# Oscillator dynamics

def rate_edges(rate, stop, step=1e-12):
    t = np.arange(0.0, stop, step)
    phase = np.concatenate([[0.0], np.cumsum(rate(t[:-1] + step / 2) * step)])
    return np.interp(np.arange(1, int(phase[-1])), phase, t)


def dynamics_records(start_drift=4e6, start_tau=200e-9, band_drift=0.2e6, share=0.1, lag_tau=150e-9, gain=150e6,
                     background=0.3e6):
    """Edges of the settled, start, band-change and control-step runs, each with the same slow background drift."""
    change = runs.CHANGE_AT
    stop = runs.DYNAMICS_RUN

    def drift(t):
        return background * np.exp(-t / 900e-9)

    reference = rate_edges(lambda t: 2.53e9 + drift(t), stop)
    start = rate_edges(lambda t: 2.53e9 + drift(t) + start_drift * np.exp(-t / start_tau), stop)
    band = rate_edges(lambda t: drift(t) + np.where(t < change, 2.53e9,
                                                    2.505e9 + band_drift * np.exp(-(t - change) / start_tau)),
                      stop * 3 / 4)
    full = gain * runs.LAG_STEP
    step = rate_edges(lambda t: drift(t) + np.where(t < change, 2.53e9,
                                                    2.53e9 + full * (1 - share * np.exp(-(t - change) / lag_tau))),
                      stop)
    return reference, start, band, step


def test_dynamics_known_answer():
    figures = runs.dynamics_figures(*dynamics_records(), band=8)
    assert figures["start_drift_hz"] == pytest.approx(4e6, rel=0.05)
    assert figures["drift_tau_s"] == pytest.approx(200e-9, rel=0.05)
    assert figures["band_drift_hz"] == pytest.approx(0.2e6, rel=0.1)
    assert figures["lag_share"] == pytest.approx(0.1, rel=0.05)
    assert figures["lag_tau_s"] == pytest.approx(150e-9, rel=0.1)
    assert figures["step_gain_hz_per_v"] == pytest.approx(150e6, rel=0.02)


def test_dynamics_see_a_factor_of_two_and_a_sign():
    doubled = runs.dynamics_figures(*dynamics_records(start_drift=-8e6, share=0.2), band=8)
    assert doubled["start_drift_hz"] == pytest.approx(-8e6, rel=0.05)
    assert doubled["lag_share"] == pytest.approx(0.2, rel=0.05)
    # an odd band steps down when its lowest bit flips, so the drift per code changes sign
    assert runs.dynamics_figures(*dynamics_records(), band=9)["band_drift_hz"] < 0


def test_dynamics_with_a_tiny_lag_take_the_starts_time_constant():
    figures = runs.dynamics_figures(*dynamics_records(share=0.001, lag_tau=5e-6), band=8)
    assert figures["lag_share"] < runs.SMALL_LAG
    if figures["lag_tau_fixed"]:
        assert figures["lag_tau_s"] == pytest.approx(figures["drift_tau_s"], rel=1e-12)


def test_dynamics_without_a_band_change():
    reference, start, _, step = dynamics_records()
    figures = runs.dynamics_figures(reference, start, None, step, band=8)
    assert "band_drift_hz" not in figures
    assert figures["lag_share"] == pytest.approx(0.1, rel=0.05)


def test_dynamics_fail_on_a_step_that_moves_down_or_short_records():
    reference, start, band, step = dynamics_records(gain=-150e6)
    with pytest.raises(MeasurementError):
        runs.dynamics_figures(reference, start, band, step, band=8)
    reference, start, band, step = dynamics_records()
    with pytest.raises(MeasurementError):
        runs.dynamics_figures(reference, start[:10], band, step, band=8)


def test_a_slow_start_drift_is_fixed_by_its_known_end():
    figures = runs.dynamics_figures(*dynamics_records(start_drift=3e6, start_tau=900e-9), band=8)
    assert figures["start_drift_hz"] == pytest.approx(3e6, rel=0.05)
    assert figures["drift_tau_s"] == pytest.approx(900e-9, rel=0.1)


def test_the_settled_run_takes_out_the_background():
    without = runs.dynamics_figures(*dynamics_records(background=0.0), band=8)
    with_background = runs.dynamics_figures(*dynamics_records(background=1e6), band=8)
    for name in ("start_drift_hz", "lag_share", "band_drift_hz"):
        assert with_background[name] == pytest.approx(without[name], rel=0.02)


# Lock point

def fake_oscillator(calls):
    def run(corner, band, control, tail=None, name=None):
        calls.append((band, control))
        voltage = 0.95 if control is None else control
        return {"frequency": 2.56e9 + 150e6 * (voltage - 0.8) - 25e6 * (band - 6), "vcal": 0.95, "vctrl": voltage}
    return run


def test_lock_point_held_takes_the_given_band_and_preset(monkeypatch):
    calls, told = [], []
    monkeypatch.setattr(runs, "run_oscillator", fake_oscillator(calls))
    band, vcal, preset, voltages, frequencies = runs.lock_point(None, lambda *pair: told.append(pair), held=(7, 0.93))
    assert (band, preset, vcal) == (7, 0.93, 0.95)
    assert told == [(7, 0.93)]
    assert {code for code, _ in calls} == {7}
    assert voltages[0] == pytest.approx(0.68) and voltages[-1] == pytest.approx(1.18)
    assert len(voltages) == 11


# A held run must start at the voltage of its .ic

def test_held_start_known_answer():
    runs.held_start({"vctrl": np.array([0.7117, 0.7116])}, 0.7117, "offsets_0")
    runs.held_start({"vctrl": np.array([0.7160, 0.7116])}, 0.7117, "offsets_0")


@pytest.mark.parametrize("start", [0.2129, 0.7117 + 0.006, 0.7117 - 0.006, float("nan")])
def test_held_start_elsewhere_fails(start):
    with pytest.raises(MeasurementError, match="offsets_0"):
        runs.held_start({"vctrl": np.array([start, 0.7117])}, 0.7117, "offsets_0")


def test_held_start_empty_fails():
    with pytest.raises(MeasurementError):
        runs.held_start({"vctrl": np.array([])}, 0.7117, "offsets_0")
    with pytest.raises(KeyError):
        runs.held_start({}, 0.7117, "offsets_0")


def test_hold_lines_hold_each_node_and_open():
    lines = runs.hold_lines(("vctrl", "vc1"), 0.71176)
    assert "Vstart_hold start_hold 0 0.7118" in lines
    assert "Sstart_vctrl vctrl start_hold start_gate 0 start_switch" in lines
    assert "Sstart_vc1 vc1 start_hold start_gate 0 start_switch" in lines
    gate = next(line for line in lines if line.startswith("Vstart_gate"))
    assert gate.endswith(f"PWL(0 1 {runs.HOLD_RELEASE:.4e} 0)")


def test_hold_lines_leave_the_detector_nets_alone():
    """The detector's own hold net must never be driven by the start's hold."""
    lines = runs.hold_lines(("vctrl", "vc1"), 0.7)
    nets = {word for line in lines if not line.startswith(".") for word in line.split()[1:3]}
    assert not nets & {"hold", "up", "upb", "dn", "dnb", "wide", "late", "arm"}

import pathlib
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import characterise  # noqa: E402
import loop_whole  # noqa: E402
import models  # noqa: E402
from measure import MeasurementError, lock_wander  # noqa: E402

PERIOD = characterise.PERIOD
VDD = 1.8


def record(errors, first=55e-9):
    errors = np.asarray(errors, dtype=float)
    return first + PERIOD * np.arange(errors.size), errors


# Run length from the environment

def test_unset_means_no_whole_run():
    assert loop_whole.requested({}) is None
    assert loop_whole.requested({"ALRIC_WHOLE_US": "0.15"}) is None


def test_whole_run_is_four_microseconds():
    assert loop_whole.requested({"ALRIC_LOOP": "whole"}) == (3.5e-6, False)


def test_plumbing_length_is_flagged():
    length, plumbing = loop_whole.requested({"ALRIC_LOOP": "whole", "ALRIC_WHOLE_US": "0.15"})
    assert length == pytest.approx(0.15e-6, rel=1e-12)
    assert plumbing


@pytest.mark.parametrize("mode", ["", "Whole", "whole ", "transistor", "1"])
def test_other_modes_fail(mode):
    with pytest.raises(MeasurementError, match="ALRIC_LOOP"):
        loop_whole.requested({"ALRIC_LOOP": mode})


@pytest.mark.parametrize("text", ["", "abc", "0.15us", "nan", "inf", "0", "-0.2"])
def test_garbled_length_fails(text):
    with pytest.raises(MeasurementError, match="ALRIC_WHOLE_US"):
        loop_whole.requested({"ALRIC_LOOP": "whole", "ALRIC_WHOLE_US": text})


# Gap from another run

def test_gap_known_answer_with_shift():
    whole = record([1.3e-9, 0.9e-9, 0.4e-9, 0.1e-9], first=53e-9)
    other = record([1.3e-9, 0.8e-9, 0.4e-9, 0.1e-9, 0.0])
    assert loop_whole.gap_pct(whole, other, -2e-9) == pytest.approx(0.1 / 1.3 * 100)


def test_gap_needs_the_shift_and_its_sign():
    whole = record([1.3e-9, 0.9e-9], first=53e-9)
    other = record([1.3e-9, 0.8e-9])
    with pytest.raises(MeasurementError, match="cycle 0"):
        loop_whole.gap_pct(whole, other, 0.0)
    with pytest.raises(MeasurementError, match="cycle 0"):
        loop_whole.gap_pct(whole, other, 2e-9)


def test_gap_worst_in_either_order():
    first = record([1.0e-9, 0.5e-9, 0.2e-9, 0.0])
    early = record([1.0e-9, 0.3e-9, 0.2e-9, 0.0])
    late = record([1.0e-9, 0.5e-9, 0.2e-9, -0.4e-9])
    assert loop_whole.gap_pct(first, early, 0.0) == pytest.approx(20.0)
    assert loop_whole.gap_pct(early, first, 0.0) == pytest.approx(20.0)
    assert loop_whole.gap_pct(first, late, 0.0) == pytest.approx(40.0)
    assert loop_whole.gap_pct(late, first, 0.0) == pytest.approx(40.0)


def test_gap_is_a_share_of_the_whole_start():
    whole = record([-0.5e-9, -0.2e-9])
    other = record([-1.0e-9, -0.2e-9])
    assert loop_whole.gap_pct(whole, other, 0.0) == pytest.approx(100.0)
    assert loop_whole.gap_pct(other, whole, 0.0) == pytest.approx(50.0)


def test_gap_fails_on_a_shorter_other_run():
    with pytest.raises(MeasurementError, match="holds 2 cycles"):
        loop_whole.gap_pct(record([1e-9, 0.5e-9, 0.2e-9]), record([1e-9, 0.5e-9]), 0.0)


@pytest.mark.parametrize("bad", [
    (np.array([]), np.array([])),
    (np.array([55e-9, 67.5e-9]), np.array([1e-9])),
    (np.array([55e-9, 67.5e-9]), np.array([1e-9, np.nan])),
    (np.array([55e-9, 67.5e-9]), np.array(["1e-9", "x"])),
    (None, None),
])
def test_gap_fails_on_garbled_records(bad):
    good = record([1e-9, 0.5e-9])
    with pytest.raises(MeasurementError):
        loop_whole.gap_pct(bad, good, 0.0)
    with pytest.raises(MeasurementError):
        loop_whole.gap_pct(good, bad, 0.0)


# Lock window and figures

def test_lock_window():
    assert loop_whole.lock_window(20, False) == characterise.LOCK_WINDOW
    assert loop_whole.lock_window(300, True) == characterise.LOCK_WINDOW
    assert loop_whole.lock_window(20, True) == 6
    with pytest.raises(MeasurementError):
        loop_whole.lock_window(5, True)


def test_static_error_is_the_mean_of_the_last_window():
    errors = np.array([5, 5, 5, 1, 1, 1, -1, -2, -3]) * 1e-12
    wander, static = loop_whole.lock_figures(errors, 3)
    assert static == pytest.approx(-2e-12)
    assert wander == pytest.approx(lock_wander(errors, 3))
    assert loop_whole.lock_figures(errors[:8], 2)[1] == pytest.approx(-1.5e-12)


def test_phase_csv_reads_back(tmp_path):
    times, errors = record([1.3e-9, -0.25e-9, 16e-12])
    loop_whole.write_phase_csv(tmp_path / "whole_phase.csv", times, errors)
    back_times, back_errors = models.read_phase_csv(tmp_path / "whole_phase.csv")
    assert np.allclose(back_times, times, rtol=1e-6, atol=0)
    assert np.allclose(back_errors, errors, rtol=1e-6, atol=0)


# Whole run on synthetic waveforms

def pulses(rises, width, ramp=4e-12):
    """Breakpoints and values of a pulse train with linear edges centred on the rises."""
    points = []
    for rise in rises:
        points += [(rise - ramp, 0.0), (rise + ramp, VDD), (rise + width - ramp, VDD), (rise + width + ramp, 0.0)]
    return np.array(points)


def settling(cycles, start=1.3e-9):
    """Phase record of a loop that settles to -16 ps."""
    k = np.arange(cycles)
    return record(-16e-12 + (start + 16e-12) * np.exp(-k / 8.0) * np.cos(k / 10.0))


class FakeLoop:
    """Stands in for the transistor deck: the fb edges follow the settling record from the first compared edge,
    and the output edges sit 150 ps after fb and its 31 even divisions."""

    def __init__(self, settled, release_offset, drop_out_edge=False):
        self.settled = settled
        self.release_offset = release_offset
        self.drop_out_edge = drop_out_edge
        self.calls = []

    def __call__(self, corner, label, band, preset, shift, stop, save, schedule=None):
        self.calls.append((label, band, preset, shift, stop, tuple(save), schedule))
        times, errors = self.settled
        ref = characterise.GRID_START + shift + PERIOD * np.arange(int(stop / PERIOD) + 1) + 55e-12
        ref = ref[ref < stop - 1e-9]
        compared = ref > characterise.RELEASED + PERIOD / 2
        first = int(np.argmax(compared))
        fb = ref[first:] + errors[:ref.size - first]
        fb = np.r_[fb[0] - PERIOD, fb]
        out = (fb[:, None] + 150e-12 + PERIOD / 32 * np.arange(32)).ravel()
        if self.drop_out_edge:
            out = np.delete(out, out.size - 40)
        waves = {"ref": pulses(ref, PERIOD / 2), "fb": pulses(fb, PERIOD / 2), "out": pulses(out, PERIOD / 64)}
        t = np.unique(np.concatenate([[0.0, stop]] + [wave[:, 0] for wave in waves.values()]))
        return t, {name: np.interp(t, wave[:, 0], wave[:, 1]) for name, wave in waves.items()}, 12.5


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def whole_run(tmp_path, monkeypatch, capsys, length, plumbing, drop_out_edge=False):
    settled = settling(500)
    model_times, model_errors = settled[0], settled[1].copy()
    model_errors[3] += 0.26e-9
    loop_whole.write_phase_csv(tmp_path / "step_phase.csv", model_times, model_errors)
    fake = FakeLoop(settled, release_offset=0.3e-9, drop_out_edge=drop_out_edge)
    monkeypatch.setattr(characterise, "transistor_loop", fake)
    corner = types.SimpleNamespace(vdd=VDD, folder=tmp_path)
    try:
        loop_whole.run(corner, 6, 0.749, 0.3e-9, settled, length, plumbing)
    finally:
        printed = capsys.readouterr().out
    return fake, printed


def test_whole_run_on_synthetic_waveforms(tmp_path, monkeypatch, capsys):
    fake, printed = whole_run(tmp_path, monkeypatch, capsys, 2e-6, False)
    assert fake.calls == [("loop_whole", 6, 0.749, pytest.approx(-1.0e-9), 2e-6, ("ref", "fb", "out"),
                           characterise.ACQUISITION)]
    found = figures(printed)
    assert found["whole_start_error_ps"] == pytest.approx(1300, abs=0.1)
    assert found["whole_static_error_ps"] == pytest.approx(-16, abs=0.1)
    assert found["whole_settling_gap_pct"] == pytest.approx(0, abs=0.01)
    assert found["whole_model_gap_pct"] == pytest.approx(20, abs=0.01)
    assert found["whole_out_edges_min"] == found["whole_out_edges_max"] == 32
    assert found["whole_run_us"] == pytest.approx(2)
    assert found["whole_cpu_s_per_us"] == pytest.approx(6.25)
    assert "plumbing" not in printed
    times, errors = models.read_phase_csv(tmp_path / "whole_phase.csv")
    assert errors.size == found["whole_cycles"]
    assert times[0] == pytest.approx(55e-9 + 55e-12 - 1.0e-9, abs=1e-13)


def test_plumbing_run_says_so(tmp_path, monkeypatch, capsys):
    _, printed = whole_run(tmp_path, monkeypatch, capsys, 0.3e-6, True)
    assert "plumbing run of 0.3 us" in printed
    assert "last 6 reference cycles" in printed


def test_whole_run_fails_on_a_missing_output_edge(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasurementError, match="output edges per fb period"):
        whole_run(tmp_path, monkeypatch, capsys, 2e-6, False, drop_out_edge=True)


def test_whole_run_fails_without_the_model_record(tmp_path, monkeypatch, capsys):
    (tmp_path / "step_phase.csv").unlink(missing_ok=True)
    settled = settling(500)
    monkeypatch.setattr(characterise, "transistor_loop", FakeLoop(settled, 0.3e-9))
    corner = types.SimpleNamespace(vdd=VDD, folder=tmp_path)
    with pytest.raises(MeasurementError, match="cannot read"):
        loop_whole.run(corner, 6, 0.749, 0.3e-9, settled, 2e-6, False)


def test_whole_run_starts_before_the_settling_record_exists(tmp_path, monkeypatch, capsys):
    settled = settling(500)
    fake = FakeLoop(settled, 0.3e-9)
    monkeypatch.setattr(characterise, "transistor_loop", fake)
    asked = []

    # the model record appears with the settling record, as step_error writes it in the settling part
    def later():
        asked.append(len(fake.calls))
        loop_whole.write_phase_csv(tmp_path / "step_phase.csv", *settled)
        return settled

    corner = types.SimpleNamespace(vdd=VDD, folder=tmp_path)
    loop_whole.run(corner, 6, 0.749, 0.3e-9, later, 2e-6, False, start_error=1.2e-9)
    found = figures(capsys.readouterr().out)
    assert asked == [1]
    assert fake.calls[0][3] == pytest.approx(-0.9e-9)
    assert found["whole_start_error_ps"] == pytest.approx(1300, abs=0.1)
    assert found["whole_model_gap_pct"] == pytest.approx(0, abs=0.01)

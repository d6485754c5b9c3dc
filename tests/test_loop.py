import pathlib
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import decks  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
from measure import MeasurementError, lock_wander  # noqa: E402

PERIOD = decks.PERIOD
ACQUISITION = decks.ACQUISITION
VDD = 1.8


def currents(up_high=268e-6, dn_high=-262e-6, up_low=162e-6, dn_low=-161e-6):
    return {(63, "up"): up_high, (63, "dn"): dn_high, (38, "up"): up_low, (38, "dn"): dn_low}


def test_pump_code_figures_known_answer():
    figures = loop.pump_code_figures(currents(), 63, 38)
    assert figures["pump_up_63_ua"] == pytest.approx(268)
    assert figures["pump_dn_63_ua"] == pytest.approx(262)
    assert figures["pump_up_38_ua"] == pytest.approx(162)
    assert figures["pump_up_ratio_63_38"] == pytest.approx(268 / 162)
    assert figures["pump_dn_ratio_63_38"] == pytest.approx(262 / 161)
    assert figures["pump_mismatch_63_pct"] == pytest.approx((268 / 262 - 1) * 100)
    assert figures["pump_mismatch_38_pct"] == pytest.approx((162 / 161 - 1) * 100)


def test_pump_code_figures_see_a_factor_of_two():
    figures = loop.pump_code_figures(currents(dn_high=-131e-6), 63, 38)
    assert figures["pump_dn_ratio_63_38"] == pytest.approx(131 / 161)
    assert figures["pump_mismatch_63_pct"] == pytest.approx((268 / 131 - 1) * 100)


@pytest.mark.parametrize("change", [
    {"up_high": -268e-6},
    {"dn_high": 262e-6},
    {"dn_low": 0.0},
    {"up_low": float("nan")},
    {"up_high": "268u"},
])
def test_pump_code_figures_fail_on_a_swapped_or_garbled_current(change):
    with pytest.raises(MeasurementError, match="pump code"):
        loop.pump_code_figures(currents(**change), 63, 38)


def test_pump_code_figures_fail_on_a_missing_code():
    missing = currents()
    del missing[(38, "dn")]
    with pytest.raises(MeasurementError, match="code 38"):
        loop.pump_code_figures(missing, 63, 38)


class FakeCorner:
    """Writes the text of an operating point run in place of ngspice."""

    def __init__(self, folder, text):
        self.folder = folder
        self.vdd = VDD
        self.text = text
        self.decks = []

    def prelude(self, title):
        return [f"* {title}"]

    def simulate(self, name, lines):
        self.decks.append((name, lines))
        if self.text is not None:
            (self.folder / "pump_codes.txt").write_text(self.text)
        return 1.0


def test_pump_currents_reads_every_meter_in_order(tmp_path):
    corner = FakeCorner(tmp_path, "-2.68e-04 2.62e-04 -1.62e-04 1.61e-04\n")
    found = loop.pump_currents(corner, 0.75, (63, 38))
    assert found == pytest.approx(currents(up_high=268e-6, dn_high=-262e-6, up_low=162e-6, dn_low=-161e-6))
    _, lines = corner.decks[0]
    assert "Vlock lock 0 0.7500" in lines
    assert any(line.startswith("Xpump_up63 vdd 0 hi lo lo hi hi lo hi hi hi hi hi hi ") for line in lines)
    assert any(line.startswith("Xpump_dn38 vdd 0 lo hi hi lo hi lo lo hi hi lo lo hi ") for line in lines)
    assert "echo $&i(Vmeter_up63) $&i(Vmeter_dn63) $&i(Vmeter_up38) $&i(Vmeter_dn38) > pump_codes.txt" in lines


@pytest.mark.parametrize("text", [None, "", "-2.68e-04 2.62e-04 -1.62e-04\n", "-2.68e-04 x -1.62e-04 1.61e-04\n"])
def test_pump_currents_fail_on_a_missing_or_garbled_file(tmp_path, text):
    (tmp_path / "pump_codes.txt").write_text("-1 1 -1 1\n")
    with pytest.raises(MeasurementError, match="pump_codes.txt"):
        loop.pump_currents(FakeCorner(tmp_path, text), 0.75, (63, 38))


def pulses(rises, width, ramp=4e-12):
    points = []
    for rise in rises:
        points += [(rise - ramp, 0.0), (rise + ramp, VDD), (rise + width - ramp, VDD), (rise + width + ramp, 0.0)]
    return np.array(points)


def settling_waves(errors):
    """ref on the settling run's grid and fb `errors` after each compared ref edge."""
    ref = decks.GRID_START + PERIOD * np.arange(len(errors) + 5)
    compared = ref[ref > decks.RELEASED + PERIOD / 2][:len(errors)]
    fb = compared + errors
    waves = {"ref": pulses(ref, PERIOD / 2), "fb": pulses(fb, PERIOD / 2)}
    t = np.unique(np.concatenate([[0.0, ref[-1] + PERIOD]] + [wave[:, 0] for wave in waves.values()]))
    found = {name: np.interp(t, wave[:, 0], wave[:, 1]) for name, wave in waves.items()}
    found["vctrl"] = found["vc1"] = np.full(t.size, 0.75)
    return t, found, compared


@pytest.mark.parametrize("cycle, counted", [(80, True), (81, True), (100, True), (101, False), (0, True)])
def test_settling_part_window_gap_covers_the_window_and_20_cycles(tmp_path, monkeypatch, cycle, counted):
    errors = 1.2e-9 * np.exp(-np.arange(140) / 25.0)
    t, waves, compared = settling_waves(errors)
    model = errors.copy()
    model[cycle] += 0.12e-9
    asked = []

    def fake_step_error(corner, band, preset, voltages, frequencies, times, settled_errors, schedule, load, dynamics=None):
        asked.append(schedule)
        return times, model

    monkeypatch.setattr(loop, "settling_loop", lambda *args, **kwargs: (t, waves, 42.0))
    monkeypatch.setattr(loop, "step_error", fake_step_error)
    corner = types.SimpleNamespace(vdd=VDD, folder=tmp_path)
    part = loop.settling_part(corner, 6, 0.75, [0.6, 0.75, 0.9], [2.5e9, 2.56e9, 2.6e9], 1.3e-12)
    assert asked == [ACQUISITION]
    assert part["model_error"] == pytest.approx(0.12e-9 / errors[0] * 100, rel=1e-6)
    assert part["window_error"] == pytest.approx(part["model_error"] if counted else 0.0, rel=1e-6, abs=1e-9)
    assert part["switch_error"] == pytest.approx(errors[80], abs=1e-15)
    assert compared[80] < decks.switch_back(ACQUISITION) < compared[81]


def record(errors, first=55e-9):
    errors = np.asarray(errors, dtype=float)
    return first + PERIOD * np.arange(errors.size), errors


def test_unset_means_no_whole_run():
    assert loop.requested({}) is None
    assert loop.requested({"ALRIC_WHOLE_US": "0.15"}) is None


def test_whole_run_is_four_microseconds():
    assert loop.requested({"ALRIC_LOOP": "whole"}) == (3.5e-6, False)


def test_plumbing_length_is_flagged():
    length, plumbing = loop.requested({"ALRIC_LOOP": "whole", "ALRIC_WHOLE_US": "0.15"})
    assert length == pytest.approx(0.15e-6, rel=1e-12)
    assert plumbing


@pytest.mark.parametrize("mode", ["", "Whole", "whole ", "transistor", "1"])
def test_other_modes_fail(mode):
    with pytest.raises(MeasurementError, match="ALRIC_LOOP"):
        loop.requested({"ALRIC_LOOP": mode})


@pytest.mark.parametrize("text", ["", "abc", "0.15us", "nan", "inf", "0", "-0.2"])
def test_garbled_length_fails(text):
    with pytest.raises(MeasurementError, match="ALRIC_WHOLE_US"):
        loop.requested({"ALRIC_LOOP": "whole", "ALRIC_WHOLE_US": text})


def test_gap_known_answer_with_shift():
    whole = record([1.3e-9, 0.9e-9, 0.4e-9, 0.1e-9], first=53e-9)
    other = record([1.3e-9, 0.8e-9, 0.4e-9, 0.1e-9, 0.0])
    assert loop.gap_pct(whole, other, -2e-9) == pytest.approx(0.1 / 1.3 * 100)


def test_gap_needs_the_shift_and_its_sign():
    whole = record([1.3e-9, 0.9e-9], first=53e-9)
    other = record([1.3e-9, 0.8e-9])
    with pytest.raises(MeasurementError, match="cycle 0"):
        loop.gap_pct(whole, other, 0.0)
    with pytest.raises(MeasurementError, match="cycle 0"):
        loop.gap_pct(whole, other, 2e-9)


def test_gap_worst_in_either_order():
    first = record([1.0e-9, 0.5e-9, 0.2e-9, 0.0])
    early = record([1.0e-9, 0.3e-9, 0.2e-9, 0.0])
    late = record([1.0e-9, 0.5e-9, 0.2e-9, -0.4e-9])
    assert loop.gap_pct(first, early, 0.0) == pytest.approx(20.0)
    assert loop.gap_pct(early, first, 0.0) == pytest.approx(20.0)
    assert loop.gap_pct(first, late, 0.0) == pytest.approx(40.0)
    assert loop.gap_pct(late, first, 0.0) == pytest.approx(40.0)


def test_gap_is_a_share_of_the_whole_start():
    whole = record([-0.5e-9, -0.2e-9])
    other = record([-1.0e-9, -0.2e-9])
    assert loop.gap_pct(whole, other, 0.0) == pytest.approx(100.0)
    assert loop.gap_pct(other, whole, 0.0) == pytest.approx(50.0)


def test_gap_fails_on_a_shorter_other_run():
    with pytest.raises(MeasurementError, match="holds 2 cycles"):
        loop.gap_pct(record([1e-9, 0.5e-9, 0.2e-9]), record([1e-9, 0.5e-9]), 0.0)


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
        loop.gap_pct(bad, good, 0.0)
    with pytest.raises(MeasurementError):
        loop.gap_pct(good, bad, 0.0)


def test_lock_window():
    assert loop.lock_window(20, False) == loop.LOCK_WINDOW
    assert loop.lock_window(300, True) == loop.LOCK_WINDOW
    assert loop.lock_window(20, True) == 6
    with pytest.raises(MeasurementError):
        loop.lock_window(5, True)


def test_static_error_is_the_mean_of_the_last_window():
    errors = np.array([5, 5, 5, 1, 1, 1, -1, -2, -3]) * 1e-12
    wander, static = loop.lock_figures(errors, 3)
    assert static == pytest.approx(-2e-12)
    assert wander == pytest.approx(lock_wander(errors, 3))
    assert loop.lock_figures(errors[:8], 2)[1] == pytest.approx(-1.5e-12)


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
        ref = decks.GRID_START + shift + PERIOD * np.arange(int(stop / PERIOD) + 1) + 55e-12
        ref = ref[ref < stop - 1e-9]
        compared = ref > decks.RELEASED + PERIOD / 2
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
    measure.write_phase_csv(tmp_path / "step_phase.csv", model_times, model_errors)
    fake = FakeLoop(settled, release_offset=0.3e-9, drop_out_edge=drop_out_edge)
    monkeypatch.setattr(loop, "transistor_loop", fake)
    corner = types.SimpleNamespace(vdd=VDD, folder=tmp_path)
    try:
        loop.whole_run(corner, 6, 0.749, 0.3e-9, settled, length, plumbing)
    finally:
        printed = capsys.readouterr().out
    return fake, printed


def test_whole_run_on_synthetic_waveforms(tmp_path, monkeypatch, capsys):
    fake, printed = whole_run(tmp_path, monkeypatch, capsys, 2e-6, False)
    assert fake.calls == [("loop_whole_start", 6, 0.749, pytest.approx(-1.0e-9),
                           pytest.approx(decks.RELEASED + 1.5 * PERIOD), ("ref", "fb"), None),
                          ("loop_whole", 6, 0.749, pytest.approx(-1.0e-9), 2e-6, ("ref", "fb", "out"),
                           decks.ACQUISITION)]
    found = figures(printed)
    assert found["whole_start_error_ps"] == pytest.approx(1300, abs=0.1)
    assert found["whole_static_error_ps"] == pytest.approx(-16, abs=0.1)
    assert found["whole_settling_gap_pct"] == pytest.approx(0, abs=0.01)
    assert found["whole_model_gap_pct"] == pytest.approx(20, abs=0.01)
    assert found["whole_out_edges_min"] == found["whole_out_edges_max"] == 32
    assert found["whole_run_us"] == pytest.approx(2)
    assert found["whole_cpu_s_per_us"] == pytest.approx(6.25)
    assert "plumbing" not in printed
    times, errors = measure.read_phase_csv(tmp_path / "whole_phase.csv")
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
    monkeypatch.setattr(loop, "transistor_loop", FakeLoop(settled, 0.3e-9))
    corner = types.SimpleNamespace(vdd=VDD, folder=tmp_path)
    with pytest.raises(MeasurementError, match="cannot read"):
        loop.whole_run(corner, 6, 0.749, 0.3e-9, settled, 2e-6, False)


def test_whole_run_starts_before_the_settling_record_exists(tmp_path, monkeypatch, capsys):
    settled = settling(500)
    fake = FakeLoop(settled, 0.3e-9)
    monkeypatch.setattr(loop, "transistor_loop", fake)
    asked = []

    # the model record appears with the settling record, as step_error writes it in the settling part
    def later():
        asked.append(len(fake.calls))
        measure.write_phase_csv(tmp_path / "step_phase.csv", *settled)
        return settled

    corner = types.SimpleNamespace(vdd=VDD, folder=tmp_path)
    loop.whole_run(corner, 6, 0.749, 0.3e-9, later, 2e-6, False, start_error=1.29e-9)
    found = figures(capsys.readouterr().out)
    assert asked == [2]
    assert fake.calls[1][3] == pytest.approx(-0.99e-9)
    assert found["whole_start_error_ps"] == pytest.approx(1300, abs=0.1)
    assert found["whole_model_gap_pct"] == pytest.approx(0, abs=0.01)


def test_whole_run_stops_on_a_start_it_cannot_repeat(tmp_path, monkeypatch, capsys):
    settled = settling(500)
    fake = FakeLoop(settled, 0.3e-9)
    monkeypatch.setattr(loop, "transistor_loop", fake)
    corner = types.SimpleNamespace(vdd=VDD, folder=tmp_path)
    with pytest.raises(MeasurementError, match="retimed release"):
        loop.whole_run(corner, 6, 0.749, 0.3e-9, settled, 2e-6, False, start_error=1.2e-9)
    assert [call[0] for call in fake.calls] == ["loop_whole_start"]


# Comparison with an earlier whole run

def test_compare_mode_needs_its_folder(tmp_path):
    assert loop.whole_source({}) is None
    assert loop.whole_source({"ALRIC_LOOP": "whole"}) is None
    assert loop.requested({"ALRIC_LOOP": "compare"}) is None
    with pytest.raises(MeasurementError, match="ALRIC_WHOLE_FROM"):
        loop.whole_source({"ALRIC_LOOP": "compare"})
    with pytest.raises(MeasurementError, match="whole_start.json"):
        loop.whole_source({"ALRIC_LOOP": "compare", "ALRIC_WHOLE_FROM": str(tmp_path)})


def test_compare_with_an_earlier_whole_run(tmp_path, monkeypatch, capsys):
    earlier = tmp_path / "earlier"
    earlier.mkdir()
    whole_run(earlier, monkeypatch, capsys, 2e-6, False)
    assert loop.whole_source({"ALRIC_LOOP": "compare", "ALRIC_WHOLE_FROM": str(earlier)}) == earlier
    start = loop.read_whole_start(earlier)
    assert (start["band"], start["preset_v"]) == (6, 0.749)

    # this bench's model departs by 0.39 ns in one cycle, 30 % of the whole run's 1.3 ns start
    settled = settling(500)
    model_errors = settled[1].copy()
    model_errors[5] -= 0.39e-9
    measure.write_phase_csv(tmp_path / "step_phase.csv", settled[0], model_errors)
    corner = types.SimpleNamespace(vdd=VDD, folder=tmp_path)
    loop.compare_whole(corner, earlier, settled)
    found = figures(capsys.readouterr().out)
    assert found["whole_start_error_ps"] == pytest.approx(1300, abs=0.1)
    assert found["whole_settling_gap_pct"] == pytest.approx(0, abs=0.01)
    assert found["whole_model_gap_pct"] == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("text", ["", "{", '{"band": 6}', '{"band": 6, "preset_v": "x", "shift_s": 0, '
                                  '"start_error_s": 1e-9, "length_s": 1e-6}',
                                  '{"band": 6, "preset_v": NaN, "shift_s": 0, "start_error_s": 1e-9, "length_s": 1e-6}'])
def test_garbled_whole_start_fails(tmp_path, text):
    (tmp_path / "whole_start.json").write_text(text)
    with pytest.raises(MeasurementError):
        loop.read_whole_start(tmp_path)

import pathlib
import re
import shutil
import subprocess
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import characterise  # noqa: E402
import models  # noqa: E402
from measure import MeasurementError, error_before  # noqa: E402
from simulation import code_bits  # noqa: E402

PERIOD = characterise.PERIOD
ACQUISITION = characterise.ACQUISITION
VDD = 1.8


def record(errors, first=55e-9):
    errors = np.asarray(errors, dtype=float)
    return first + PERIOD * np.arange(errors.size), errors


# Code schedule

def test_acquisition_schedule():
    assert ACQUISITION == (81, (63, 13), (38, 16))
    assert characterise.checked_schedule(ACQUISITION) == ACQUISITION


def test_switch_back_is_a_falling_reference_edge_81_periods_after_release():
    when = characterise.switch_back(ACQUISITION)
    assert when == pytest.approx(1061.25e-9, abs=1e-15)
    assert (when - characterise.GRID_START) / PERIOD % 1 == pytest.approx(0.5, abs=1e-9)
    assert characterise.switch_back(characterise.STATIC_CODES) == pytest.approx(48.75e-9, abs=1e-15)


@pytest.mark.parametrize("schedule", [
    (-1, (63, 13), (38, 16)),
    (80.0, (63, 13), (38, 16)),
    (True, (63, 13), (38, 16)),
    (80, (64, 13), (38, 16)),
    (80, (63, 32), (38, 16)),
    (80, (63, 13), (38, -1)),
    (80, (63,), (38, 16)),
    (80, (63, 13.0), (38, 16)),
    (80, (63, 13)),
    None,
    "80 63 13 38 16",
])
def test_garbled_schedule_fails(schedule):
    with pytest.raises(MeasurementError):
        characterise.checked_schedule(schedule)
    with pytest.raises(MeasurementError):
        characterise.code_lines(schedule, VDD)


def driven(lines):
    """{net: (level before, level after, edge start, edge end)} of the code sources and their buffers."""
    sources = {}
    for line in lines:
        match = re.fullmatch(r"V(\w+)_source \1_source 0 PWL\(0 (\S+) (\S+) (\S+) (\S+) (\S+)\)", line)
        if match:
            net, first, start, held, end, last = match.groups()
            assert float(first) == float(held)
            sources[net] = (float(first), float(last), float(start), float(end))
    nets = {}
    for line in lines:
        match = re.fullmatch(r"X(\w+)_buffer (\w+)_source 0 0 vbench vbench (\w+) sky130_fd_sc_hd__buf_2", line)
        if match:
            assert match.group(1) == match.group(2) == match.group(3)
            nets[match.group(3)] = sources.pop(match.group(2))
    assert not sources
    return nets


def codes_of(lines, nets):
    """Codes before and after the switch, and the edge times of every switched bit."""
    levels = {"hi": (VDD, VDD), "lo": (0.0, 0.0)}
    switched = driven(lines)
    levels.update({net: level[:2] for net, level in switched.items()})
    bits = [levels[net] for net in nets.split()]
    before, after = (sum(1 << bit for bit, level in enumerate(bits) if level[which] > VDD / 2) for which in (0, 1))
    return before, after, [level[2:] for level in switched.values()]


def test_code_lines_drive_the_window_then_the_registers_codes():
    lines, pump, resistor = characterise.code_lines(ACQUISITION, VDD)
    assert len(pump.split()) == 6 and len(resistor.split()) == 5
    when = characterise.switch_back(ACQUISITION)
    pump_before, pump_after, edges = codes_of(lines, pump)
    resistor_before, resistor_after, _ = codes_of(lines, resistor)
    assert (pump_before, pump_after) == (63, 38)
    assert (resistor_before, resistor_after) == (13, 16)

    # a buffer for each filter bit that switches, one for the pump's falling bits
    assert sorted(driven(lines)) == ["icp_falling", "rsel0", "rsel2", "rsel3", "rsel4"]
    assert pump == "icp_falling hi hi icp_falling icp_falling hi"
    assert resistor == "rsel0 lo rsel2 rsel3 rsel4"
    for start, end in edges:
        assert start == pytest.approx(when - 50e-12, abs=1e-15)
        assert end == pytest.approx(when + 50e-12, abs=1e-15)


def test_code_lines_follow_a_swapped_schedule():
    swapped = characterise.CodeSchedule(ACQUISITION.cycles, (38, 16), (63, 13))
    lines, pump, resistor = characterise.code_lines(swapped, VDD)
    assert codes_of(lines, pump)[:2] == (38, 63)
    assert codes_of(lines, resistor)[:2] == (16, 13)
    assert pump == "icp_rising hi hi icp_rising icp_rising hi"
    assert driven(lines)["rsel4"][:2] == (VDD, 0.0)
    assert driven(lines)["rsel0"][:2] == (0.0, VDD)


def test_static_codes_use_the_tie_cells_alone():
    lines, pump, resistor = characterise.code_lines(characterise.STATIC_CODES, VDD)
    assert lines == []
    assert pump == code_bits(38, 6) and resistor == code_bits(16, 5)


def test_code_lines_follow_a_shifted_reference():
    lines, pump, _ = characterise.code_lines(ACQUISITION, VDD, characterise.RELEASED - 1e-9)
    start = codes_of(lines, pump)[2][0][0]
    assert start == pytest.approx(characterise.switch_back(ACQUISITION) - 1e-9 - 50e-12, abs=1e-15)


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan"), "1.8"])
def test_code_lines_need_a_supply(vdd):
    with pytest.raises(MeasurementError, match="supply"):
        characterise.code_lines(ACQUISITION, vdd)


def test_step_tb_plusargs():
    assert models.schedule_plusargs(ACQUISITION) == [
        "+window_cycles=81", "+window_icp=63", "+window_rsel=13", "+icp=38", "+rsel=16"]
    with pytest.raises(MeasurementError):
        models.schedule_plusargs((80, (13, 63), (16, 38)))


# Error at the switch-back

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


# Model gap over the window

def test_window_gap_counts_only_the_cycles_before_its_end():
    reference = record([1.2e-9, 0.6e-9, 0.2e-9, 0.0, 0.0])
    model = record([1.2e-9, 0.66e-9, 0.2e-9, 0.0, 0.24e-9])
    end = reference[0][3] + PERIOD / 2
    assert models.model_error_pct(reference, model, 1.2e-9, until=end) == pytest.approx(5.0)
    assert models.model_error_pct(model, reference, 1.2e-9, until=end) == pytest.approx(5.0)
    assert models.model_error_pct(reference, model, 1.2e-9) == pytest.approx(20.0)
    assert models.model_error_pct(reference, model, 1.2e-9, until=reference[0][1]) == pytest.approx(0.0)


@pytest.mark.parametrize("until", [55e-9, 0.0, float("nan")])
def test_window_gap_fails_without_cycles(until):
    reference = record([1.2e-9, 0.6e-9])
    with pytest.raises(MeasurementError):
        models.model_error_pct(reference, reference, 1.2e-9, until=until)


def test_model_switch_back_must_match_the_settling_run():
    wanted = characterise.switch_back(ACQUISITION)
    assert models.check_switch_back(f"switch_back_s = {wanted:.6e}\n", ACQUISITION) == pytest.approx(wanted)
    with pytest.raises(MeasurementError, match="left the window"):
        models.check_switch_back(f"switch_back_s = {wanted + PERIOD / 2:.6e}\n", ACQUISITION)
    with pytest.raises(MeasurementError, match="switch_back_s"):
        models.check_switch_back("final_vctrl_v = 0.749\n", ACQUISITION)


# Pump currents at two codes

def currents(up_high=268e-6, dn_high=-262e-6, up_low=162e-6, dn_low=-161e-6):
    return {(63, "up"): up_high, (63, "dn"): dn_high, (38, "up"): up_low, (38, "dn"): dn_low}


def test_pump_code_figures_known_answer():
    figures = characterise.pump_code_figures(currents(), 63, 38)
    assert figures["pump_up_63_ua"] == pytest.approx(268)
    assert figures["pump_dn_63_ua"] == pytest.approx(262)
    assert figures["pump_up_38_ua"] == pytest.approx(162)
    assert figures["pump_up_ratio_63_38"] == pytest.approx(268 / 162)
    assert figures["pump_dn_ratio_63_38"] == pytest.approx(262 / 161)
    assert figures["pump_mismatch_63_pct"] == pytest.approx((268 / 262 - 1) * 100)
    assert figures["pump_mismatch_38_pct"] == pytest.approx((162 / 161 - 1) * 100)


def test_pump_code_figures_see_a_factor_of_two():
    figures = characterise.pump_code_figures(currents(dn_high=-131e-6), 63, 38)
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
        characterise.pump_code_figures(currents(**change), 63, 38)


def test_pump_code_figures_fail_on_a_missing_code():
    missing = currents()
    del missing[(38, "dn")]
    with pytest.raises(MeasurementError, match="code 38"):
        characterise.pump_code_figures(missing, 63, 38)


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
    found = characterise.pump_currents(corner, 0.75, (63, 38))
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
        characterise.pump_currents(FakeCorner(tmp_path, text), 0.75, (63, 38))


# The model's own schedule

@pytest.fixture(scope="module")
def step_tb(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run step_tb")
    folder = tmp_path_factory.mktemp("step_tb")
    binary = folder / "step_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "step_tb"]
                   + [str(path) for path in models.model_sources()], check=True, capture_output=True)

    def run(name, schedule, cycles=110):
        out = folder / f"{name}.csv"
        ran = subprocess.run(["vvp", "-n", str(binary), "+vpreset=0.749", f"+out={out}", f"+cycles={cycles}"]
                             + models.schedule_plusargs(schedule), capture_output=True, text=True, cwd=folder)
        return ran, out

    run.binary = binary
    return run


def test_step_tb_switches_on_the_settling_runs_edge(step_tb):
    ran, out = step_tb("window", ACQUISITION)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert models.check_switch_back(ran.stdout, ACQUISITION) == pytest.approx(1061.25e-9, abs=1e-12)
    times, _ = models.read_phase_csv(out)
    assert times[0] == pytest.approx(55e-9, abs=1e-15)


def test_step_tb_codes_act_inside_and_after_the_window(step_tb):
    static = models.read_phase_csv(step_tb("static", characterise.STATIC_CODES)[1])
    neutral = models.read_phase_csv(step_tb("neutral", characterise.CodeSchedule(ACQUISITION.cycles, (38, 16), (38, 16)))[1])
    window = models.read_phase_csv(step_tb("window", ACQUISITION)[1])
    swapped = models.read_phase_csv(step_tb("swapped", characterise.CodeSchedule(ACQUISITION.cycles, (38, 16), (63, 13)))[1])
    assert np.array_equal(neutral[1], static[1])

    # more pump current in the window corrects the first cycles faster
    assert window[1][0] == pytest.approx(static[1][0], abs=1e-12)
    faster = (window[1][0] - window[1][1]) / (static[1][0] - static[1][1])
    assert 1.3 < faster < 2.0

    # a swapped schedule runs the static codes until the switch-back and differs after it
    before = swapped[0] < characterise.switch_back(ACQUISITION)
    assert np.array_equal(swapped[1][before], static[1][before])
    assert np.max(np.abs(swapped[1][~before] - static[1][~before])) > 1e-12


@pytest.mark.parametrize("plusarg", ["+window_icp=64", "+rsel=32", "+window_cycles=-1"])
def test_step_tb_rejects_codes_out_of_range(step_tb, tmp_path, plusarg):
    bad = subprocess.run(["vvp", "-n", str(step_tb.binary), "+vpreset=0.749", f"+out={tmp_path / 'bad.csv'}",
                          "+cycles=10", plusarg], capture_output=True, text=True, cwd=tmp_path)
    assert "FATAL" in bad.stdout + bad.stderr
    assert not (tmp_path / "bad.csv").exists()


# Settling part on synthetic waveforms

def pulses(rises, width, ramp=4e-12):
    points = []
    for rise in rises:
        points += [(rise - ramp, 0.0), (rise + ramp, VDD), (rise + width - ramp, VDD), (rise + width + ramp, 0.0)]
    return np.array(points)


def settling_waves(errors):
    """ref on the settling run's grid and fb `errors` after each compared ref edge."""
    ref = characterise.GRID_START + PERIOD * np.arange(len(errors) + 5)
    compared = ref[ref > characterise.RELEASED + PERIOD / 2][:len(errors)]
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

    def fake_step_error(corner, band, preset, voltages, frequencies, times, settled_errors, schedule, load):
        asked.append(schedule)
        return times, model

    monkeypatch.setattr(characterise, "settling_loop", lambda *args, **kwargs: (t, waves, 42.0))
    monkeypatch.setattr(models, "step_error", fake_step_error)
    corner = types.SimpleNamespace(vdd=VDD, folder=tmp_path)
    part = characterise.settling_part(corner, 6, 0.75, [0.6, 0.75, 0.9], [2.5e9, 2.56e9, 2.6e9], 1.3e-12)
    assert asked == [ACQUISITION]
    assert part["model_error"] == pytest.approx(0.12e-9 / errors[0] * 100, rel=1e-6)
    assert part["window_error"] == pytest.approx(part["model_error"] if counted else 0.0, rel=1e-6, abs=1e-9)
    assert part["switch_error"] == pytest.approx(errors[80], abs=1e-15)
    assert compared[80] < characterise.switch_back(ACQUISITION) < compared[81]

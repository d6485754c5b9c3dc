import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import decks  # noqa: E402
import measure  # noqa: E402
from measure import MeasurementError  # noqa: E402
import realnumber  # noqa: E402

PERIOD = decks.PERIOD
ACQUISITION = decks.ACQUISITION


def test_step_tb_plusargs():
    assert realnumber.schedule_plusargs(ACQUISITION) == [
        "+window_cycles=81", "+window_icp=63", "+window_rsel=13", "+icp=38", "+rsel=16"]
    with pytest.raises(MeasurementError):
        realnumber.schedule_plusargs((80, (13, 63), (16, 38)))


def test_model_switch_back_must_match_the_settling_run():
    wanted = decks.switch_back(ACQUISITION)
    assert realnumber.check_switch_back(f"switch_back_s = {wanted:.6e}\n", ACQUISITION) == pytest.approx(wanted)
    with pytest.raises(MeasurementError, match="left the window"):
        realnumber.check_switch_back(f"switch_back_s = {wanted + PERIOD / 2:.6e}\n", ACQUISITION)
    with pytest.raises(MeasurementError, match="switch_back_s"):
        realnumber.check_switch_back("final_vctrl_v = 0.749\n", ACQUISITION)


@pytest.fixture(scope="module")
def step_tb(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run step_tb")
    folder = tmp_path_factory.mktemp("step_tb")
    binary = folder / "step_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "step_tb"]
                   + [str(path) for path in realnumber.model_sources()], check=True, capture_output=True)

    def run(name, schedule, cycles=110):
        out = folder / f"{name}.csv"
        ran = subprocess.run(["vvp", "-n", str(binary), "+vpreset=0.749", f"+out={out}", f"+cycles={cycles}"]
                             + realnumber.schedule_plusargs(schedule), capture_output=True, text=True, cwd=folder)
        return ran, out

    run.binary = binary
    return run


def test_step_tb_switches_on_the_settling_runs_edge(step_tb):
    ran, out = step_tb("window", ACQUISITION)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert realnumber.check_switch_back(ran.stdout, ACQUISITION) == pytest.approx(1061.25e-9, abs=1e-12)
    times, _ = measure.read_phase_csv(out)
    assert times[0] == pytest.approx(55e-9, abs=1e-15)


def test_step_tb_codes_act_inside_and_after_the_window(step_tb):
    static = measure.read_phase_csv(step_tb("static", decks.STATIC_CODES)[1])
    neutral = measure.read_phase_csv(step_tb("neutral", decks.CodeSchedule(ACQUISITION.cycles, (38, 16), (38, 16)))[1])
    window = measure.read_phase_csv(step_tb("window", ACQUISITION)[1])
    swapped = measure.read_phase_csv(step_tb("swapped", decks.CodeSchedule(ACQUISITION.cycles, (38, 16), (63, 13)))[1])
    assert np.array_equal(neutral[1], static[1])

    # more pump current in the window corrects the first cycles faster
    assert window[1][0] == pytest.approx(static[1][0], abs=1e-12)
    faster = (window[1][0] - window[1][1]) / (static[1][0] - static[1][1])
    assert 1.3 < faster < 2.0

    # a swapped schedule runs the static codes until the switch-back and differs after it
    before = swapped[0] < decks.switch_back(ACQUISITION)
    assert np.array_equal(swapped[1][before], static[1][before])
    assert np.max(np.abs(swapped[1][~before] - static[1][~before])) > 1e-12


@pytest.mark.parametrize("plusarg", ["+window_icp=64", "+rsel=32", "+window_cycles=-1"])
def test_step_tb_rejects_codes_out_of_range(step_tb, tmp_path, plusarg):
    bad = subprocess.run(["vvp", "-n", str(step_tb.binary), "+vpreset=0.749", f"+out={tmp_path / 'bad.csv'}",
                          "+cycles=10", plusarg], capture_output=True, text=True, cwd=tmp_path)
    assert "FATAL" in bad.stdout + bad.stderr
    assert not (tmp_path / "bad.csv").exists()


def test_printed_values():
    text = "band = 6\nband_valid = 1\nrelock_us = 2.5\nrelock_us = 3.25\n"
    assert realnumber.printed(text, "band", "tb") == [6.0]
    assert realnumber.printed(text, "relock_us", "tb") == [2.5, 3.25]
    with pytest.raises(MeasurementError):
        realnumber.printed(text, "cold_start_us", "tb")


@pytest.mark.parametrize("load", [float("nan"), -1e-12, float("inf")])
def test_step_error_rejects_a_bad_input_load(load):
    with pytest.raises(MeasurementError, match="load"):
        realnumber.step_error(None, 6, 0.75, [0.6, 0.75, 0.9], [2.5e9, 2.56e9, 2.6e9], [0.0], [1e-9],
                          decks.ACQUISITION, load)


def test_last_printed_takes_the_last_value_or_none():
    text = "relock_us = 3.5\nnoise\nrelock_us = 4.25\n"
    assert realnumber.last_printed(text, "relock_us") == pytest.approx(4.25)
    assert realnumber.last_printed("FATAL: phase error not under 20 ps\n", "relock_us") is None

import math
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests/cases/oscillator_lag_tb.sv"
PARAMETERS = {"lag_share": 0.1, "lag_tau_s": 100e-9, "start_drift_hz": -4e6, "band_drift_hz": 0.5e6,
              "drift_tau_s": 150e-9}


@pytest.fixture(scope="module")
def lag_tb(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the model")
    folder = tmp_path_factory.mktemp("lag_tb")
    binary = folder / "lag_tb.vvp"
    sources = sorted((ROOT / "model").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "oscillator_lag_tb"]
                   + [str(path) for path in sources] + [str(BENCH)], check=True, capture_output=True)

    def run(parameters):
        arguments = ["vvp", "-n", str(binary)]
        if parameters is not None:
            path = folder / "model.params"
            path.write_text(parameters if isinstance(parameters, str)
                            else "".join(f"{name} {value}\n" for name, value in parameters.items()))
            arguments.append(f"+model_params={path}")
        ran = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
        lines = {}
        for line in ran.stdout.splitlines():
            fields = line.split()
            if fields and fields[0] in ("start", "start_100ns", "band", "before_step", "step", "step_100ns",
                                        "step_1us", "divider"):
                lines[fields[0]] = [float(field) for field in fields[1:]]
        return ran, lines

    return run


def drift(name, lines):
    """Model frequency less the tuning table's at the same vctrl."""
    return lines[name][1] - lines[name][2]


def test_start_and_band_drift_known_answer(lag_tb):
    ran, lines = lag_tb(PARAMETERS)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert drift("start", lines) == pytest.approx(-4e6, abs=1e3)
    after = -4e6 * math.exp(-100 / 150)
    assert drift("start_100ns", lines) == pytest.approx(after, abs=1e3)
    # band 6 to 8 adds two steps of band_drift_hz
    assert drift("band", lines) == pytest.approx(after + 2 * 0.5e6, abs=1e3)
    assert drift("before_step", lines) == pytest.approx((after + 1e6) * math.exp(-400 / 150), abs=1e3)


def test_lag_share_and_time_constant(lag_tb):
    ran, lines = lag_tb(PARAMETERS)
    # the band change's drift, which is still decaying, taken off each reading
    band_time = lines["band"][0]
    left = -4e6 * math.exp(-100 / 150) + 2 * 0.5e6

    def lagged(name):
        return lines[name][1] - left * math.exp(-(lines[name][0] - band_time) / 150e-9)

    before, jumped, later, settled = (lagged(name) for name in ("before_step", "step", "step_100ns", "step_1us"))
    full = settled - before
    assert full > 1e6
    assert (jumped - before) / full == pytest.approx(1 - 0.1, abs=0.01)
    assert (later - before) / full == pytest.approx(1 - 0.1 * math.exp(-1), abs=0.005)


def test_zero_lag_and_drift_leave_the_table_alone(lag_tb):
    ran, lines = lag_tb({name: 0.0 for name in ("lag_share", "start_drift_hz", "band_drift_hz")})
    assert ran.returncode == 0, ran.stdout + ran.stderr
    for name in ("start", "start_100ns", "band", "before_step"):
        assert drift(name, lines) == pytest.approx(0.0, abs=1.0)
    before, jumped, settled = (lines[name][1] for name in ("before_step", "step", "step_1us"))
    assert (jumped - before) / (settled - before) == pytest.approx(1.0, abs=1e-6)


def test_built_in_values_are_the_typical_ones(lag_tb):
    ran, lines = lag_tb(None)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert drift("start", lines) == pytest.approx(4.05e6, abs=1e3)
    assert drift("start_100ns", lines) == pytest.approx(4.05e6 * math.exp(-100 / 131), abs=1e3)


@pytest.mark.parametrize("parameters", [PARAMETERS, None])
def test_divider_integrates_every_term(lag_tb, parameters):
    ran, lines = lag_tb(parameters)
    rises, first, last, phase = lines["divider"]
    assert rises >= 100
    assert phase == pytest.approx(4 * rises, abs=1e-3)


@pytest.mark.parametrize("text", ["lag_share\n", "lag_share one\n", "lag_tau 1e-7\n"])
def test_garbled_parameter_fails(lag_tb, text):
    ran, lines = lag_tb(text)
    assert ran.returncode != 0 or "FATAL" in (ran.stdout + ran.stderr).upper()
    assert "divider" not in lines

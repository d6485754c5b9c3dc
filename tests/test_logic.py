import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

from logic import parse  # noqa: E402
from simulation import SimulationError  # noqa: E402

FINISH = "bench/logic/alric_tb.sv:817: $finish called at 155481250000 (1fs)"


def output(*lines):
    return "\n".join(lines) + "\n"


def test_passing_case():
    result = parse("reset", output(
        "LOGIC NOTE reset 0.0 ns sequencer state 0 band x valid x fb 0.00 MHz",
        "LOGIC PASS reset cold start reaches lock",
        "LOGIC FIGURE unknown_outputs 0",
        "LOGIC CASE reset checks=4 failures=0",
        FINISH,
    ))
    assert (result.checks, result.failures) == (4, 0)
    assert result.figures == {"unknown_outputs": 0.0}
    assert result.failed == []


def test_failures_are_listed_and_counted():
    result = parse("gate_outage", output(
        "LOGIC FAIL gate_outage band 9 (pull -31.0 MHz) after 1 missing edges in gate 4",
        "LOGIC PASS gate_outage band 7 after 3 missing edges in gate 4",
        "LOGIC FAIL gate_outage no lock after 3 missing edges in gate 2",
        "LOGIC CASE gate_outage checks=17 failures=2",
    ))
    assert (result.checks, result.failures) == (17, 2)
    assert result.failed[0].startswith("band 9")


def test_model_assertions_count_as_failures():
    result = parse("lock_offset", output(
        "ERROR: model/alric_vco.sv:228: band changed from 6 to 8 while the pump is enabled",
        "       Time: 28000000000  Scope: alric_tb.model.vco",
        "WARNING: model/alric_vco.sv:230: band changed from 6 to 8 without preset",
        "       Time: 28000000000  Scope: alric_tb.model.vco",
        "LOGIC FAIL lock_offset no lock in 20 us with the oscillator held 3 MHz off",
        "LOGIC CASE lock_offset checks=8 failures=1",
    ))
    assert (result.checks, result.failures) == (10, 3)
    assert result.failed[1] == "model: model/alric_vco.sv:228: band changed from 6 to 8 while the pump is enabled"


def test_figures_keep_their_values():
    result = parse("reach_low", output("LOGIC FIGURE cal_fail 1", "LOGIC FIGURE unknown_outputs 3",
                                       "LOGIC CASE reach_low checks=2 failures=0"))
    assert result.figures == {"cal_fail": 1.0, "unknown_outputs": 3.0}


@pytest.mark.parametrize("text", [
    # no result line, as after a crash
    output("LOGIC PASS reset cold start reaches lock"),
    "",
    # garbled or cut result line
    output("LOGIC CASE reset checks=4 failures="),
    output("LOGIC CASE reset checks=4"),
    output("LOGIC CASE reset checks=four failures=0"),
    # an unknown line
    output("segmentation fault", "LOGIC CASE reset checks=4 failures=0"),
    output("LOGIC PAS reset cold start", "LOGIC CASE reset checks=4 failures=0"),
    # result of another case, or two results
    output("LOGIC CASE registers checks=4 failures=0"),
    output("LOGIC CASE reset checks=4 failures=0", "LOGIC CASE reset checks=4 failures=0"),
    # a check of another case
    output("LOGIC FAIL registers icp", "LOGIC CASE reset checks=4 failures=1"),
    # counted failures that do not match the listed ones, both ways
    output("LOGIC FAIL reset icp", "LOGIC CASE reset checks=4 failures=0"),
    output("LOGIC CASE reset checks=4 failures=1"),
    output("LOGIC FAIL reset a", "LOGIC FAIL reset b", "LOGIC CASE reset checks=1 failures=2"),
    # an assertion line cut short
    output("ERROR: band changed", "LOGIC CASE reset checks=4 failures=0"),
    # a figure that is not a number
    output("LOGIC FIGURE unknown_outputs x", "LOGIC CASE reset checks=4 failures=0"),
])
def test_bad_output_fails(text):
    with pytest.raises(SimulationError):
        parse("reset", text)

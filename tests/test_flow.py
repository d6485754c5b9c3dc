import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

from flow import CHECKS, FINAL_METRICS, ROUTE_METRICS, STAGE, figures, read_checks  # noqa: E402
from measure import MeasurementError  # noqa: E402

CHECK_REPORT = """slack setup slow 1.0152
slack hold slow 0.2215
slack setup fast 2.7359
slack hold fast 0.0964
antenna_nets 0
cells 867
cell_area_um2 9380.25
"""


def slack_report(setup_slow, hold_slow, setup_fast, hold_fast, antenna=0):
    return (f"slack setup slow {setup_slow}\nslack hold slow {hold_slow}\n"
            f"slack setup fast {setup_fast}\nslack hold fast {hold_fast}\n"
            f"antenna_nets {antenna}\ncells 867\ncell_area_um2 9380.25\n")


def flow_folder(root, checks=CHECK_REPORT, setup=1.01521, hold=0.0964188, route=0):
    reports = root / "reports" / STAGE
    logs = root / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / CHECKS).write_text(checks)
    (logs / ROUTE_METRICS).write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 324,
                                                  "detailedroute__route__drc_errors": route}))
    (logs / FINAL_METRICS).write_text(json.dumps({"finish__timing__setup__ws": setup,
                                                  "finish__timing__hold__ws": hold,
                                                  "finish__design__instance__count": 1132}))
    return root


def test_known_report(tmp_path):
    result = figures(flow_folder(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(1.0152)
    assert result["hold_slack_ns"] == pytest.approx(0.0964)
    assert result["setup_slack_fast_ns"] == pytest.approx(2.7359)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.2215)
    assert result["route_violations"] == 0
    assert result["antenna_violations"] == 0
    assert result["cell_count"] == 867
    assert result["cell_area_um2"] == pytest.approx(9380.25)


@pytest.mark.parametrize("slow, fast", [(0.8, 1.6), (1.6, 0.8)])
def test_worst_corner_in_both_orders(tmp_path, slow, fast):
    checks = slack_report(slow, fast / 4, fast, slow / 4)
    result = figures(flow_folder(tmp_path, checks, setup=min(slow, fast), hold=min(slow, fast) / 4))
    assert result["setup_slack_ns"] == pytest.approx(min(slow, fast))
    assert result["hold_slack_ns"] == pytest.approx(min(slow, fast) / 4)
    assert result["setup_slack_slow_ns"] == pytest.approx(slow)
    assert result["hold_slack_fast_ns"] == pytest.approx(slow / 4)


def test_negative_slack_keeps_its_sign(tmp_path):
    checks = slack_report(-0.2310, 0.15, 1.2, -0.0420)
    result = figures(flow_folder(tmp_path, checks, setup=-0.231, hold=-0.042))
    assert result["setup_slack_ns"] == pytest.approx(-0.231)
    assert result["hold_slack_ns"] == pytest.approx(-0.042)


def test_violations_are_counted(tmp_path):
    result = figures(flow_folder(tmp_path, slack_report(1.0152, 0.2215, 2.7359, 0.0964, antenna=2), route=7))
    assert result["route_violations"] == 7
    assert result["antenna_violations"] == 2


@pytest.mark.parametrize("name", ["reports", "route", "final"])
def test_missing_report_fails(tmp_path, name):
    root = flow_folder(tmp_path)
    path = {"reports": root / "reports" / STAGE / CHECKS, "route": root / "logs" / STAGE / ROUTE_METRICS,
            "final": root / "logs" / STAGE / FINAL_METRICS}[name]
    path.unlink()
    with pytest.raises(MeasurementError):
        figures(root)


@pytest.mark.parametrize("checks", [
    "",
    CHECK_REPORT.replace("slack hold fast 0.0964\n", ""),
    CHECK_REPORT.replace("cells 867\n", ""),
    CHECK_REPORT.replace("slack setup fast", "slack setup typical"),
    CHECK_REPORT + "slack setup slow 0.9\n",
    CHECK_REPORT + "Error: corner slow not found\n",
])
def test_report_without_figure_fails(tmp_path, checks):
    (tmp_path / CHECKS).write_text(checks)
    with pytest.raises(MeasurementError):
        read_checks(tmp_path / CHECKS)


@pytest.mark.parametrize("old, new", [
    ("slow 1.0152", "slow 1.01.52"),
    ("slow 1.0152", "slow nan"),
    ("slow 1.0152", "slow 1000000000000000019884624838656.0000"),
    ("cells 867", "cells 86.7"),
    ("antenna_nets 0", "antenna_nets -1"),
])
def test_garbled_number_fails(tmp_path, old, new):
    (tmp_path / CHECKS).write_text(CHECK_REPORT.replace(old, new))
    with pytest.raises(MeasurementError):
        read_checks(tmp_path / CHECKS)


def test_metric_missing_or_garbled_fails(tmp_path):
    root = flow_folder(tmp_path)
    route = root / "logs" / STAGE / ROUTE_METRICS
    route.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 324}))
    with pytest.raises(MeasurementError):
        figures(root)
    route.write_text('{"detailedroute__route__drc_errors": "x3"}')
    with pytest.raises(MeasurementError):
        figures(root)
    route.write_text('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(MeasurementError):
        figures(root)


def test_corner_missing_from_the_check_report_shows(tmp_path):
    # the flow's own worst setup slack is below both corners that the report gives
    with pytest.raises(MeasurementError):
        figures(flow_folder(tmp_path, setup=0.4))

"""Flow bench: alric_ctrl through the stock OpenROAD flow, then slack, violations and cells of the final layout."""

import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import time

from measure import MeasurementError
from simulation import SimulationError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow/run.sh"
CORNERS = ("slow", "fast")
STAGE = pathlib.PurePath("sky130hd/alric_ctrl/base")
CHECKS = "6_final_checks.rpt"
ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"

# The final report prints slack to 0.1 ps and the flow's own metric to about 10 fs.
AGREEMENT_NS = 0.001

SLACK_LINE = re.compile(r"slack (setup|hold) (\w+) (\S+)")
COUNT_LINE = re.compile(r"(antenna_nets|cells|cell_area_um2) (\S+)")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise MeasurementError(f"{what}: {text} is no figure")
    return value


def count(text, what):
    value = number(text, what)
    if value < 0 or value != int(value):
        raise MeasurementError(f"{what}: {text} is not a count")
    return int(value)


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None


def read_checks(path):
    """Per-corner slack, antenna nets and cells from the final stage's own check report."""
    slack = {"setup": {}, "hold": {}}
    counts = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        if match := SLACK_LINE.fullmatch(line.strip()):
            check, corner = match[1], match[2]
            if corner not in CORNERS:
                raise MeasurementError(f"{path}: unknown corner {corner}")
            if corner in slack[check]:
                raise MeasurementError(f"{path}: two {check} slacks at {corner}")
            slack[check][corner] = number(match[3], f"{path}: {check} slack at {corner}")
        elif match := COUNT_LINE.fullmatch(line.strip()):
            if match[1] in counts:
                raise MeasurementError(f"{path}: two lines of {match[1]}")
            read = number if match[1] == "cell_area_um2" else count
            counts[match[1]] = read(match[2], f"{path}: {match[1]}")
        else:
            raise MeasurementError(f"{path}: unknown line '{line}'")

    for check in slack:
        missing = [corner for corner in CORNERS if corner not in slack[check]]
        if missing:
            raise MeasurementError(f"{path}: no {check} slack at {', '.join(missing)}")
    missing = [name for name in ("antenna_nets", "cells", "cell_area_um2") if name not in counts]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return slack, counts


def read_metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise MeasurementError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise MeasurementError(f"{path}: {key} is {value!r}")
    return number(str(value), f"{path}: {key}")


def figures(work):
    """Figures of one flow run in the folder work."""
    reports = pathlib.Path(work) / "reports" / STAGE
    logs = pathlib.Path(work) / "logs" / STAGE
    slack, counts = read_checks(reports / CHECKS)

    result = {}
    for check in ("setup", "hold"):
        result[f"{check}_slack_ns"] = min(slack[check].values())
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slack[check][corner]

        # The flow's own worst slack over all corners must be the same figure, so a corner
        # that the check report missed shows here.
        own = read_metric(logs / FINAL_METRICS, f"finish__timing__{check}__ws")
        if abs(own - result[f"{check}_slack_ns"]) > AGREEMENT_NS:
            raise MeasurementError(f"worst {check} slack {result[f'{check}_slack_ns']:.4f} ns over {'/'.join(CORNERS)} "
                                   f"but the flow reports {own:.4f} ns")

    result["route_violations"] = count(str(read_metric(logs / ROUTE_METRICS, "detailedroute__route__drc_errors")),
                                       "route violations")
    result["antenna_violations"] = counts["antenna_nets"]
    result["cell_count"] = counts["cells"]
    result["cell_area_um2"] = counts["cell_area_um2"]
    return result


def run():
    if not os.environ.get("SIGNOFF_DIR"):
        raise SimulationError("not run by signoff: SIGNOFF_DIR unset")
    work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(["bash", str(SCRIPT), str(work)], stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise SimulationError(f"flow/run.sh exited with {done.returncode}, see {work / 'flow.log'}")

    result = figures(work)
    result["flow_wall_s"] = time.time() - wall
    result["flow_cpu_s"] = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print("note: slack of the routed alric_ctrl with extracted parasitics, ref at 12.5 ns and fb at 10.5 ns as "
          "asynchronous clocks, 5 % derate, at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners")
    print("note: route violations are the detailed router's last count, antenna violations are nets that fail a check "
          "of the final layout, and cells exclude taps and fill")

#!/usr/bin/env python3
"""ALRIC command benches, run by signoff once per corner: characterise.py oscillator|loop|detector|pump|model|logic|divider|flow|tail|tank|charge|settled."""

import importlib
import pathlib
import resource
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from measure import MeasurementError  # noqa: E402
from simulation import SimulationError  # noqa: E402

BENCHES = ("oscillator", "loop", "detector", "pump", "model", "logic", "divider", "flow", "tail", "tank", "charge",
           "settled")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: characterise.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    started = time.time()
    try:
        # each bench is imported only when it runs
        importlib.import_module(argv[1]).run()
    except (SimulationError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    cpu = sum(usage.ru_utime + usage.ru_stime for usage in
              (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    print(f"note: {argv[1]} took {time.time() - started:.0f} s of wall time and {cpu:.0f} s of CPU time, "
          "its own and its finished child processes'")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

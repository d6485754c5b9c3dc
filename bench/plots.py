#!/usr/bin/env python3
"""Tuning curves and lock transient at typical: plots.py OSCILLATOR_RUN LOOP_RUN OUT_FOLDER."""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def rows(path):
    with open(path) as stream:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(stream)]


def tuning(run, out):
    data = rows(run / "tuning.csv")
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for band in range(16):
        points = sorted((row["vctrl_v"], row["frequency_hz"]) for row in data if row["band"] == band)
        if len(points) > 2:
            axes.plot(*zip(*[(v, f / 1e9) for v, f in points]), "o-", color="tab:red", ms=3, label=f"band {band}, 50 mV steps")
        else:
            axes.plot(*zip(*[(v, f / 1e9) for v, f in points]), "-", color="tab:blue", lw=1)
    axes.axhline(2.56, color="k", ls=":", lw=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Oscillator bands at tt, schematic", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(out / "tuning_tt.png")


def lock(run, out):
    phase = rows(run / "phase.csv")
    control = rows(run / "control.csv")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    top.plot([r["t_s"] * 1e6 for r in phase], [r["phase_error_s"] * 1e12 for r in phase], ".-", ms=2, lw=0.6)
    top.set_ylabel("t(fb) - t(ref) (ps)")
    top.set_title("Settling run at tt, schematic: transistor detector, pump, filter, bias;\nfitted oscillator and dividers", fontsize=8)
    bottom.plot([r["t_s"] * 1e6 for r in control], [r["vctrl_v"] for r in control], lw=0.6, label="vctrl")
    bottom.plot([r["t_s"] * 1e6 for r in control], [r["vc1_v"] for r in control], lw=0.8, label="vc1")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "lock_tt.png")


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    oscillator, loop, out = (pathlib.Path(arg) for arg in argv[1:])
    out.mkdir(parents=True, exist_ok=True)
    tuning(oscillator, out)
    lock(loop, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

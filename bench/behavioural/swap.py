#!/usr/bin/env python3
"""ALRIC bring-up: the behavioural loop with one block at a time on transistors, at tt."""

import argparse
import concurrent.futures
import csv
import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
REPO = HERE.parent.parent
sys.path.insert(0, str(REPO / "bench"))

from corner import prepare  # noqa: E402
from measure import MeasurementError, crossings, lock_wander, phase_errors, read_wrdata  # noqa: E402

BLOCKS = ["pfd", "chargepump", "loopfilter", "bias", "cml_div4", "tspc_div8", "outbuf", "vco"]
REFERENCE = "behavioural"
OUTPUT = REPO / "build" / "swap"
HEADER = OUTPUT / "corner.spice"
ENVIRONMENT = {"SPICE_USERINIT_DIR": str(OUTPUT), "PATH": "/usr/local/bin:/usr/bin:/bin"}

SUPPLY = 1.8
WINDOW = 40
LOCK_LIMIT = 10e-12

# run lengths of the bring-up record
# The behavioural loop needs about 3.5 us from a 1.5 ns start to bring the lock figure under
# 10 ps, and the transistor detector and pump runs cost about 850 s of CPU a microsecond.
RUN_LENGTH = {"vco": "4u"}
DEFAULT_LENGTH = "3.5u"

# Transistor oscillator with its coil and nothing else on lp and ln (the behavioural divider
# and buffer inputs carry no capacitance). Band 7 crosses 2.56 GHz at 0.918 V, 146 MHz/V.
VCO_BAND = 7
VCO_LOCK = 0.918

# divider release moves
# Released on the behavioural deck's grid, the first compared fb edge comes only 0.3 ns late
# with the transistor divider and 0.66 ns late with the transistor oscillator. The release is
# moved later to bring the start error back into the 1 to 2 ns of the behavioural runs. The
# count starts on a divide-by-4 edge, so fb moves in steps of 1.5625 ns (2.17 ns for the
# oscillator run).
ADVANCE = {"tspc_div8": "-1.5625n", "vco": "-0.85n"}


def behavioural_without(block):
    """blocks.spice with the subcircuit `block` taken out.

    ngspice keeps the first of two subcircuits of one name and ignores the second
    with a warning, so the transistor file cannot simply be included after it.
    """
    text = (HERE / "blocks.spice").read_text()
    text, count = re.subn(rf"^\.subckt {block} .*?^\.ends {block}[ \t]*\n", "", text, flags=re.M | re.S)
    if count != 1:
        sys.exit(f"no subcircuit {block} in blocks.spice")
    return text


def band_sources(band):
    return [f"Vband{bit} band{bit} 0 {'{supply}' if (band >> bit) & 1 else 0}" for bit in range(4)]


def spice(folder, deck, log):
    """Run one deck single-threaded, return the ngspice exit code and its CPU seconds."""
    with open(folder / log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=ENVIRONMENT,
                                   stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def variant_deck(block, run_length):
    deck = (HERE / "alric_tb.spice").read_text()
    if block != REFERENCE:
        deck = deck.replace("* ALRIC closed loop on behavioural blocks",
                            f"* ALRIC closed loop, {block} on transistors, every other block behavioural", 1)

    includes = [f".include {HEADER}", ".include blocks.spice"]
    if block != REFERENCE:
        includes.append(f".include {REPO / 'circuits' / f'{block}.spice'}")
    if block == "vco":
        includes.append(f".include {REPO / 'bench' / 'coil.spice'}")
    deck = deck.replace(".include blocks.spice", "\n".join(includes), 1)

    settings = {"tstop": run_length}
    if block == "vco":
        settings["vstart"] = VCO_LOCK
    if block in ADVANCE:
        settings["advance"] = ADVANCE[block]
    for name, value in settings.items():
        deck, count = re.subn(rf"^\.param {name}=.*$", f".param {name}={value}", deck, flags=re.M)
        if count != 1:
            sys.exit(f"no .param {name} in alric_tb.spice")

    # the transistor subcircuit takes no parameters
    deck = re.sub(rf"^(X\w+ [^\n]* {block})( \w+=\S+)+$", r"\1", deck, flags=re.M)

    if block == "vco":
        for bit, line in enumerate(band_sources(VCO_BAND)):
            deck = re.sub(rf"^Vband{bit} .*$", line, deck, flags=re.M)
        deck = re.sub(r"^(Xvco .*)$", r"\1\nXcoil lp ln lct vss coil", deck, flags=re.M)

        # Start from the operating point, with vctrl, vc1 and the tank kick held while it is
        # found. Under uic the tail gate (23 kohm into about 10 pF) starts above vdd and
        # starves the tank for several hundred ns. The other variants keep uic, because
        # their operating point fails on the behavioural latches and the oscillator's phase node.
        deck = re.sub(r"^(\.ic v\(vctrl\).*)$", r"\1 v(lp)=0.9 v(ln)=0.3", deck, flags=re.M)
        deck, count = re.subn(r"^(\.tran .*) uic$", r"\1", deck, flags=re.M)
        if count != 1:
            sys.exit("no uic transient in alric_tb.spice")

    # 8 digits are too few for the time column of a 4 us record
    deck = deck.replace(".control\n", ".control\nset numdgt=12\n", 1)
    return deck


def measure(folder):
    """Phase error per compared reference cycle, from the first ref edge after the detector's release."""
    deck = (folder / "alric_tb.spice").read_text()
    tref = float(re.search(r"^\.param tref=([\d.]+)n", deck, flags=re.M)[1]) * 1e-9
    released = tref + 31.35e-9
    t, wave = read_wrdata(folder / "phase.txt", ["ref", "fb", "vctrl"])
    ref = crossings(t, wave["ref"], SUPPLY / 2, "rise")
    fb = crossings(t, wave["fb"], SUPPLY / 2, "rise")
    errors = phase_errors(ref[ref > released], fb)
    preset = float(np.interp(released, t, wave["vctrl"]))
    return errors, preset, float(wave["vctrl"][-1]), float(t[-1])


def run(block, run_length, again=True):
    folder = OUTPUT / block
    result = judge(block, folder, run_length, again)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def judge(block, folder, run_length, again):
    folder.mkdir(parents=True, exist_ok=True)
    result = {"block": block}

    if again:
        blocks = (HERE / "blocks.spice").read_text() if block == REFERENCE else behavioural_without(block)
        (folder / "blocks.spice").write_text(blocks)
        (folder / "alric_tb.spice").write_text(variant_deck(block, run_length))
        for stale in ("phase.txt", "errors.npy"):
            (folder / stale).unlink(missing_ok=True)
        code, cpu = spice(folder, "alric_tb.spice", "ngspice.log")
        (folder / "cpu.txt").write_text(f"{cpu:.1f}\n")
        if code != 0 or not (folder / "phase.txt").exists():
            return result | {"locked": "no", "note": f"ngspice exit {code}, see {folder / 'ngspice.log'}"}
    result["cpu_s"] = float((folder / "cpu.txt").read_text())

    try:
        errors, preset, vctrl, length = measure(folder)
    except MeasurementError as error:
        return result | {"locked": "no", "note": str(error)}
    result |= {"run_us": length * 1e6, "start_ps": errors[0] * 1e12, "released_v": preset, "vctrl_v": vctrl}
    if errors.size < 3 * WINDOW:
        return result | {"locked": "-", "note": f"{errors.size} cycles compared, too few for the lock figure"}

    np.save(folder / "errors.npy", errors)
    wander = lock_wander(errors, WINDOW)
    return result | {
        "wander_ps": wander * 1e12,
        "static_ps": float(np.mean(errors[-WINDOW:])) * 1e12,
        "locked": "yes" if wander < LOCK_LIMIT else "no",
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", default=[REFERENCE] + BLOCKS,
                        help=f"blocks to swap, {REFERENCE} for none (default: all, {REFERENCE} first)")
    parser.add_argument("--stop", help="run length of every block as a SPICE value (default: the record's)")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--measure", action="store_true", help="measure the existing runs again, no simulation")
    args = parser.parse_args()
    unknown = sorted(set(args.blocks) - set(BLOCKS) - {REFERENCE})
    if unknown:
        parser.error(f"unknown blocks {unknown}")

    prepare("tt", OUTPUT)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        ran = list(pool.map(lambda block: run(block, args.stop or RUN_LENGTH.get(block, DEFAULT_LENGTH),
                                              not args.measure), args.blocks))

    # cycle by cycle against the all-behavioural run, where both start alike
    reference = OUTPUT / REFERENCE / "errors.npy"
    for result in ran:
        errors = OUTPUT / result["block"] / "errors.npy"
        if result["block"] in ADVANCE or result["block"] == REFERENCE or not reference.exists() or not errors.exists():
            continue
        behavioural, errors = np.load(reference), np.load(errors)
        common = min(errors.size, behavioural.size)
        result["gap_ps"] = float(np.max(np.abs(errors[:common] - behavioural[:common]))) * 1e12
        (OUTPUT / result["block"] / "result.json").write_text(json.dumps(result, indent=1) + "\n")

    # table of every block run so far
    results = [json.loads((OUTPUT / block / "result.json").read_text())
               for block in [REFERENCE] + BLOCKS if (OUTPUT / block / "result.json").exists()]
    columns = ["block", "run_us", "start_ps", "released_v", "wander_ps", "static_ps", "gap_ps", "vctrl_v", "cpu_s",
               "locked", "note"]
    OUTPUT.mkdir(parents=True, exist_ok=True)
    with open(OUTPUT / "results.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, columns, restval="")
        writer.writeheader()
        writer.writerows(results)
    print(" ".join(f"{name:>10}" for name in columns[:-1]))
    for result in results:
        cells = [f"{result[name]:10.2f}" if isinstance(result.get(name), float) else f"{result.get(name, '-'):>10}"
                 for name in columns[:-1]]
        print(" ".join(cells), result.get("note", ""))
    return 0 if all(result["locked"] == "yes" for result in ran) else 1


if __name__ == "__main__":
    sys.exit(main())

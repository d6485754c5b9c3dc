#!/usr/bin/env python3
"""Phase error and settling of the behavioural ALRIC loop, against the linear model."""

import argparse
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
REPO = HERE.parent.parent
sys.path.insert(0, str(REPO / "bench"))

from corner import SPICEINIT  # noqa: E402

TREF = 12.5e-9
WINDOW = 40
WANDER_LIMIT = 10e-12
DRIFT_LIMIT = 2e-12

# nominal loop
LOOP = dict(icp=32 * 4.17e-6, r=14.4e3, c1=50e-12, c2=1.3e-12, n=32,
            kvco=150e6, fvco=2.56e9, delay=2e-9)


def crossings(t, v, level, rising=True):
    if rising:
        i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        i = np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def phase_error(path, supply=1.8):
    """Per reference cycle t(fb) - t(ref), from the first fb edge after the divider's release."""
    data = np.loadtxt(path)
    t = data[:, 0]
    ref = crossings(t, data[:, 1], supply / 2)
    fb_rise = crossings(t, data[:, 3], supply / 2)
    fb_fall = crossings(t, data[:, 3], supply / 2, rising=False)

    # fb is high in reset, so its first rising edge after a falling one is the first count
    fb = fb_rise[fb_rise > fb_fall[0]]
    first = np.argmin(np.abs(ref - fb[0]))
    ref = ref[first:]
    nearest = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1)
    before, after = fb[nearest - 1], fb[nearest]
    pick = np.where(np.abs(after - ref) < np.abs(before - ref), after, before)
    return ref, pick - ref, data


def settling(times, error):
    """Earliest run length from which the last 40 cycles pass and stay passing.

    A window passes when its peak-to-peak is under 10 ps and its mean is within
    2 ps of the 40 cycles before it, so a slow drift or an undershoot at its
    turning point does not count as lock.
    """
    passing = np.zeros(len(error), dtype=bool)
    for end in range(2 * WINDOW, len(error) + 1):
        last = error[end - WINDOW:end]
        previous = error[end - 2 * WINDOW:end - WINDOW]
        passing[end - 1] = (np.ptp(last) < WANDER_LIMIT
                            and abs(last.mean() - previous.mean()) < DRIFT_LIMIT)
    failing = np.nonzero(~passing)[0]
    if len(failing) == 0 or failing[-1] == len(error) - 1:
        return None
    return times[failing[-1] + 1]


def linear_response(x0, dv0, length, loop=LOOP, step=10e-12):
    """Linear loop from fb lateness x0 (s) and control offset dv0 (V), sampled per reference cycle.

    The detector is averaged over the reference period and the loop delay is a
    plain delay on the pump current.
    """
    icp, r, c1, c2 = loop["icp"], loop["r"], loop["c1"], loop["c2"]
    gain = loop["kvco"] / loop["fvco"]
    lag = int(round(loop["delay"] / step))
    count = int(length / step) + 1
    x = np.empty(count)
    x[0] = x0
    v, v1 = dv0, dv0

    def slope(x_late, v, v1):
        current = icp * x_late / TREF
        return (current - (v - v1) / r) / c2, (v - v1) / (r * c1)

    # Heun steps, the delayed lateness is held over a step
    for k in range(count - 1):
        x_late = x[k - lag] if k >= lag else x0
        dv, dv1 = slope(x_late, v, v1)
        v_mid, v1_mid = v + step * dv, v1 + step * dv1
        dv_b, dv1_b = slope(x_late, v_mid, v1_mid)
        x[k + 1] = x[k] - step * gain * 0.5 * (v + v_mid)
        v += 0.5 * step * (dv + dv_b)
        v1 += 0.5 * step * (dv1 + dv1_b)
    cycles = np.arange(0, length, TREF)
    return cycles, np.interp(cycles, np.arange(count) * step, x)


def loop_figures(loop=LOOP):
    """Crossover, phase margin, closed-loop bandwidth and peaking, slow closed-loop pole."""
    icp, r, c1, c2, n = loop["icp"], loop["r"], loop["c1"], loop["c2"], loop["n"]
    series = c1 * c2 / (c1 + c2)
    f = np.logspace(4, 9, 20001)
    s = 2j * np.pi * f
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))
    open_loop = icp * loop["kvco"] * z / (s * n) * np.exp(-s * loop["delay"])
    closed = open_loop / (1 + open_loop)
    cross = np.nonzero(np.abs(open_loop) < 1)[0][0]
    margin = 180 + np.degrees(np.angle(open_loop[cross]))
    bandwidth = f[np.nonzero(np.abs(closed) < 1 / np.sqrt(2))[0][0]]
    peaking = 20 * np.log10(np.abs(closed).max())

    # characteristic polynomial without the delay
    poles = np.roots([n * (c1 + c2) * r * series, n * (c1 + c2),
                      icp * loop["kvco"] * r * c1, icp * loop["kvco"]])
    tail = 1 / np.min(np.abs(poles[np.isreal(poles)].real))
    return f[cross], margin, bandwidth, peaking, tail


def run_deck(work, overrides):
    """Copy the deck with its .param lines overridden, run it and return the CPU seconds."""
    work.mkdir(parents=True, exist_ok=True)
    deck = (HERE / "alric_tb.spice").read_text()
    deck = deck.replace(".include blocks.spice", f".include {HERE / 'blocks.spice'}")
    for name, value in overrides.items():
        deck, count = re.subn(rf"^\.param {name}=.*$", f".param {name}={value}", deck, flags=re.M)
        if count != 1:
            sys.exit(f"no .param {name} in the deck")
    (work / "alric_tb.spice").write_text(deck)

    (work / ".spiceinit").write_text(SPICEINIT)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    env = {"SPICE_USERINIT_DIR": str(work), "PATH": "/usr/local/bin:/usr/bin:/bin"}
    result = subprocess.run(["ngspice", "-b", "alric_tb.spice"], cwd=work, env=env,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (work / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (work / "phase.txt").exists():
        sys.exit(f"ngspice failed in {work}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def report(path, loop=LOOP, dv0=0.0):
    times, error, data = phase_error(path)
    settle = settling(times, error)
    tail = error[-WINDOW:]
    print(f"start error       {error[0] * 1e12:9.1f} ps")
    print(f"cycles compared   {len(error):9d}")
    print(f"last 40 p-p       {np.ptp(tail) * 1e12:9.2f} ps")
    print(f"last 40 mean      {tail.mean() * 1e12:9.2f} ps")
    print(f"final vctrl       {data[-1, 5]:9.4f} V")
    if settle is None:
        print("settled           no")
    else:
        print(f"settled at        {settle * 1e6:9.3f} us run length,"
              f" {(settle - times[0]) * 1e6:.3f} us after the first count")

    # linear model from the same start, lined up on the first count
    cycles, model = linear_response(error[0], dv0, times[-1] - times[0], loop)
    model_settle = settling(cycles + times[0], model)
    if model_settle is not None:
        print(f"model settled at  {model_settle * 1e6:9.3f} us run length,"
              f" {(model_settle - times[0]) * 1e6:.3f} us after the first count")
    size = min(len(model), len(error))
    if dv0 == 0:
        gap = np.max(np.abs(error[:size] - tail.mean() - model[:size])) / abs(error[0])
        print(f"model gap         {gap * 100:9.1f} % of the step")
    return times, error, settle


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", nargs="?", help="wrdata file of ref, fb and vctrl")
    parser.add_argument("--run", metavar="DIR", help="run the deck in DIR first")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="override a .param of the deck (with --run)")
    parser.add_argument("--scale", action="append", default=[], metavar="NAME=FACTOR",
                        help="scale icp, r or kvco of the linear model")
    parser.add_argument("--offset", type=float, default=0.0,
                        help="start control offset from lock for the model (V)")
    parser.add_argument("--figures", action="store_true", help="print the linear loop figures")
    args = parser.parse_args()

    loop = dict(LOOP)
    for item in args.scale:
        name, factor = item.split("=")
        loop[name] *= float(factor)

    if args.figures:
        cross, margin, bandwidth, peaking, tail = loop_figures(loop)
        print(f"crossover {cross / 1e6:.2f} MHz, margin {margin:.1f} deg,"
              f" bandwidth {bandwidth / 1e6:.2f} MHz, peaking {peaking:.2f} dB,"
              f" tail {tail * 1e6:.3f} us")

    wave = args.wave
    if args.run:
        work = pathlib.Path(args.run)
        overrides = dict(item.split("=", 1) for item in args.set)
        cpu = run_deck(work, overrides)
        print(f"ngspice CPU       {cpu:9.1f} s")
        wave = work / "phase.txt"
    if wave:
        report(wave, loop, args.offset)


if __name__ == "__main__":
    main()

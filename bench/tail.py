"""Tail bench: the oscillator's tail current at the loop's release after the bias restarts.

The tank is symmetric, gets no kick and is held still by a resistor across it, so the tail
settles without the cost of a running oscillator. With ALRIC_TAIL=running the bench also
restarts a running oscillator after the shortest off time, to compare with that shortcut.
"""

import concurrent.futures
import os
import pathlib

import numpy as np

from decks import PERIOD, buffer_prelude, rtl_localparam, settled_start_lines
from measure import MeasurementError, crossings, window_mean
from runs import run_wrdata
from simulation import MIRROR_LOAD, Corner, SimulationError, code_bits

ROOT = pathlib.Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl/sequencer.sv"

# the sequencer's band from reset until the search
BAND = 8
OFF_TIMES = (0.5e-6, 1e-6, 3e-6, 10e-6)
RESET_AT = 100e-9
EDGE = 100e-12
# judged from the release until this long after it, so the switch's opening is inside
JUDGED = 1e-6
SETTLED_SHARE = 0.02
COLD_RUN = 3e-6
WORKERS = 3
TAIL_CURRENT = "@m.xvco.xpt.msky130_fd_pr__pfet_01v8[id]"

# running oscillator
RUNNING_STEP = 20e-12
# Every edge falls on the step grid, since trap failed on a 100 ps edge between grid points.
RUNNING_RESET_AT = 200.05e-9
# The tank's swing dies during the off time, so a 10 mV kick at the enable stands in for noise.
RESTART_KICK = "PULSE(0 0.1m {0:.6e} 20p 20p 100p 1)"
# tail current and swing averaged over whole cycles
AVERAGE = 10e-9
SWING_SHARE = 0.9


def sequencer_cycles(path=SEQUENCER):
    """BIAS_CYCLES and ALIGN_CYCLES of the sequencer, read from its localparams."""
    cycles = {}
    for name in ("BIAS_CYCLES", "ALIGN_CYCLES"):
        cycles[name] = rtl_localparam(path, name)
        if cycles[name] < 1:
            raise MeasurementError(f"{path}: {name} = {cycles[name]}")
    return cycles["BIAS_CYCLES"], cycles["ALIGN_CYCLES"]


def release_delay(bias_cycles, align_cycles):
    """Time from the bias enable to the earliest release, the override path's."""
    return (bias_cycles + align_cycles + 1) * PERIOD


# Measurements

def restart_error_pct(t, current, settled_from, settled_to, release, judged=JUDGED):
    """Error of largest size, with its sign, of the current from `release` to `release + judged`,
    in percent of its mean from `settled_from` to `settled_to`."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 3:
        raise MeasurementError(f"{t.size} times but {current.size} currents")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))) or np.any(np.diff(t) <= 0):
        raise MeasurementError("the current record is garbled")
    if not (settled_from < settled_to <= release and release + judged <= t[-1]):
        raise MeasurementError(f"windows {settled_from:.4g} to {settled_to:.4g} s and {release:.4g} to "
                               f"{release + judged:.4g} s do not fit the record, which ends at {t[-1]:.4g} s")
    settled = window_mean(t, current, settled_from, settled_to)
    if not settled > 0:
        raise MeasurementError(f"settled current {settled:.4g} A is not positive")
    inside = (t > release) & (t < release + judged)
    values = np.concatenate(([np.interp(release, t, current)], current[inside],
                             [np.interp(release + judged, t, current)]))
    errors = 100 * (values - settled) / settled
    return float(errors[np.argmax(np.abs(errors))])


def largest_error(errors):
    """The error of largest size among named errors, with its name, sign kept."""
    if not errors:
        raise MeasurementError("no restart errors")
    values = {name: float(value) for name, value in errors.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError(f"restart errors {values} are not finite")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def settling_time(t, current, start, settled, share=SETTLED_SHARE):
    """Time from `start` until the current last enters `share` of `settled`."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 3 or not t[0] <= start < t[-1]:
        raise MeasurementError("the current record is garbled or does not hold the start")
    if not (np.all(np.isfinite(current)) and settled > 0):
        raise MeasurementError("the current or its settled value is not usable")
    outside = np.flatnonzero(np.abs(current - settled) > share * settled)
    if outside.size == 0 or outside[-1] + 1 >= t.size:
        raise MeasurementError(f"the current does not settle within {100 * share:g} % by {t[-1] * 1e6:.2f} us")
    if t[outside[-1]] < start:
        raise MeasurementError("the current was already settled at the start")
    return float(t[outside[-1] + 1] - start)


def cycle_average(t, value, length=AVERAGE):
    """Mean of a record over the `length` before each sample from t[0] + length on."""
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    if t.size < 3 or t.shape != value.shape or t[-1] - t[0] <= length:
        raise MeasurementError("the record is shorter than the averaging window")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (value[1:] + value[:-1]) / 2)))
    kept = t >= t[0] + length
    return t[kept], (area[kept] - np.interp(t[kept] - length, t, area)) / length


def swing_built(t, differential, start, settled_swing, share=SWING_SHARE):
    """Time from `start` until the tank's cycle amplitude first reaches `share` of `settled_swing`."""
    rises = crossings(t, differential, 0.0, "rise")
    rises = rises[rises > start]
    for first, second in zip(rises[:-1], rises[1:]):
        cycle = (t >= first) & (t < second)
        if np.count_nonzero(cycle) >= 2 and np.ptp(differential[cycle]) / 2 >= share * settled_swing:
            return float((first + second) / 2 - start)
    raise MeasurementError(f"the swing never reaches {100 * share:g} % of {settled_swing:.3f} V")


# Decks

def digital_source(name, points, vdd):
    """A bench input through a kit buffer, from (time, high) points with 100 ps edges."""
    levels = [f"0 {vdd if points[0][1] else 0}"]
    for time, high in points[1:]:
        before, after = (0, vdd) if high else (vdd, 0)
        levels += [f"{time - EDGE / 2:.6e} {before}", f"{time + EDGE / 2:.6e} {after}"]
    return [f"V{name} {name}_source 0 PWL({' '.join(levels)})",
            f"X{name}_buffer {name}_source 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2"]


def restart_lines(corner, title, reset, off, release, stop):
    """Bias and oscillator with vctrl on vcal, run settled with tail_fast low; at
    `reset` en falls and tail_fast rises, en rises `off` later and tail_fast falls `release` after that.
    An `off` of None starts with en low and tail_fast high and keeps tail_fast high."""
    if off is None:
        enable = [(0, False), (reset, True)]
        fast = [(0, True)]
    else:
        enable = [(0, True), (reset, False), (reset + off, True)]
        fast = [(0, False), (reset, True), (reset + off + release, False)]
    lines = buffer_prelude(corner, title)
    lines += digital_source("en", enable, corner.vdd)
    lines += digital_source("tail_fast", fast, corner.vdd)
    lines += [
        f"Vdd_vco vdd_vco 0 {corner.vdd}",
        "Xbias vdd 0 en ib_cp ib_vco ib_div ib_buf vcal bias",
        f"Xvco vdd_vco 0 vctrl {code_bits(BAND, 4)} ib_vco tail_fast lp ln lct vco",
        "Xcoil lp ln lct 0 coil",
        "* A resistor across the tank holds it still. It carries nothing while lp and ln sit together,",
        "* and without it rounding errors start the tank a few us into the run.",
        "Rquiet lp ln 10",
        "* vctrl on vcal, as the filter's preset holds it",
        "Rpreset vcal vctrl 1k",
        "Cpreset vctrl 0 1.3p",
    ]
    lines += [f"X{pin}_load {pin} {pin} vdd vdd {MIRROR_LOAD}" for pin in ("ib_cp", "ib_div", "ib_buf")]
    lines.append(f".tran 1n {stop:.6e} 0 5n")
    return lines


def run_deck(corner, label, lines, vectors):
    """Run a deck and read the named vectors. The tail current is a device quantity, which
    ngspice keeps in a transient only when it is saved."""
    saved = list(vectors.values())
    return run_wrdata(corner, label, lines + [f".save {' '.join(saved)}"], list(vectors), saved)


def quiet_tank(label, t, wave):
    if np.max(np.abs(wave["lp"] - wave["ln"])) > 0.05:
        raise MeasurementError(f"{label}: the tank started on its own in the symmetric run")


def restart_run(corner, off, release):
    label = f"restart_{off * 1e6:g}us"
    stop = RESET_AT + off + release + JUDGED + 50e-9
    lines = restart_lines(corner, f"tail restart after {off * 1e6:g} us off", RESET_AT, off, release, stop)
    t, wave = run_deck(corner, label, lines, {"tail": TAIL_CURRENT, "lp": "v(lp)", "ln": "v(ln)"})
    quiet_tank(label, t, wave)
    # The run starts from its operating point, so the current before the reset is the settled one.
    settled = window_mean(t, wave["tail"], RESET_AT / 2, RESET_AT - 1e-9)
    if np.ptp(wave["tail"][t < RESET_AT - 1e-9]) > 1e-4 * settled:
        raise MeasurementError(f"{label}: the tail current moves before the reset")
    error = restart_error_pct(t, wave["tail"], RESET_AT / 2, RESET_AT - 1e-9, RESET_AT + off + release)
    return error, settled


def cold_run(corner, settled):
    """Time from the bias enable until the tail is within SETTLED_SHARE, tail_fast high throughout."""
    lines = restart_lines(corner, "tail cold start", RESET_AT, None, None, COLD_RUN)
    t, wave = run_deck(corner, "cold", lines, {"tail": TAIL_CURRENT, "lp": "v(lp)", "ln": "v(ln)"})
    quiet_tank("cold", t, wave)
    if abs(wave["tail"][-1] - settled) > 0.002 * settled:
        raise MeasurementError(f"cold: the tail ends at {wave['tail'][-1] * 1e3:.4f} mA, "
                               f"not at its settled {settled * 1e3:.4f} mA")
    return settling_time(t, wave["tail"], RESET_AT, settled)


def running_run(corner, off, release):
    """The same restart with the oscillator running before the reset and kicked at the enable."""
    reset = RUNNING_RESET_AT
    enable = reset + off
    stop = enable + release + JUDGED + 50e-9
    lines = restart_lines(corner, f"tail restart of a running oscillator after {off * 1e6:g} us off",
                          reset, off, release, stop)
    lines = [line for line in lines if not line.startswith("Rquiet ")]
    index = [i for i, line in enumerate(lines) if line.startswith(".tran")]
    lines = lines[:index[0]] + settled_start_lines(control=None) + [
        f"Irestart ln lp {RESTART_KICK.format(enable)}",
        f".tran {RUNNING_STEP} {stop:.6e} 0 {RUNNING_STEP}",
    ]
    t, wave = run_deck(corner, "running", lines, {"tail": TAIL_CURRENT, "lp": "v(lp)", "ln": "v(ln)"})
    averaged_t, current = cycle_average(t, wave["tail"])
    settled_from = reset - 100e-9
    error = restart_error_pct(averaged_t, current, settled_from, reset, enable + release)
    differential = wave["lp"] - wave["ln"]
    before = (t > settled_from) & (t < reset)
    swing = float(np.ptp(differential[before]) / 2)
    return error, swing_built(t, differential, enable, swing), swing


def run():
    corner = Corner()
    bias_cycles, align_cycles = sequencer_cycles()
    release = release_delay(bias_cycles, align_cycles)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        restarts = dict(zip(OFF_TIMES, pool.map(lambda off: restart_run(corner, off, release), OFF_TIMES)))
    settled = [value for _, value in restarts.values()]
    if max(settled) - min(settled) > 1e-4 * min(settled):
        raise SimulationError(f"the restart decks settle to different tail currents {settled}")
    errors = {f"{off * 1e6:g}": error for off, (error, _) in restarts.items()}
    worst_off, worst = largest_error(errors)
    settle = cold_run(corner, settled[0])

    figures = {
        "tail_restart_pct": abs(worst),
        "tail_restart_worst_pct": worst,
        **{f"tail_restart_{name.replace('.', 'p')}us_pct": error for name, error in errors.items()},
        "tail_settled_ma": settled[0] * 1e3,
        "tail_settle_us": settle * 1e6,
        "release_us": release * 1e6,
        "bias_cycles": bias_cycles,
        "align_cycles": align_cycles,
    }
    if os.environ.get("ALRIC_TAIL") == "running":
        error, built, swing = running_run(corner, OFF_TIMES[0], release)
        figures["running_restart_pct"] = error
        figures["running_swing_built_us"] = built * 1e6
        figures["running_swing_v"] = swing
    figures["bench_cpu_s"] = corner.cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"note: the tail current (the tail device's drain current) in band {BAND} with en and tail_fast from "
          f"kit buffers, restarted after {', '.join(f'{off * 1e6:g}' for off in OFF_TIMES)} us off; tail_fast falls "
          f"at the earliest release, {bias_cycles} + {align_cycles} + 1 reference cycles after en rises. "
          f"tail_restart_pct is the largest error against the current before the reset, from the release to "
          f"{JUDGED * 1e6:g} us after it, over every off time (worst at {worst_off} us), with the tank held still. "
          f"tail_settle_us is the time from en rising until the tail stays within "
          f"{100 * SETTLED_SHARE:g} % from a cold start with tail_fast high")
    if "running_restart_pct" in figures:
        print(f"note: running_restart_pct is the same error after {OFF_TIMES[0] * 1e6:g} us off with the "
              f"oscillator running before the reset and kicked at the enable, the current averaged over "
              f"{AVERAGE * 1e9:g} ns; running_swing_built_us is the time from en rising until the swing is back "
              f"to {100 * SWING_SHARE:g} % of its value before the reset")

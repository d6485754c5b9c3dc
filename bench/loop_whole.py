"""Whole transistor loop from the settling run's start, run by the loop bench under ALRIC_LOOP=whole."""

import json
import math
import os

import numpy as np

import characterise
import models
from measure import MeasurementError, crossings, edges_per_cycle, lock_wander

WHOLE_RUN = 3.5e-6


def requested(environ=os.environ):
    """(run length in s, plumbing run) for ALRIC_LOOP=whole, None without ALRIC_LOOP."""
    mode = environ.get("ALRIC_LOOP")
    if mode is None:
        return None
    if mode != "whole":
        raise MeasurementError(f"ALRIC_LOOP={mode!r} is not a mode of the loop bench (only 'whole')")
    text = environ.get("ALRIC_WHOLE_US")
    if text is None:
        return WHOLE_RUN, False
    try:
        length = float(text) * 1e-6
    except ValueError:
        raise MeasurementError(f"ALRIC_WHOLE_US={text!r} is not a run length in microseconds") from None
    if not math.isfinite(length) or length <= 0:
        raise MeasurementError(f"ALRIC_WHOLE_US={text!r} is not a positive run length")
    return length, True


def _record(name, record):
    try:
        times, errors = (np.asarray(series, dtype=float) for series in record)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} record: not a pair of numeric series ({error})") from None
    if times.ndim != 1 or times.shape != errors.shape or times.size == 0:
        raise MeasurementError(f"{name} record: times and errors must be equal, non-empty series")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasurementError(f"{name} record holds NaN or infinity")
    return times, errors


def gap_pct(whole, other, shift):
    """Largest gap per cycle of another run from the whole run, as a share of the whole run's start error.

    The whole run's reference is `shift` later than the other run's, so its times are moved
    back by `shift` before the cycles are matched. The other run may hold more cycles.
    """
    times, errors = _record("whole run", whole)
    other_times, other_errors = _record("other", other)
    if other_times.size < times.size:
        raise MeasurementError(f"the other record holds {other_times.size} cycles, the whole run {times.size}")
    return models.model_error_pct((times - shift, errors),
                                  (other_times[:times.size], other_errors[:times.size]), errors[0])


def lock_window(cycles, plumbing):
    """Cycles a lock window holds: the loop bench's own, shrunk to a third of a plumbing run."""
    if not plumbing:
        return characterise.LOCK_WINDOW
    window = min(characterise.LOCK_WINDOW, cycles // 3)
    if window < 2:
        raise MeasurementError(f"{cycles} compared cycles, need at least 6 even for a plumbing run")
    return window


def lock_figures(errors, window):
    """Lock figure and static phase error (mean of the last window) of one phase record."""
    errors = np.asarray(errors, dtype=float)
    return lock_wander(errors, window), float(np.mean(errors[-window:]))


def write_phase_csv(path, times, errors):
    with open(path, "w") as stream:
        stream.write("t_s,phase_error_s\n")
        for when, error in zip(times, errors):
            stream.write(f"{when:.6e},{error:.6e}\n")


def run(corner, band, preset, release_offset, settled, length, plumbing, start_error=None):
    """Every block on transistors from the settling run's preset, band, release, start error and
    code schedule.

    `release_offset` is t(fb) - t(ref) of the first fb edge in the loop bench's release run,
    which had no reference shift, and `settled` is the settling run's phase record, or a
    function that returns it once the settling run is done. `start_error` is the settling
    run's first error, taken from its record when not given.
    """
    if start_error is None:
        start_error = _record("settling run", settled() if callable(settled) else settled)[1][0]
    shift = release_offset - start_error
    if plumbing:
        print(f"note: ALRIC_WHOLE_US gives a plumbing run of {length * 1e6:.3g} us in place of the whole run of "
              f"{WHOLE_RUN * 1e6:.3g} us, so none of its whole_* figures is a result")

    # the start, written before the long run so that a later settling run and model can be started alike
    with open(corner.folder / "whole_start.json", "w") as stream:
        json.dump({"band": int(band), "preset_v": float(preset), "release_offset_s": float(release_offset),
                   "start_error_s": float(start_error), "shift_s": float(shift), "length_s": float(length)}, stream)

    t, wave, cpu = characterise.transistor_loop(corner, "loop_whole", band, preset, shift, length,
                                                ["ref", "fb", "out"], schedule=characterise.ACQUISITION)
    half = corner.vdd / 2
    ref_edges = crossings(t, wave["ref"], half, "rise")
    compared = ref_edges[ref_edges > characterise.RELEASED + characterise.PERIOD / 2]
    times, errors = models.phase_record(compared, crossings(t, wave["fb"], half, "rise"))
    write_phase_csv(corner.folder / "whole_phase.csv", times, errors)

    # lock and comparisons
    settled_times, settled_errors = _record("settling run", settled() if callable(settled) else settled)
    window = lock_window(errors.size, plumbing)
    wander, static = lock_figures(errors, window)
    model = models.read_phase_csv(corner.folder / "step_phase.csv")
    fb_edges = crossings(t, wave["fb"], half, "rise")
    released = fb_edges[fb_edges > characterise.RELEASED]
    counts = edges_per_cycle(crossings(t, wave["out"], half, "rise"), released)[-window:]

    figures = {
        "whole_lock_wander_ps": wander * 1e12,
        "whole_static_error_ps": static * 1e12,
        "whole_start_error_ps": errors[0] * 1e12,
        "whole_settling_gap_pct": gap_pct((times, errors), (settled_times, settled_errors), shift),
        "whole_model_gap_pct": gap_pct((times, errors), model, shift),
        "whole_out_edges_min": float(np.min(counts)),
        "whole_out_edges_max": float(np.max(counts)),
        "whole_cycles": errors.size,
        "whole_run_us": length * 1e6,
        "whole_cpu_s": cpu,
        "whole_cpu_s_per_us": cpu / (length * 1e6),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"note: whole_* come from one run of every block on transistors for whole_run_us, started with the settling "
          f"run's preset, band and release and the reference moved by {shift * 1e9:.3f} ns to repeat its start error. "
          f"The lock figures and output edges cover the last {window} reference cycles.")
    print("note: whole_settling_gap_pct and whole_model_gap_pct are the largest gaps per cycle of the settling run and "
          "of the model (step_tb) from the whole run, as a share of whole_start_error_ps")

    if np.any(counts != characterise.DIVIDE):
        raise MeasurementError(f"the whole run gave {counts.tolist()} output edges per fb period in its last "
                               f"{window} cycles")

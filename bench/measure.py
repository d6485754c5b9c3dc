"""Waveform measurements for the ALRIC benches."""

import pathlib

import numpy as np


class MeasurementError(ValueError):
    pass


# Input checks

def _series(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-D series, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name}: {array.size} samples, need at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: contains NaN or infinity")
    return array


def _increasing(name, times, minimum=1):
    times = _series(name, times, minimum)
    if np.any(np.diff(times) <= 0):
        index = int(np.argmax(np.diff(times) <= 0))
        raise MeasurementError(f"{name}: not strictly increasing at index {index + 1}")
    return times


def _waveform(t, v):
    t = _increasing("time", t, 2)
    v = _series("value", v, 2)
    if v.size != t.size:
        raise MeasurementError(f"time has {t.size} samples but value has {v.size}")
    return t, v


def _count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise MeasurementError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    return int(value)


# ngspice wrdata

def read_wrdata(path, names):
    """Read an ngspice wrdata file holding the vectors `names`, in that order.

    Both layouts are accepted and told apart by the column count: a time and
    value pair per vector (the default), or one time column and then the values
    (`set wr_singlescale`). A header line from `set wr_vecnames` is skipped.
    Returns (t, {name: v}) in the file's units.
    """
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasurementError(f"vector names must be unique and non-empty, got {names}")
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if number == 1 and fields[0] == "time":
                continue
            raise MeasurementError(f"{path}:{number}: not numeric: {line.strip()[:60]!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, need at least 2")

    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasurementError(f"{path}: rows have differing column counts {sorted(widths)}")
    width = widths.pop()
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: contains NaN or infinity")

    # Layout from the column count
    if width == 2 * len(names):
        times = data[:, 0::2]
        values = data[:, 1::2]
        if np.any(times != times[:, :1]):
            raise MeasurementError(f"{path}: time columns of the vector pairs disagree")
    elif width == len(names) + 1:
        values = data[:, 1:]
    else:
        raise MeasurementError(
            f"{path}: {width} columns do not fit {len(names)} vectors in either layout")

    # ngspice prints 8 significant digits unless numdgt is raised, so neighbouring
    # time points late in a long run can print equal and are rejected here.
    t = _increasing(f"{path}: time", data[:, 0], 2)
    return t, {name: values[:, index].copy() for index, name in enumerate(names)}


# Edges and frequency

def crossings(t, v, level, edge):
    """Times where v crosses level on a 'rise' or 'fall', linearly interpolated.

    A waveform that never crosses gives an empty array.
    """
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _waveform(t, v)
    level = float(level)
    if not np.isfinite(level):
        raise MeasurementError("level is not finite")

    below = v < level
    if edge == "rise":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, cycles):
    """Mean frequency over the last `cycles` periods between rising crossings."""
    cycles = _count("cycles", cycles, 1)
    rises = crossings(t, v, level, "rise")
    if rises.size < cycles + 1:
        raise MeasurementError(f"{rises.size} rising crossings, need {cycles + 1} for {cycles} cycles")
    return cycles / (rises[-1] - rises[-1 - cycles])


def duty_pct(t, v, level):
    """High time over period in %, over the whole periods between the first and last rise."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 3:
        raise MeasurementError(f"{max(rises.size - 1, 0)} whole periods, need at least 2")

    # Rises and falls alternate, so every period holds exactly one fall
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise MeasurementError("rising and falling crossings do not alternate")
    high = np.sum(falls - rises[:-1])
    return 100.0 * high / (rises[-1] - rises[0])


def swing_ratio(v, vdd):
    """Peak-to-peak of v as a fraction of vdd."""
    v = _series("value", v, 2)
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasurementError(f"vdd must be positive, got {vdd}")
    return (v.max() - v.min()) / vdd


def edges_per_cycle(out_rises, ref_rises):
    """Output rising edges in every reference period [ref[i], ref[i+1])."""
    ref_rises = _increasing("reference edges", ref_rises, 2)
    out_rises = np.asarray(out_rises, dtype=float)
    if out_rises.size:
        out_rises = _increasing("output edges", out_rises)
    return np.diff(np.searchsorted(out_rises, ref_rises))


# Phase error and lock

def phase_errors(ref_edges, fb_edges):
    """t(fb) - t(ref) per reference cycle, positive when fb is late.

    Every reference edge must have exactly one fb edge within half a reference
    period. The first and last reference edges may have none, because their fb
    edge can lie just outside the record, and are then dropped.
    """
    ref_edges = _increasing("reference edges", ref_edges, 2)
    fb_edges = _increasing("fb edges", fb_edges, 1)
    half = 0.5 * np.median(np.diff(ref_edges))

    start = np.searchsorted(fb_edges, ref_edges - half, side="left")
    stop = np.searchsorted(fb_edges, ref_edges + half, side="left")
    found = stop - start

    keep = np.ones(ref_edges.size, dtype=bool)
    for end in (0, -1):
        if found[end] == 0:
            keep[end] = False
    if np.any(found[keep] != 1):
        cycle = int(np.flatnonzero(keep & (found != 1))[0])
        raise MeasurementError(
            f"reference cycle {cycle} has {found[cycle]} fb edges within half a period")
    if not np.any(keep):
        raise MeasurementError("no reference cycle has an fb edge")
    return fb_edges[start[keep]] - ref_edges[keep]


def lock_wander(errors, window=40):
    """Lock figure from the phase errors of successive reference cycles, in their units.

    It is the larger of the peak-to-peak over the last 2*window cycles and the
    peak-to-peak over the last window plus the drift still to come, which is
    extrapolated from the means of the last three windows (Aitken's delta-squared).
    """
    window = _count("window", window, 2)
    errors = _series("phase errors", errors, 3 * window)
    tail = errors[-3 * window:]

    recent = np.ptp(tail[-window:])
    longer = np.ptp(tail[-2 * window:])
    first, second = np.diff(tail.reshape(3, window).mean(axis=1))

    # Shrink the last step of the means by three standard errors of a difference
    # of two window means, to avoid extrapolating random noise. The noise is
    # taken from cycle-to-cycle differences, which a slow drift hardly affects.
    noise = np.std(np.diff(tail)) / np.sqrt(2)
    margin = 3 * noise * np.sqrt(2 / window)
    step = max(abs(second) - margin, 0.0)

    # A ratio of the steps near or past 1 is a ramp or a growing swing, and
    # the extrapolation is capped at 9 more steps.
    ratio = second / first if first != 0 else np.inf
    gain = abs(ratio) / (1 - ratio) if abs(ratio) <= 0.9 else 9.0
    return max(longer, recent + step * gain)


def error_before(times, errors, when):
    """Phase error of the last cycle whose reference edge comes before `when`.

    That edge must lie within one reference period of `when`, so a record that lost the
    cycle, or that ends early, fails rather than giving an older error.
    """
    times = _increasing("reference edges", times, 2)
    errors = _series("phase errors", errors, 2)
    if errors.size != times.size:
        raise MeasurementError(f"{times.size} reference edges for {errors.size} phase errors")
    when = float(when)
    if not np.isfinite(when):
        raise MeasurementError("the time asked for is not finite")
    period = float(np.median(np.diff(times)))
    index = int(np.searchsorted(times, when, side="left")) - 1
    if index < 0 or when - times[index] > period:
        raise MeasurementError(f"no reference edge in the period before {when * 1e9:.3f} ns")
    return float(errors[index])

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


# ngspice binary rawfile

def read_raw(path):
    """Vector names and values (one row per point) of a real binary rawfile holding one plot."""
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: no 'Binary:' line, not a binary rawfile")
    try:
        lines = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: the header is not text") from None
    body = data[marker + len(b"Binary:\n"):]

    def field(key):
        found = [line.split(":", 1)[1].strip() for line in lines if line.startswith(key + ":")]
        if len(found) != 1:
            raise MeasurementError(f"{path}: {len(found)} '{key}:' lines, expected one")
        return found[0]

    flags = field("Flags").lower().split()
    if "real" not in flags or "complex" in flags:
        raise MeasurementError(f"{path}: flags {' '.join(flags)!r}, only real data is read")
    try:
        count, points = int(field("No. Variables")), int(field("No. Points"))
    except ValueError:
        raise MeasurementError(f"{path}: the variable or point count is not a number") from None
    if count < 1 or points < 1:
        raise MeasurementError(f"{path}: {count} variables and {points} points")
    if lines.count("Variables:") != 1:
        raise MeasurementError(f"{path}: no single 'Variables:' line")
    start = lines.index("Variables:") + 1
    rows = lines[start:start + count]
    names = []
    for number, row in enumerate(rows):
        fields = row.split("\t")
        if len(fields) < 4 or fields[1].strip() != str(number) or not fields[2].strip():
            raise MeasurementError(f"{path}: variable line {row!r} is not number {number}")
        names.append(fields[2].strip())
    if len(names) != count or start + count != len(lines):
        raise MeasurementError(f"{path}: {len(names)} variable lines of {len(lines) - start} for {count} variables")
    if len(set(names)) != count:
        raise MeasurementError(f"{path}: repeated variable names")
    if len(body) != 8 * count * points:
        raise MeasurementError(f"{path}: {len(body)} bytes of data where {count} variables at {points} points "
                               f"need {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count).copy()
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: contains NaN or infinity")
    return names, values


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


# Detector records

def charge_per_cycle(t, current, start, period, cycles):
    """Mean charge per cycle of a current record over whole cycles from start, by the trapezoid rule."""
    t, current = _record(t, current)
    stop = _window(t, start, period, cycles)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    return float(np.trapezoid(values, times) / cycles)


def sampled_charge(t, current, start, period, cycles):
    """Mean charge per cycle of a current record, between the simulator's own points nearest inside the window.

    The trapezoid rule leaves a capacitor's current ringing from point to point, but the
    trapezoid sum between computed points still equals its charge exactly. An edge of the
    window interpolated between two such points would not.
    """
    t, current = _record(t, current)
    stop = _window(t, start, period, cycles)
    inside = np.flatnonzero((t >= start) & (t <= stop))
    if inside.size < 2:
        raise MeasurementError(f"fewer than two points from {start:.4g} to {stop:.4g} s")
    span = slice(inside[0], inside[-1] + 1)
    return float(np.trapezoid(current[span], t[span]) / cycles)


def charge_from_voltage(t, voltage, start, period, cycles, capacitance):
    """Mean charge per cycle into a capacitance, from the slope of its voltage at the same phase of every cycle."""
    t, voltage = _record(t, voltage)
    _window(t, start, period, cycles)
    capacitance = float(capacitance)
    if not np.isfinite(capacitance) or capacitance <= 0:
        raise MeasurementError(f"capacitance must be positive, got {capacitance}")
    marks = start + period * np.arange(cycles + 1)
    slope = np.polyfit(np.arange(cycles + 1), np.interp(marks, t, voltage), 1)[0]
    return float(slope * capacitance)


def fourier_component(t, value, frequency_hz, start, cycles):
    """Complex peak amplitude of the component at frequency_hz over whole cycles from start.

    The straight line through the values at the start of each cycle is taken off first, so a
    slow drift of the record does not leak into the result. The phase is referred to start.
    """
    t, value = _record(t, value)
    frequency_hz = float(frequency_hz)
    if not np.isfinite(frequency_hz) or frequency_hz <= 0:
        raise MeasurementError(f"frequency must be positive, got {frequency_hz}")
    period = 1 / frequency_hz
    stop = _window(t, start, period, cycles)

    marks = start + period * np.arange(cycles + 1)
    slope, intercept = np.polyfit(marks - start, np.interp(marks, t, value), 1)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, value) - (intercept + slope * (times - start))
    rotated = values * np.exp(-2j * np.pi * frequency_hz * (times - start))
    return complex(2 * np.trapezoid(rotated, times) / (stop - start))


def zero_crossing(offsets, charges):
    """Offset at which the charge per cycle crosses zero, by linear interpolation.

    The points may come in any order. Exactly one sign change is allowed, since a second one
    means that the transfer is not monotonic and the crossing is ambiguous.
    """
    offsets, charges = _curve(offsets, charges)
    if np.any(charges == 0):
        return float(offsets[np.flatnonzero(charges == 0)[0]])
    changes = np.flatnonzero(np.sign(charges[:-1]) != np.sign(charges[1:]))
    if changes.size == 0:
        raise MeasurementError(f"the charge does not change sign from {offsets[0]:.4g} to {offsets[-1]:.4g}")
    if changes.size > 1:
        raise MeasurementError(f"the charge changes sign {changes.size} times")
    index = changes[0]
    x0, x1 = offsets[index], offsets[index + 1]
    q0, q1 = charges[index], charges[index + 1]
    return float(x0 - q0 * (x1 - x0) / (q1 - q0))


def value_at(offsets, values, offset):
    """Complex or real values, given at offsets in any order, linearly interpolated at offset."""
    order, offsets = _order(offsets)
    values = np.asarray(values)
    if values.shape != offsets.shape:
        raise MeasurementError(f"{offsets.size} offsets but {values.size} values")
    values = values[order]
    if not np.all(np.isfinite(values)):
        raise MeasurementError("values contain NaN or infinity")
    offset = float(offset)
    if not offsets[0] <= offset <= offsets[-1]:
        raise MeasurementError(f"{offset:.4g} is outside the swept offsets")
    if np.iscomplexobj(values):
        return complex(np.interp(offset, offsets, values.real) + 1j * np.interp(offset, offsets, values.imag))
    return float(np.interp(offset, offsets, values))


def window_mean(t, value, start, stop):
    """Mean of a record over a window, by the trapezoid rule."""
    t, value = _record(t, value)
    start, stop = float(start), float(stop)
    if not (np.isfinite(start) and np.isfinite(stop) and t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    return _mean_over(t, value, start, stop)


def _mean_over(t, value, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, value)
    return float(np.trapezoid(values, times) / (stop - start))


def _record(t, value):
    t = _increasing("time", t, 2)
    value = _series("value", value, 2)
    if value.size != t.size:
        raise MeasurementError(f"time has {t.size} samples but value has {value.size}")
    return t, value


def _window(t, start, period, cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasurementError(f"cycles must be a positive integer, got {cycles!r}")
    start, period = float(start), float(period)
    if not (np.isfinite(start) and np.isfinite(period) and period > 0):
        raise MeasurementError(f"start {start} and period {period} must be finite, the period positive")
    stop = start + cycles * period
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    return stop


def _order(offsets):
    offsets = _series("offsets", offsets, 2)
    order = np.argsort(offsets)
    offsets = offsets[order]
    if np.any(np.diff(offsets) == 0):
        raise MeasurementError("an offset is given twice")
    return order, offsets


def _curve(offsets, charges):
    order, offsets = _order(offsets)
    charges = _series("charges", charges, 2)
    if charges.size != offsets.size:
        raise MeasurementError(f"{offsets.size} offsets but {charges.size} charges")
    return offsets, charges[order]


# Phase records

def phase_record(ref_edges, fb_edges):
    """Reference edge times and t(fb) - t(ref) for every cycle that has its fb edge."""
    errors = phase_errors(ref_edges, fb_edges)
    ref_edges = np.asarray(ref_edges, dtype=float)
    half = 0.5 * np.median(np.diff(ref_edges))
    fb_edges = np.asarray(fb_edges, dtype=float)
    found = np.searchsorted(fb_edges, ref_edges + half) - np.searchsorted(fb_edges, ref_edges - half)
    times = ref_edges[found > 0]
    if times.size != errors.size:
        raise MeasurementError(f"{times.size} paired reference edges for {errors.size} phase errors")
    return times, errors


def read_phase_csv(path):
    """A `t_s,phase_error_s` record with its header."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    if not lines or lines[0].strip() != "t_s,phase_error_s":
        raise MeasurementError(f"{path}: no t_s,phase_error_s header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            rows.append([float(fields[0]), float(fields[1])])
        except (ValueError, IndexError):
            raise MeasurementError(f"{path}:{number}: not a time and an error: {line[:60]!r}") from None
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected two fields")
    if not rows:
        raise MeasurementError(f"{path}: no cycles")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def write_phase_csv(path, times, errors):
    with open(path, "w") as stream:
        stream.write("t_s,phase_error_s\n")
        for when, error in zip(times, errors):
            stream.write(f"{when:.6e},{error:.6e}\n")


def model_error_pct(reference, model, start_error, tolerance=1e-9, until=None):
    """Largest cycle-by-cycle gap between two phase-error records, as a share of the start error.

    Each record is (reference edge times, errors). Both must hold the same cycles, matched
    by time within `tolerance`. With `until`, only the cycles whose reference edge comes
    before it count.
    """
    times = []
    errors = []
    for name, (when, error) in (("first", reference), ("second", model)):
        when = np.asarray(when, dtype=float)
        error = np.asarray(error, dtype=float)
        if when.ndim != 1 or when.shape != error.shape or when.size == 0:
            raise MeasurementError(f"{name} record: times and errors must be equal, non-empty series")
        if not (np.all(np.isfinite(when)) and np.all(np.isfinite(error))):
            raise MeasurementError(f"{name} record holds NaN or infinity")
        times.append(when)
        errors.append(error)
    if times[0].size != times[1].size:
        raise MeasurementError(f"the records hold {times[0].size} and {times[1].size} cycles")
    misaligned = np.abs(times[0] - times[1]) > tolerance
    if np.any(misaligned):
        cycle = int(np.argmax(misaligned))
        raise MeasurementError(f"cycle {cycle} is at {times[0][cycle] * 1e9:.3f} ns in one record and "
                               f"{times[1][cycle] * 1e9:.3f} ns in the other")
    if not np.isfinite(start_error) or start_error == 0:
        raise MeasurementError(f"start error must be finite and nonzero, got {start_error!r}")
    counted = np.ones(times[0].size, dtype=bool)
    if until is not None:
        if not np.isfinite(until):
            raise MeasurementError(f"the end of the compared cycles must be a time, got {until!r}")
        counted = times[0] < until
        if not np.any(counted):
            raise MeasurementError(f"no cycle before {until * 1e9:.3f} ns")
    return float(np.max(np.abs(errors[1][counted] - errors[0][counted])) / abs(start_error) * 100)


def window_frequencies(edges, cycles):
    """Mean frequency over consecutive runs of `cycles` periods between rising edges, at each run's middle."""
    edges = _increasing("edge times", edges)
    if not (isinstance(cycles, int) and cycles >= 1):
        raise MeasurementError(f"a window must hold a whole number of periods, got {cycles!r}")
    if edges.size < cycles + 1:
        raise MeasurementError(f"{edges.size} edges do not fill one window of {cycles} periods")
    starts = edges[:-cycles:cycles]
    stops = edges[cycles::cycles]
    return (starts + stops) / 2, cycles / (stops - starts)


def frequency_drift(edges, start, stop):
    """Change of the frequency from `start` to `stop`, from a quadratic fit of cycle count against edge time."""
    edges = _increasing("edge times", edges)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 6:
        raise MeasurementError(f"{inside.size} edges between {start:.3e} and {stop:.3e} s, need 6 to read a drift")
    middle = (inside[0] + inside[-1]) / 2
    curve = np.polyfit(inside - middle, np.arange(inside.size, dtype=float), 2)
    return 2 * curve[0] * (inside[-1] - inside[0])


def relaxation(times, values, origin, shortest=1e-9, longest=3e-6, final=None):
    """Fit values = final + amplitude * exp(-(t - origin) / tau) by least squares.

    Returns (final, amplitude, tau). The time constant is searched on a log grid from `shortest`
    to `longest`, and a best fit at either end is no fit, so it fails. A known `final` is held,
    which fixes a time constant much longer than the record from its level and slope.
    """
    times = _increasing("relaxation times", times, 5)
    values = _series("relaxation values", values, 5)
    if values.size != times.size:
        raise MeasurementError(f"{times.size} times but {values.size} values")
    grid = np.geomspace(shortest, longest, 400)

    def fit(tau):
        decay = np.exp(-(times - origin) / tau)
        if final is not None:
            amplitude = float(decay @ (values - final) / (decay @ decay))
            return float(np.sum((final + amplitude * decay - values) ** 2)), (final, amplitude)
        basis = np.column_stack([np.ones_like(times), decay])
        solution, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
        return float(np.sum((basis @ solution - values) ** 2)), solution

    best = int(np.argmin([fit(tau)[0] for tau in grid]))
    if best in (0, grid.size - 1):
        raise MeasurementError(f"the relaxation's time constant is at the end of the {shortest:.1e} to "
                               f"{longest:.1e} s search, so the record does not fix it")

    # golden-section search between the grid's neighbours of the best point
    low, high = np.log(grid[best - 1]), np.log(grid[best + 1])
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(40):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if fit(np.exp(first))[0] < fit(np.exp(second))[0]:
            high = second
        else:
            low = first
    tau = float(np.exp((low + high) / 2))
    final, amplitude = fit(tau)[1]
    return float(final), float(amplitude), float(tau)


def relaxation_at(times, values, origin, tau):
    """Fit values = final + amplitude * exp(-(t - origin) / tau) with tau given. Returns (final, amplitude)."""
    times = _increasing("relaxation times", times, 3)
    values = _series("relaxation values", values, 3)
    if values.size != times.size:
        raise MeasurementError(f"{times.size} times but {values.size} values")
    if not (isinstance(tau, float) and tau > 0):
        raise MeasurementError(f"a relaxation needs a positive time constant, got {tau!r}")
    basis = np.column_stack([np.ones_like(times), np.exp(-(times - origin) / tau)])
    (final, amplitude), _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
    return float(final), float(amplitude)


def pulse_charge_ratios(t, drive, current, level, count, before=1e-9, after=9e-9, quiet=2e-9, steady=(10e-9, 1e-9)):
    """Charge of each of `count` single pulses over Icp times its width, and Icp.

    `drive` is the switch input: `count` single pulses and then one long one. A pulse's charge is
    the current from `before` ahead of its rise to `after` past it, less the mean current of the
    `quiet` window ahead of that. Icp is the mean current of the long pulse from steady[0] before
    its fall to steady[1] before it. Either sign of current is taken, as long as the long pulse and
    every single pulse have the same.
    """
    t, drive = _record(t, drive)
    _, current = _record(t, current)
    rises, falls = crossings(t, drive, level, "rise"), crossings(t, drive, level, "fall")
    if rises.size != count + 1 or falls.size != count + 1 or np.any(falls <= rises):
        raise MeasurementError(f"the drive has {rises.size} rises and {falls.size} falls, expected {count + 1} pulses")
    icp = window_mean(t, current, falls[-1] - steady[0], falls[-1] - steady[1])
    if not icp:
        raise MeasurementError("no current in the long pulse")
    ratios = []
    for rise, fall in zip(rises[:-1], falls[:-1]):
        baseline = window_mean(t, current, rise - before - quiet, rise - before)
        charge = (window_mean(t, current, rise - before, rise + after) - baseline) * (before + after)
        ratio = charge / (icp * (fall - rise))
        if ratio <= 0:
            raise MeasurementError(f"the pulse at {rise * 1e9:.2f} ns moves charge against Icp")
        ratios.append((float(fall - rise), float(ratio)))
    return ratios, float(icp)

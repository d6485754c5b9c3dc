"""Divider bench: the input frequencies that the CML divide-by-4 divides exactly by four."""

import concurrent.futures
import dataclasses
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import MeasurementError, _increasing, _series, read_wrdata  # noqa: E402
from simulation import Corner  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOAD = ROOT / "circuits/tspc_div8.spice"
BIAS = ROOT / "circuits/bias.spice"

# Input and bias
AMPLITUDE = 0.2
SOURCE_RESISTANCE = 100
# The tank's mean level in the oscillator run at tt. The divider's inputs are AC coupled, so
# it only sets the bias across the coupling capacitors.
COMMON_MODE = 0.52
# The bias block's outputs are held at the divider's ib level (about 1.05 V) while ib_div's
# current is read, and that current is sunk from ib in every run of the corner.
BIAS_LEVEL = 1.05

# Run length, in input cycles
STEPS_PER_CYCLE = 50
SETTLING_CYCLES = 64
WINDOW_CYCLES = 128

# Division checks
DIVIDE = 4
LOAD_DIVIDE = 32
PERIOD_TOLERANCE = 0.01
# differential volts on the output, a share of vdd on fb
OUTPUT_HYSTERESIS = 0.05
LOAD_HYSTERESIS = 0.1

# Search
BOTTOM = 2.2e9
TOP = 16.0e9
FLOOR = 1.2e9
COARSE_STEP = 1.0e9
RESOLUTION = 20e6
# runs side by side in each search step
WORKERS = 3


# Measurement

def rising_edges(t, v, level, hysteresis):
    """Rising crossings of level by a waveform that goes from below level - hysteresis to above
    level + hysteresis, linearly interpolated at the last crossing of level between the two.

    Ripple that stays inside the band gives no edge, so a slow edge with a little clock
    feedthrough on it counts once.
    """
    t = _increasing("time", t, 2)
    v = _series("value", v, 2)
    if v.size != t.size:
        raise MeasurementError(f"time has {t.size} samples but value has {v.size}")
    level, hysteresis = float(level), float(hysteresis)
    if not (np.isfinite(level) and np.isfinite(hysteresis) and hysteresis > 0):
        raise MeasurementError(f"level {level} and hysteresis {hysteresis} must be finite, the hysteresis positive")

    state = np.zeros(v.size, dtype=int)
    state[v < level - hysteresis] = -1
    state[v > level + hysteresis] = 1
    marked = np.flatnonzero(state)
    if marked.size < 2:
        return np.empty(0)
    turns = np.flatnonzero((state[marked[:-1]] == -1) & (state[marked[1:]] == 1))

    edges = []
    for low, high in zip(marked[turns], marked[turns + 1]):
        segment = v[low:high + 1]
        index = low + np.flatnonzero((segment[:-1] < level) & (segment[1:] >= level))[-1]
        fraction = (level - v[index]) / (v[index + 1] - v[index])
        edges.append(t[index] + fraction * (t[index + 1] - t[index]))
    return np.array(edges)


@dataclasses.dataclass
class Division:
    output_edges: int
    load_edges: int
    ratio: float
    swing: float
    passed: bool
    reason: str


def _periods_within(edges, period, tolerance):
    if edges.size < 2:
        return False
    return bool(np.all(np.abs(np.diff(edges) / period - 1) <= tolerance))


def check_division(t, differential, load, input_period, start, cycles, vdd):
    """Output and fb edges in a window of whole input cycles from start, and whether both divide exactly.

    The window is half open, so it holds exactly cycles / 4 output edges and cycles / 32 fb
    edges when the chain divides. Every period between edges in the window must also be 4
    (or 32) input periods within 1 %, which a 3, 5, 3, 5 pattern does not pass.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 2 * LOAD_DIVIDE \
            or cycles % LOAD_DIVIDE:
        raise MeasurementError(f"the window must be a positive multiple of {LOAD_DIVIDE} input cycles "
                               f"and hold two fb periods, got {cycles!r}")
    input_period, start, vdd = float(input_period), float(start), float(vdd)
    if not (np.isfinite(input_period) and input_period > 0 and np.isfinite(start) and np.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"input period {input_period}, start {start} and vdd {vdd} must be finite and positive")
    t = _increasing("time", t, 2)
    stop = start + cycles * input_period
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record {t[0]:.4g} to {t[-1]:.4g} s")

    def inside(edges):
        return edges[(edges >= start) & (edges < stop)]

    outputs = inside(rising_edges(t, differential, 0.0, OUTPUT_HYSTERESIS))
    loads = inside(rising_edges(t, load, vdd / 2, LOAD_HYSTERESIS * vdd))
    window = (t >= start) & (t <= stop)
    swing = float(np.ptp(np.asarray(differential)[window]))
    ratio = cycles / outputs.size if outputs.size else float("inf")

    reason = ""
    if outputs.size != cycles // DIVIDE:
        reason = f"{outputs.size} output edges in {cycles} input cycles"
    elif not _periods_within(outputs, DIVIDE * input_period, PERIOD_TOLERANCE):
        reason = f"an output period is off 4 input periods by more than {PERIOD_TOLERANCE:.0%}"
    elif loads.size != cycles // LOAD_DIVIDE:
        reason = f"{loads.size} fb edges in {cycles} input cycles"
    elif not _periods_within(loads, LOAD_DIVIDE * input_period, PERIOD_TOLERANCE):
        reason = f"an fb period is off 32 input periods by more than {PERIOD_TOLERANCE:.0%}"
    return Division(outputs.size, loads.size, ratio, swing, not reason, reason)


# Search

def search_edge(passes, start, limit, step, resolution, workers=1):
    """Last frequency from start towards limit at which passes() holds, with no failure before it.

    Coarse steps go from start towards limit (upwards or downwards) until the first failure,
    and the gap to the last pass is then cut into workers + 1 parts, again and again, to the
    resolution. With more than one worker the points of a batch run side by side: a batch of
    coarse steps is the next workers steps, and a point after the first failure in a batch is
    ignored. passes(start) must hold. Returns the edge and the nearest failing frequency beyond
    it, or None when every coarse point up to the limit passes.
    """
    step, resolution = abs(float(step)), float(resolution)
    if not (step > 0 and resolution > 0 and np.isfinite(step) and np.isfinite(resolution)):
        raise MeasurementError(f"step {step} and resolution {resolution} must be positive")
    if isinstance(workers, bool) or not isinstance(workers, (int, np.integer)) or workers < 1:
        raise MeasurementError(f"workers must be a whole number of at least 1, got {workers!r}")
    direction = 1.0 if limit >= start else -1.0
    if not passes(start):
        raise MeasurementError(f"the division fails at the start of the search, {start / 1e9:.3f} GHz")

    def first_failure(points):
        """Index of the first point in order that fails, or None, the points run side by side."""
        if workers == 1 or len(points) == 1:
            for index, point in enumerate(points):
                if not passes(point):
                    return index
            return None
        with concurrent.futures.ThreadPoolExecutor(workers) as pool:
            outcomes = list(pool.map(passes, points))
        return next((index for index, passed in enumerate(outcomes) if not passed), None)

    def advance(good, points):
        """The last pass before the first failure among points, and that failure (None if all pass)."""
        failed = first_failure(points)
        if failed is None:
            return points[-1], None
        return (points[failed - 1] if failed else good), points[failed]

    good, bad = start, None
    count = int(np.floor(abs(limit - start) / step + 1e-9))
    coarse = [start + direction * index * step for index in range(1, count + 1)]
    for first in range(0, len(coarse), workers):
        good, bad = advance(good, coarse[first:first + workers])
        if bad is not None:
            break
    if bad is None:
        return good, None

    while abs(bad - good) > resolution:
        good, failed = advance(good, [good + (bad - good) * part / (workers + 1) for part in range(1, workers + 1)])
        bad = bad if failed is None else failed
    return good, bad


# Deck

def bias_current(corner):
    """Current that the bias block's ib_div output sinks at this corner, in A."""
    label = "bias_op"
    lines = [
        f"* ALRIC divider bench, bias block's ib_div current, corner {corner.name}",
        f".include {corner.header}",
        f".include {BIAS}",
        f"Vdd vdd 0 {corner.vdd}",
        f"Ven en 0 {corner.vdd}",
        "Xbias vdd 0 en ib_cp ib_vco ib_div ib_buf vcal bias",
        *(f"V{name} {name} 0 {BIAS_LEVEL}" for name in ("ib_cp", "ib_vco", "ib_buf")),
        f"Vdiv ib_div 0 {BIAS_LEVEL}",
        ".control", "op", "print i(vdiv)", ".endc",
    ]
    corner.simulate(label, lines)
    return current_from_log(corner.folder / f"{label}.log")


def current_from_log(path):
    """The sunk current from ngspice's `i(vdiv) = value` line, positive into ib_div."""
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    values = re.findall(r"^\s*i\(vdiv\)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError(f"{path}: expected one i(vdiv) line, found {len(values)}")
    # ngspice's source current flows from + through the source, so a sink into ib_div reads negative
    current = -float(values[0])
    if not (np.isfinite(current) and 1e-6 < current < 100e-6):
        raise MeasurementError(f"{path}: ib_div sinks {current * 1e6:.3g} uA, outside 1 to 100 uA")
    return current


def deck_lines(corner, frequency, bias):
    period = 1 / frequency
    step = period / STEPS_PER_CYCLE
    stop = (SETTLING_CYCLES + WINDOW_CYCLES + 1) * period
    return [
        f"* ALRIC divider bench, {frequency / 1e9:.4f} GHz in, corner {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {LOAD}",
        ".option method=trap",
        f"Vdd vdd 0 {corner.vdd}",
        f"Vinp sourcep 0 SIN({COMMON_MODE} {AMPLITUDE} {frequency:.6e})",
        f"Vinn sourcen 0 SIN({COMMON_MODE} {-AMPLITUDE} {frequency:.6e})",
        f"Rinp sourcep inp {SOURCE_RESISTANCE}",
        f"Rinn sourcen inn {SOURCE_RESISTANCE}",
        f"Iib ib 0 {bias:.4e}",
        "Xdivider vdd 0 inp inn ib outp outn cml_div4",
        "Xload vdd 0 outp outn vdd fb tspc_div8",
        f".tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        ".save v(outp) v(outn) v(fb)",
    ]


def divide_at(corner, frequency, label, bias):
    data = corner.folder / f"{label}.txt"
    lines = deck_lines(corner, frequency, bias) + [
        ".control", "set wr_singlescale", "set numdgt=12", "run",
        f"wrdata {data.name} v(outp) v(outn) v(fb)", ".endc",
    ]
    corner.simulate(label, lines)
    return division_from_file(data, frequency, corner.vdd)


def division_from_file(path, frequency, vdd):
    t, wave = read_wrdata(path, ["outp", "outn", "fb"])
    period = 1 / frequency
    return check_division(t, wave["outp"] - wave["outn"], wave["fb"], period, SETTLING_CYCLES * period,
                          WINDOW_CYCLES, vdd)


def run():
    corner = Corner()
    results = {}
    bias = bias_current(corner)

    # runs are kept by the frequency rounded to 1 MHz
    def key(frequency):
        return round(frequency / 1e6) * 1e6

    def passes(frequency):
        if key(frequency) not in results:
            results[key(frequency)] = divide_at(corner, key(frequency), f"divide_{frequency / 1e6:.0f}mhz", bias)
        return results[key(frequency)].passed

    def show(frequency):
        found = results[key(frequency)]
        return (f"{found.output_edges} output and {found.load_edges} fb edges in {WINDOW_CYCLES} input cycles"
                + (f" ({found.reason})" if found.reason else ""))

    print(f"note: inputs are sines of {AMPLITUDE} V per side in antiphase around {COMMON_MODE} V through "
          f"{SOURCE_RESISTANCE} ohm, ib sinks the bias block's ib_div current at this corner, the output drives "
          "tspc_div8 with rst_n high")
    print(f"note: each run settles for {SETTLING_CYCLES} input cycles and counts edges over the next "
          f"{WINDOW_CYCLES}, at {STEPS_PER_CYCLE} steps per input cycle")
    try:
        fmax, above = search_edge(passes, BOTTOM, TOP, COARSE_STEP, RESOLUTION, WORKERS)
    except MeasurementError:
        if key(BOTTOM) in results:
            print(f"note: at {BOTTOM / 1e9:.3f} GHz {show(BOTTOM)}")
        print(f"runs = {len(results)}")
        print(f"bench_cpu_s = {corner.cpu:.6g}")
        raise
    fmin, below = search_edge(passes, BOTTOM, FLOOR, COARSE_STEP, RESOLUTION, WORKERS)

    best = results[key(fmax)]
    figures = {"fmax_ghz": fmax / 1e9, "swing_at_fmax_mv": best.swing * 1e3}
    if above is not None:
        failed = results[key(above)]
        figures["fail_ghz"] = above / 1e9
        figures["fail_output_edges"] = failed.output_edges
        figures["fail_fb_edges"] = failed.load_edges
        if failed.output_edges:
            figures["fail_division"] = failed.ratio
    if below is not None:
        figures["fmin_ghz"] = fmin / 1e9
    figures["lowest_tried_ghz"] = min(results) / 1e9
    figures["highest_tried_ghz"] = max(results) / 1e9
    figures["bias_ua"] = bias * 1e6
    figures["runs"] = len(results)
    figures["bench_cpu_s"] = corner.cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if above is None:
        print(f"note: every step up to {fmax / 1e9:.3f} GHz divides by 4, so fmax_ghz is a lower bound")
    else:
        print(f"note: at fail_ghz {show(above)}. fail_division is input cycles per output edge")
    if below is None:
        print(f"note: every step down to {fmin / 1e9:.3f} GHz divides by 4, no lower edge was found")
    else:
        print(f"note: fmin_ghz is the lower edge, at {below / 1e9:.3f} GHz {show(below)}")

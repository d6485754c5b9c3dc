"""Detector bench: static phase error and reference spur from open-loop runs at fixed phase offsets."""

import concurrent.futures
import pathlib
import re

import numpy as np

from decks import PERIOD, REFERENCE, TARGET, buffer_prelude, clock_source, detector_lines, pfd_ports
from measure import (
    MeasurementError, _curve, _record, crossings, value_at, window_mean, zero_crossing,
)
from runs import DETECTOR_START, GATES, SENSE, band_lock_point, finish, offset_sweep
from simulation import Corner

INNER_OFFSET = 20e-12

# Term runs: vctrl and the replica's input held by sources
TERM_SWING = 0.05
TERM_STEP = 0.25e-9
# A pulse's charge moved by 0.35 fC from reltol 1e-3 to 1e-4, and by 0.04 fC more from the
# trapezoid rule to Gear.
TERM_RELTOL = 1e-4


# Measurements

def spur_dbc(gain, amplitude, reference):
    """Sideband of narrowband FM by a control ripple of peak amplitude at the reference frequency.

    beta = gain * amplitude / reference, and each sideband is beta / 2 of the carrier.
    """
    gain, amplitude, reference = (float(value) for value in (gain, amplitude, reference))
    if not all(np.isfinite(value) and value > 0 for value in (gain, amplitude, reference)):
        raise MeasurementError(f"gain, amplitude and reference must be positive, got {gain}, {amplitude}, {reference}")
    return float(20 * np.log10(gain * amplitude / reference / 2))


def switch_pulses(t, on_high, on_low, level, start, stop):
    """Begin and end of every whole pulse of a switch pair between start and stop.

    The pair is on while on_high is above level and on_low below it. Each edge is the mean
    of the two gates' crossings, and the two gates must pulse together.
    """
    t, on_high = _record(t, on_high)
    _, on_low = _record(t, on_low)
    start, stop = float(start), float(stop)
    if not (np.isfinite(start) and np.isfinite(stop) and t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    high_begins, high_ends = _pulses(t, on_high, level, "rise", "fall", start, stop)
    low_begins, low_ends = _pulses(t, on_low, level, "fall", "rise", start, stop)
    if high_begins.size == 0:
        raise MeasurementError(f"no whole switch pulse from {start:.4g} to {stop:.4g} s")
    if high_begins.size != low_begins.size:
        raise MeasurementError(f"the switch gates pulse {high_begins.size} and {low_begins.size} times")
    widths = np.minimum(high_ends - high_begins, low_ends - low_begins)
    if np.any(np.abs(high_begins - low_begins) > widths / 2) or np.any(np.abs(high_ends - low_ends) > widths / 2):
        raise MeasurementError("the two gates of the switch pair do not pulse together")
    return (high_begins + low_begins) / 2, (high_ends + low_ends) / 2


def _pulses(t, wave, level, on, off, start, stop):
    begins = crossings(t, wave, level, on)
    begins = begins[(begins >= start) & (begins < stop)]
    ends = crossings(t, wave, level, off)
    following = np.searchsorted(ends, begins, side="right")
    whole = following < ends.size
    begins, ends = begins[whole], ends[following[whole]]
    inside = ends <= stop
    return begins[inside], ends[inside]


def switch_timing(t, up_gates, dn_gates, level, start, stop, offset):
    """Mean UP and DN widths, overlap and path skew of the switch pulses in a window.

    The skew is the UP width less the DN width less the offset at the detector's pins
    (fb - ref), so zero for paths of equal delay and positive when the UP pulse is long.
    """
    up_begins, up_ends = switch_pulses(t, *up_gates, level, start, stop)
    dn_begins, dn_ends = switch_pulses(t, *dn_gates, level, start, stop)
    if up_begins.size != dn_begins.size:
        raise MeasurementError(f"{up_begins.size} UP pulses but {dn_begins.size} DN pulses")
    overlaps = np.minimum(up_ends, dn_ends) - np.maximum(up_begins, dn_begins)
    if np.any(overlaps <= 0):
        raise MeasurementError("an UP pulse does not overlap its DN pulse")
    offset = float(offset)
    if not np.isfinite(offset):
        raise MeasurementError("the offset is not finite")
    up_width = float(np.mean(up_ends - up_begins))
    dn_width = float(np.mean(dn_ends - dn_begins))
    return {"up": up_width, "dn": dn_width, "overlap": float(np.mean(overlaps)),
            "skew": up_width - dn_width - offset}


def event_charge(t, current, start, stop, quiet):
    """Charge of a current record from start to stop, less the mean current of the quiet window before it."""
    try:
        quiet = tuple(float(edge) for edge in quiet)
    except (TypeError, ValueError):
        raise MeasurementError(f"the quiet window must be two times, got {quiet!r}") from None
    if len(quiet) != 2 or not quiet[1] <= float(start):
        raise MeasurementError("the quiet window must end before the event window starts")
    baseline = window_mean(t, current, *quiet)
    return (window_mean(t, current, start, stop) - baseline) * (float(stop) - float(start))


def gain_ratio(offsets, charges, current):
    """Slope of the charge per cycle against the offset, by least squares, over a pump current."""
    offsets, charges = _curve(offsets, charges)
    current = float(current)
    if not np.isfinite(current) or current <= 0:
        raise MeasurementError(f"the pump current must be positive, got {current}")
    return float(np.polyfit(offsets, charges, 1)[0] / current)


def switched_charge(voltages, charges):
    """Straight line of the event charge against rep - vctrl: the switched capacitance and the charge at zero."""
    voltages, charges = _curve(voltages, charges)
    if voltages.size < 2:
        raise MeasurementError("need events at two values of rep - vctrl at least")
    capacitance, intercept = np.polyfit(voltages, charges, 1)
    return float(capacitance), float(intercept)


def static_terms(static, overlap, skew, up, dn, switching, switched, buffer_offset, leak, period):
    """Static offset that each cause alone gives, fb - ref in seconds, and what remains.

    A charge Q into vctrl each cycle is balanced by fb arriving Q / Icp early, Icp being the
    mean of the UP and DN currents. A long UP path is balanced the same way by its skew.
    """
    values = [float(value) for value in (static, overlap, skew, up, dn, switching, switched, buffer_offset,
                                         leak, period)]
    if not all(np.isfinite(value) for value in values):
        raise MeasurementError(f"every quantity must be finite, got {values}")
    static, overlap, skew, up, dn, switching, switched, buffer_offset, leak, period = values
    if up <= 0 or dn <= 0 or overlap <= 0 or period <= 0 or switched < 0:
        raise MeasurementError(f"currents, overlap, period must be positive and the capacitance not negative, "
                               f"got {up}, {dn}, {overlap}, {period}, {switched}")
    current = (up + dn) / 2
    terms = {
        "mismatch": -overlap * (up - dn) / current,
        "skew": -skew,
        "switching": -switching / current,
        "buffer": -switched * buffer_offset / current,
        "leakage": -leak * period / current,
    }
    terms["residual"] = static - sum(terms.values())
    return terms


# Race sampler
#
# Every offset gets its own detector and its own kit buffers, fed from one reference, release
# and arm source, so that several offsets run in one deck. fb runs a little slow or fast from
# the release, as a trial band does, so that its armed edge comes `offset` after the reference
# edge that it is compared with. While the divider is held fb is high, as the divider holds it.
# The decks arm the 4th comparison, not the M-th: the sampler sees only the edges around the
# armed one, and a race of M costs about four times the transient for the same reading.
SAMPLER_RACE = 4
RACE_START = 2e-9 + PERIOD
# the logic's controls change this long after a falling reference edge
CONTROL_DELAY = 0.3e-9
SAMPLER_FAR = {-PERIOD: 0, -1e-9: 0, 1e-9: 1, PERIOD: 1}
SAMPLER_FIRST = (-100e-12, -30e-12, 0.0, 30e-12, 100e-12)
SAMPLER_RESOLUTION = 2e-12
SAMPLER_ROUNDS = 4
SAMPLER_POINTS = 6
SAMPLER_STEP = 20e-12
SAMPLER_GROUP = 3


def race_times(length):
    """Release edge R0, the detector's release, arm's rise and fall, the armed reference edge, the
    three read times (before arm, after arm falls, after one more fb edge) and the end."""
    if isinstance(length, bool) or not isinstance(length, int) or length < 2:
        raise MeasurementError(f"a phase race of {length!r} comparisons")
    start = RACE_START
    return {
        "release": start,
        "detector": start + PERIOD / 2 + CONTROL_DELAY,
        "arm": (start + (length - 0.5) * PERIOD + CONTROL_DELAY, start + (length + 0.5) * PERIOD + CONTROL_DELAY),
        "reads": (start + (length - 0.75) * PERIOD, start + (length + 0.75) * PERIOD,
                  start + (length + 1.5) * PERIOD),
        "compared": start + length * PERIOD,
        "stop": start + (length + 1.6) * PERIOD,
    }


def race_fb_edges(offset, length, stop):
    """Rising and falling fb edges of a trial band whose `length`-th edge lags the `length`-th
    reference edge by `offset`, and the time that fb first falls after the release."""
    period = PERIOD + offset / length
    if not np.isfinite(period) or period <= PERIOD / 2:
        raise MeasurementError(f"an offset of {offset} s in {length} cycles is no trial band")
    edges = []
    k = 1
    while RACE_START + k * period < stop:
        rise = RACE_START + k * period
        edges.append((rise, rise + period / 2))
        k += 1
    return edges, RACE_START + period / 2


def _levels(points, vdd, start):
    """PWL text of a logic level from `start` (0 or 1), toggling at each time with 100 ps edges."""
    level = start
    text = [f"0 {level * vdd:g}"]
    for when in points:
        text += [f"{when - 50e-12:.9e} {level * vdd:g}", f"{when + 50e-12:.9e} {(1 - level) * vdd:g}"]
        level = 1 - level
    return "PWL(" + " ".join(text) + ")"


def sampler_lines(corner, offsets, length):
    """Deck of one detector per offset, released and armed as the logic does."""
    ports = pfd_ports(corner.netlist)
    times = race_times(length)
    ref = [RACE_START + k * PERIOD for k in range(-1, length + 3)]
    lines = buffer_prelude(corner, f"race sampler at {len(offsets)} offsets")
    lines += [
        "Vref ref_source 0 " + _levels([edge + half for edge in ref for half in (0, PERIOD / 2)], corner.vdd, 0),
        "Vrst rst_source 0 " + _levels([times["detector"]], corner.vdd, 1),
        "Varm arm_source 0 " + _levels(list(times["arm"]), corner.vdd, 0),
    ]
    for index, offset in enumerate(offsets):
        edges, first_fall = race_fb_edges(offset, length, times["stop"])
        toggles = [first_fall] + [when for edge in edges for when in edge]
        nodes = {"vdd": "vdd", "vss": "0", "ref": f"ref{index}", "fb": f"fb{index}", "rst": f"rst{index}",
                 "arm": f"arm{index}"}
        lines.append(f"Vfb{index} fb{index}_source 0 " + _levels(toggles, corner.vdd, 1))
        lines += [f"X{name}{index}_buffer {name}_source 0 0 vbench vbench {name}{index} sky130_fd_sc_hd__buf_2"
                  for name in ("ref", "rst", "arm")]
        lines.append(f"Xfb{index}_buffer fb{index}_source 0 0 vbench vbench fb{index} sky130_fd_sc_hd__buf_2")
        lines.append(f"Xpfd{index} " + " ".join(nodes.get(port, f"{port}{index}") for port in ports) + " pfd")
        # pump switch gates, then hold, wide and late with the logic's inputs and wire
        lines += [f"C{pin}{index} {pin}{index} 0 15f" for pin in ("up", "upb", "dn", "dnb")]
        lines += [f"C{pin}{index} {pin}{index} 0 5f" for pin in ("hold", "wide", "late")]
    lines.append(f".tran 5p {times['stop']:.6e} 0 {SAMPLER_STEP}")
    return lines, times


def sampler_deck(corner, label, offsets, length):
    """Pin offsets at the armed comparison and what late read, for each offset of one deck."""
    lines, times = sampler_lines(corner, offsets, length)
    names = [f"{kind}{index}" for index in range(len(offsets)) for kind in ("ref", "fb", "late")]
    t, wave, _ = finish(corner, label, lines, names)
    pins, readings = [], []
    for index, offset in enumerate(offsets):
        reads = [sampler_level(t, wave[f"late{index}"], when, corner.vdd) for when in times["reads"]]
        if reads[0] != 1:
            raise MeasurementError(f"{label}: late is low before arm at offset {offset * 1e12:.1f} ps; it must "
                                   "stay high from the release until the armed comparison")
        if reads[1] != reads[2]:
            raise MeasurementError(f"{label}: late changed after arm fell at offset {offset * 1e12:.1f} ps")
        readings.append(reads[1])
        if abs(offset) < PERIOD / 2:
            pins.append(edge_offset(t, wave[f"ref{index}"], wave[f"fb{index}"], corner.vdd / 2,
                                    times["compared"] - PERIOD / 2, times["compared"] + PERIOD / 2))
        else:
            pins.append(float(offset))
    return pins, readings


def sampler_round(corner, label, offsets, length, workers):
    """One round of offsets, SAMPLER_GROUP to a deck, with at most `workers` decks run at once.

    A deck's time grows faster than its number of detectors, so small decks cost less.
    """
    offsets = list(offsets)
    groups = [offsets[start:start + SAMPLER_GROUP] for start in range(0, len(offsets), SAMPLER_GROUP)]
    with concurrent.futures.ThreadPoolExecutor(max(1, min(workers, len(groups)))) as pool:
        results = list(pool.map(lambda item: sampler_deck(corner, f"{label}_{item[0]}", item[1], length),
                                enumerate(groups)))
    pins = [pin for group_pins, _ in results for pin in group_pins]
    readings = [reading for _, group_readings in results for reading in group_readings]
    return np.array(pins), np.array(readings)


def sampler_level(t, wave, when, vdd):
    """Logic level of a record at one time; a level between 20 % and 80 % of the supply fails."""
    value = float(np.interp(when, *_record(t, wave)))
    if 0.2 * vdd < value < 0.8 * vdd:
        raise MeasurementError(f"late is at {value:.3f} V at {when * 1e9:.2f} ns, neither high nor low")
    return int(value > vdd / 2)


def sampler_flip(offsets, readings, name="late"):
    """The offset where a flag (`name`, late by default) flips from 0 to 1, and the gap it is
    known to. The readings, ordered by offset, must be one run of zeros and then one of ones.
    """
    offsets, readings = np.asarray(offsets, dtype=float), np.asarray(readings)
    if offsets.ndim != 1 or offsets.size < 2 or readings.shape != offsets.shape or not np.all(np.isfinite(offsets)):
        raise MeasurementError("need two or more finite offsets with one reading each")
    if not np.all(np.isin(readings, (0, 1))):
        raise MeasurementError(f"readings {readings.tolist()} are not all 0 or 1")
    order = np.argsort(offsets)
    offsets, readings = offsets[order], readings[order].astype(int)
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("two readings at one offset")
    if readings[0] != 0 or readings[-1] != 1 or np.any(np.diff(readings) < 0):
        raise MeasurementError(f"{name} over offsets {np.round(offsets * 1e12, 1).tolist()} ps reads "
                               f"{readings.tolist()}, not one step from 0 to 1")
    index = int(np.argmax(readings))
    return float((offsets[index - 1] + offsets[index]) / 2), float(offsets[index] - offsets[index - 1])


def has_mismatch(header):
    """Whether a corner's model header switches device mismatch on."""
    found = re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", pathlib.Path(header).read_text(),
                       re.MULTILINE | re.IGNORECASE)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise MeasurementError(f"{header} does not set MC_MM_SWITCH once to 0 or 1")
    return found[0] == "1"


def sampler_offset(corner, workers=1, resolution=SAMPLER_RESOLUTION):
    """The race sampler's offset: fb - ref at the armed comparison where late flips, positive when
    fb must lag by that much to read late, to `resolution`.

    The first round also holds fb a whole period early and late and 1 ns either side, which must
    read 0, 0, 1 and 1. Each later round spreads SAMPLER_POINTS offsets inside the last bracket.
    """
    nominal = sorted(set(SAMPLER_FIRST) | set(SAMPLER_FAR))
    pins, readings = sampler_round(corner, "sampler_0", nominal, SAMPLER_RACE, workers)
    for offset, expected in SAMPLER_FAR.items():
        got = int(readings[nominal.index(offset)])
        if got != expected:
            raise MeasurementError(f"fb {offset * 1e9:+.3f} ns from the reference at the armed comparison reads "
                                   f"late = {got}, expected {expected}")
    inner = np.abs(np.array(nominal)) < PERIOD / 2
    nominal, pins, readings = np.array(nominal)[inner], pins[inner], readings[inner]
    for round_index in range(1, SAMPLER_ROUNDS + 2):
        flip, gap = sampler_flip(pins, readings)
        if gap <= resolution:
            return {"offset_s": flip, "resolution_s": gap, "rounds": round_index}
        if round_index > SAMPLER_ROUNDS:
            break
        order = np.argsort(pins)
        step = int(np.argmax(readings[order]))
        low, high = nominal[order][step - 1], nominal[order][step]
        inside = low + (high - low) * np.arange(1, SAMPLER_POINTS + 1) / (SAMPLER_POINTS + 1)
        more_pins, more_readings = sampler_round(corner, f"sampler_{round_index}", inside, SAMPLER_RACE, workers)
        nominal = np.concatenate([nominal, inside])
        pins = np.concatenate([pins, more_pins])
        readings = np.concatenate([readings, more_readings])
    raise MeasurementError(f"the sampler's flip is still {gap * 1e12:.1f} ps wide after {SAMPLER_ROUNDS} rounds")


# Pump terms

def _held_lines(corner, point, ports, title, pfd_outputs, pump_hold, clocks):
    lock = point["lock"]
    lines = detector_lines(corner, title, clocks, ports, point["load"], pfd_outputs,
                           f"up upb dn dnb hi {pump_hold}", "replica")
    return lines + [
        f"Vreplica replica 0 {lock:.4f}",
        "* Gear, because with vctrl held by a source the trapezoid rule leaves the sensed current ringing",
        f".option method=gear trtol=1 reltol={TERM_RELTOL:g}",
    ]


def currents_run(corner, point, ports):
    """DC points of the pump with ideal inputs, vctrl and the replica's input at the lock voltage:
    held, with UP on and with DN on."""
    vdd, lock = corner.vdd, point["lock"]
    clocks = ["Vref ref_source 0 0", "Vfb fb_source 0 0", f"Vpfd_release pfd_source 0 {vdd}"]
    lines = _held_lines(corner, point, ports, "detector bench, pump currents",
                        "pfd_up pfd_upb pfd_dn pfd_dnb pfd_hold", "pump_hold", clocks)
    lines += [f"Vcontrol vctrl 0 {lock:.4f}", f"Vhold pump_hold 0 {vdd}",
              "Vup up 0 0", f"Vupb upb 0 {vdd}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}"]
    files = {name: corner.folder / f"currents_{name}.txt" for name in ("held", "up", "dn")}
    for path in files.values():
        path.unlink(missing_ok=True)
    lines += [
        ".control", "op", "let offset = v(xpump.rep) - v(vctrl)", f"let current = {SENSE}",
        f"echo $&current $&offset > {files['held'].name}",
        "alter vhold = 0", f"alter vup = {vdd}", "alter vupb = 0", "op", f"let current = {SENSE}",
        f"echo $&current > {files['up'].name}",
        "alter vup = 0", f"alter vupb = {vdd}", f"alter vdn = {vdd}", "alter vdnb = 0", "op",
        f"let current = {SENSE}", f"echo $&current > {files['dn'].name}", ".endc",
    ]
    corner.simulate("currents", lines)
    return {name: path.read_text() if path.exists() else "" for name, path in files.items()}


def current_figures(texts):
    """Held leakage, buffer offset (rep - vctrl) and the UP and DN currents from the DC points' records."""
    values = {}
    for name, count in (("held", 2), ("up", 1), ("dn", 1)):
        fields = texts.get(name, "").split()
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{name}: not numeric: {' '.join(fields)[:60]!r}") from None
        if len(numbers) != count or not all(np.isfinite(numbers)):
            raise MeasurementError(f"{name}: expected {count} finite numbers, read {fields!r}")
        values[name] = numbers
    figures = {"leak": values["held"][0], "buffer_offset": values["held"][1],
               "up": values["up"][0], "dn": -values["dn"][0]}
    for name in ("up", "dn"):
        if figures[name] <= 0:
            raise MeasurementError(f"the {name.upper()} current flows the wrong way: {figures[name]:.4e} A")
    return figures


def term_schedule(lock, offset):
    """Clock edges and vctrl levels of the term run: one cycle to settle, then three with vctrl at,
    below and above the lock voltage, fb at the static offset."""
    edges = DETECTOR_START + PERIOD * np.arange(4)
    return {"ref": edges, "fb": edges + offset, "events": edges[1:],
            "levels": lock + TERM_SWING * np.array([0, -1, 1]), "stop": edges[-1] + 7e-9}


def _pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {level:.4f}" for time, level in points) + ")"


def term_run(corner, point, ports, offset):
    """The detector's own pulses into the pump with vctrl and the replica's input held by sources."""
    lock = point["lock"]
    schedule = term_schedule(lock, offset)
    control = [(0.0, lock)]
    for event, level in zip(schedule["events"], schedule["levels"]):
        if level != control[-1][1]:
            step = event - PERIOD / 2
            control += [(step, control[-1][1]), (step + 0.5e-9, level)]
    release = DETECTOR_START - PERIOD / 2
    vdd = corner.vdd

    clocks = [
        clock_source("ref", schedule["ref"], vdd),
        clock_source("fb", schedule["fb"], vdd),
        f"Vpfd_release pfd_source 0 PWL(0 {vdd} {release - 50e-12:.6e} {vdd} {release + 50e-12:.6e} 0)",
    ]
    lines = _held_lines(corner, point, ports, "detector bench, pump terms", "up upb dn dnb hold", "lo", clocks)
    lines += [
        f"Vcontrol vctrl 0 {_pwl(control)}",
        f".tran 10p {schedule['stop']:.6e} 0 {TERM_STEP}",
    ]
    gates = [gate for pair in GATES.values() for gate in pair]
    t, wave, _ = finish(corner, "terms", lines, ["ref", "fb", "vctrl", "xpump.rep", *gates, SENSE])
    return t, wave, schedule


def edge_offset(t, ref, fb, level, start, stop):
    """fb - ref between their single rising crossings of level from start to stop."""
    found = []
    for name, wave in (("ref", ref), ("fb", fb)):
        t, wave = _record(t, wave)
        rises = crossings(t, wave, level, "rise")
        rises = rises[(rises >= start) & (rises <= stop)]
        if rises.size != 1:
            raise MeasurementError(f"{name} rises {rises.size} times from {start:.4g} to {stop:.4g} s")
        found.append(rises[0])
    return float(found[1] - found[0])


def term_figures(t, wave, schedule, vdd, up, dn):
    """Switch timing at the static offset, switched capacitance and net switching charge.

    Each of the three cycles gives a charge that is a straight line in rep - vctrl just before
    it. Its slope is the switched capacitance. Its value at zero, less the UP and DN currents
    times their own gate widths in the cycle at the lock voltage, is the net switching charge.
    """
    differences, charges, offsets, timings = [], [], [], []
    for event in schedule["events"]:
        differences.append(window_mean(t, wave["xpump.rep"] - wave["vctrl"], event - 1e-9, event - 0.1e-9))
        charges.append(event_charge(t, wave[SENSE], event - 2e-9, event + 5e-9, (event - 3e-9, event - 2e-9)))
        offsets.append(edge_offset(t, wave["ref"], wave["fb"], vdd / 2, event - 1e-9, event + 1e-9))
        timings.append(switch_timing(t, [wave[name] for name in GATES["up"]], [wave[name] for name in GATES["dn"]],
                                     vdd / 2, event - 2e-9, event + 5e-9, offsets[-1]))
    switched, at_zero = switched_charge(differences, charges)
    lock = timings[0]
    return {"switched": switched, "switching": at_zero - (up * lock["up"] - dn * lock["dn"]),
            "overlap": lock["overlap"], "skew": lock["skew"], "offset": offsets[0]}


def run():
    corner = Corner()
    ports = pfd_ports(corner.netlist)
    point = band_lock_point(corner)
    oscillator_cpu = corner.cpu

    nominal, offsets, charges, phasors, pump = offset_sweep(corner, point, ports, pump=True)
    static = zero_crossing(offsets, charges)
    ripple = abs(value_at(offsets, phasors, static))
    detector_cpu = corner.cpu - oscillator_cpu

    # causes of the static offset
    pin_skew = float(np.mean(offsets - nominal))
    pump_terms = current_figures(currents_run(corner, point, ports))
    t, wave, schedule = term_run(corner, point, ports, static - pin_skew)
    pump_terms.update(term_figures(t, wave, schedule, corner.vdd, pump_terms["up"], pump_terms["dn"]))
    terms = static_terms(static, pump_terms["overlap"], pump_terms["skew"], pump_terms["up"], pump_terms["dn"],
                         pump_terms["switching"], pump_terms["switched"], pump_terms["buffer_offset"],
                         pump_terms["leak"], PERIOD)
    current = (pump_terms["up"] + pump_terms["dn"]) / 2
    inner = np.isin(nominal, (-INNER_OFFSET, INNER_OFFSET))
    if np.count_nonzero(inner) != 2:
        raise MeasurementError(f"the sweep has {np.count_nonzero(inner)} of the offsets -20 and +20 ps")

    figures = {
        "static_error_ps": abs(static) * 1e12,
        "static_offset_ps": static * 1e12,
        "spur_dbc": spur_dbc(point["gain"], ripple, REFERENCE),
        "ripple_mv": ripple * 1e3,
        "kvco_mhz_per_v": point["gain"] / 1e6,
        "lock_band": point["band"],
        "vcal_v": point["vcal"],
        "lock_vctrl_v": point["lock"],
        "vco_input_pf": point["load"] * 1e12,
        "pump_gain_fc_per_ps": np.polyfit(offsets, charges, 1)[0] * 1e-12 / 1e-15,
        "pin_skew_ps": pin_skew * 1e12,
        "gain_ratio": gain_ratio(offsets[inner], pump[inner], current),
    }
    for name, value in terms.items():
        figures[f"term_{name}_ps"] = value * 1e12
    figures.update({
        "overlap_ps": pump_terms["overlap"] * 1e12,
        "pump_up_ua": pump_terms["up"] * 1e6,
        "pump_dn_ua": pump_terms["dn"] * 1e6,
        "pump_mismatch_pct": 100 * (pump_terms["up"] - pump_terms["dn"]) / current,
        "buffer_offset_mv": pump_terms["buffer_offset"] * 1e3,
        "switched_pf": pump_terms["switched"] * 1e12,
        "switching_fc": pump_terms["switching"] * 1e15,
        "leak_na": pump_terms["leak"] * 1e9,
        "term_run_offset_ps": pump_terms["offset"] * 1e12,
    })
    for offset, charge in zip(nominal, charges):
        figures[f"charge_{'m' if offset < 0 else 'p'}{abs(offset) * 1e12:.0f}ps_fc"] = charge * 1e15
    # race sampler, in the nominal part only
    before = corner.cpu
    mismatched = has_mismatch(corner.header)
    if not mismatched:
        sampler = sampler_offset(corner)
        figures["sampler_offset_ps"] = sampler["offset_s"] * 1e12
        figures["sampler_resolution_ps"] = sampler["resolution_s"] * 1e12
    figures["sampler_cpu_s"] = corner.cpu - before
    figures["oscillator_cpu_s"] = oscillator_cpu
    figures["detector_cpu_s"] = detector_cpu
    figures["term_cpu_s"] = corner.cpu - oscillator_cpu - detector_cpu - figures["sampler_cpu_s"]
    print(f"tuning_drift_mhz = {corner.worst_drift() / 1e6:.4g}")
    print("note: tuning_drift_mhz is the largest change of frequency over the read window of any settled oscillator "
          "point of this bench, each started with its varactor gates, bank plates and vctrl servoed to their "
          "settled means; a point past 0.5 MHz fails the bench")
    figures["bench_cpu_s"] = corner.cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: static_error_ps, static_offset_ps and spur_dbc come from open-loop runs of the detector, pump and "
          "filter on transistors at the lock voltage, with Kvco and the control input's load from the transistor "
          "oscillator at this corner. static_offset_ps is fb - ref at zero net charge, positive when fb is late")
    print("note: term_*_ps are the offsets that each cause alone gives, a charge Q a cycle into vctrl giving -Q/Icp. "
          "Decks of the same instances hold vctrl and the replica's input at the lock voltage. Their DC points give the "
          "currents, held leakage and buffer offset, and three cycles of the detector's own pulses at the static offset, "
          "vctrl stepped by 50 mV, give the overlap and skew at the switch gates and, from the charge against rep - vctrl, "
          "the switched capacitance and net switching charge. term_residual_ps is what the held vctrl hides. gain_ratio "
          "is the slope of the pump's output charge from -20 to +20 ps over Icp")
    if mismatched:
        print("note: no sampler_offset_ps in a mismatch sample, because each detector of a sampler deck draws its "
              "own mismatch, so the decks' offsets would belong to different parts")
    print("note: sampler_offset_ps is fb - ref at the armed comparison where the race sampler's late flips, "
          "positive when fb must lag by that much to read late, found to within sampler_resolution_ps by rounds of "
          f"detectors released and armed as the logic does, each on its own kit buffers. The decks arm comparison "
          f"{SAMPLER_RACE} of a race with fb a little slow or fast from the release; fb a whole period early and late "
          "and 1 ns either side read 0, 0, 1 and 1, late stays high until arm, and it holds after arm falls")

"""Detector bench: static phase error and reference spur from open-loop runs at fixed phase offsets."""

import numpy as np

from decks import PERIOD, REFERENCE, TARGET, clock_source, detector_lines, pfd_ports
from measure import (
    MeasurementError, _curve, _record, crossings, value_at, window_mean, zero_crossing,
)
from runs import DETECTOR_START, GATES, GUESSED_GAIN, SENSE, finish, offset_sweep, operating_point, search_frequency
from simulation import Corner
from tuning import search_band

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


# Lock point

def lock_point(corner):
    """Band that the search picks at vcal, the lock voltage in it, Kvco there and the control input's load."""
    found = {}

    def measured(code):
        found[code] = search_frequency(corner, code)
        return found[code][0]

    band, _ = search_band(measured, TARGET)
    if band not in found:
        measured(band)
    at_vcal, vcal = found[band]
    centre = vcal + (TARGET - at_vcal) / GUESSED_GAIN
    return {"band": band, "vcal": vcal, **operating_point(corner, band, centre)}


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
    point = lock_point(corner)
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
    figures["oscillator_cpu_s"] = oscillator_cpu
    figures["detector_cpu_s"] = detector_cpu
    figures["term_cpu_s"] = corner.cpu - oscillator_cpu - detector_cpu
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

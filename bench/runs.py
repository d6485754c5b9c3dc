"""ngspice runs that more than one bench makes: the oscillator at a control voltage, the lock point,
the detector's operating point and offset sweep, and the pump and filter at the lock voltage."""

import concurrent.futures
import math
import re

import numpy as np

from decks import (
    CHANGE_AT, CODE_EDGE, DYNAMICS_RUN, LAG_STEP, changed_oscillator_lines,
    CONTROL_CAPACITANCE, CONTROL_MARGIN, DRIFT_LIMIT, PERIOD, POINT_TAIL, PUMP_CODE, READ_CYCLES, READ_START, REFERENCE,
    PULSE_CODES, PULSE_WIDTHS, RESISTOR_CODE, TARGET, detector_lines, clock_source, oscillator_lines,
    pulse_charge_lines, stepped_oscillator_lines,
)
from measure import (
    MeasurementError, _mean_over, charge_from_voltage, charge_per_cycle, crossings, fourier_component, frequency,
    frequency_drift, phase_errors, pulse_charge_ratios, read_wrdata, relaxation, relaxation_at, sampled_charge,
    window_frequencies,
)
from simulation import bias_lines, code_bits
from tuning import crossing_voltage, local_gain, search_band

# Oscillator runs
SEARCH_RUN = 10.5e-9
# oscillator dynamics: 20-period windows, fitted from 10 ns after the start or the change
DYNAMICS_CYCLES = 20
DYNAMICS_SKIP = 10e-9
# a late share below this may take the start's time constant
SMALL_LAG = 0.02
# the longest start drift that a 200 ns record may fit, held to its known end
DYNAMICS_LONGEST = 10e-6
SEARCH_CYCLES = 6
CONTROL_SPACING = 0.15
GUESSED_GAIN = 125e6
# The tuning run drives vctrl through 200 Ohm, so that each step settles in about 0.6 ns
# and not in the 40 ns of the filter's own resistance.
CONTROL_DRIVE = 200.0
FIRST_HOLD = 9e-9
NEXT_HOLD = 6e-9
MEASURED_HOLD = 2.5e-9

# Detector runs, offsets are fb - ref at the detector's pins
# After a change of offset the pump's charge settles over about three cycles, in proportion to
# the change of net charge, because the replica follows vc1 and not vctrl. Each side therefore
# gets its own run, with the inner offset straight from the operating point, where that error
# only scales the charge and leaves its zero in place.
OFFSET_RUNS = ((-20e-12, -60e-12), (20e-12, 60e-12))
FAR_OFFSETS = (150e-12, 300e-12, 600e-12)
SETTLING_CYCLES = 2
MEASURED_CYCLES = 4
DETECTOR_START = 10e-9
# Nominal filter capacitance, C2 with the vctrl wire load. It scales the charge but not its zero.
C1 = 50e-12
C2 = 1.31e-12
# Steps of up to 1 ns gave the same zero crossing as steps of up to 0.4 ns within 0.01 ps.
DETECTOR_STEP = 1e-9
# the hold on vctrl and vc1 opens on the first step, as an .ic would leave them
HOLD_RELEASE = 10e-12

# Pump's switch gates, each pair on while the first is high and the second low
GATES = {"up": ("xpump.upg", "xpump.upgb"), "dn": ("xpump.dng", "xpump.dngb")}
SENSE = "i(vpump_sense)"
OTHER_RESISTOR_CODE = 8


def vector(name):
    """ngspice vector of a saved name: the supply's current for vdd, a vector given whole, else a node voltage."""
    if name == "vdd":
        return "i(vdd)"
    return name if "(" in name else f"v({name})"


def finish(corner, label, lines, save):
    data = corner.folder / f"{label}.txt"
    lines += [
        ".save " + " ".join(vector(name) for name in save),
        ".control", "set wr_singlescale", "set numdgt=12", "run",
        f"wrdata {data.name} " + " ".join(vector(name) for name in save), ".endc",
    ]
    seconds = corner.simulate(label, lines)
    t, wave = read_wrdata(data, list(save))
    return t, wave, seconds


def run_wrdata(corner, label, lines, vectors, analysis_vectors=None):
    """Run a deck and read the vectors that it writes with wrdata."""
    data = corner.folder / f"{label}.txt"
    written = analysis_vectors or vectors
    lines = lines + [
        ".control", "set wr_singlescale", "set numdgt=12", "run",
        f"wrdata {data.name} " + " ".join(written), ".endc",
    ]
    corner.simulate(label, lines)
    return read_wrdata(data, list(vectors))


# Oscillator

def settled_reading(corner, label, t, differential):
    """Frequency of a settled point over its read window and the drift over that window.

    A point that drifts by more than DRIFT_LIMIT is not settled, so it fails.
    """
    steady = t >= READ_START
    value = frequency(t[steady], differential[steady], 0.0, READ_CYCLES)
    return value, check_drift(corner, label, crossings(t[steady], differential[steady], 0.0, "rise"))


def run_oscillator(corner, band, control, tail=POINT_TAIL, name=None):
    """Frequency of one band at one control voltage (None: vctrl held at vcal), on the settled curve."""
    label = name or f"osc_b{band}_{'vcal' if control is None else f'{control:.3f}'}"
    data = corner.folder / f"{label}.txt"
    lines = oscillator_lines(corner, band, control, tail)
    lines += [
        ".control", "set wr_singlescale", "set numdgt=12", "run",
        f"wrdata {data.name} v(lp) v(ln) v(out) v(vcal) v(vctrl)",
        ".endc",
    ]
    corner.simulate(label, lines)
    t, wave = read_wrdata(data, ["lp", "ln", "out", "vcal", "vctrl"])
    value, drift = settled_reading(corner, label, t, wave["lp"] - wave["ln"])
    steady = t >= READ_START
    result = {
        "frequency": value,
        "drift": drift,
        "vcal": float(np.mean(wave["vcal"][steady])),
        "vctrl": float(np.mean(wave["vctrl"][steady])),
        "t": t[steady],
        "out": wave["out"][steady],
    }
    return result


DYNAMICS_PARAMETERS = ("start_drift_hz", "drift_tau_s", "band_drift_hz", "lag_share", "lag_tau_s")


def oscillator_dynamics(corner, band, voltage, workers=3, band_change=True):
    """The oscillator's drift after a start and after a band change, and its lag behind a vctrl step.

    Every run holds vctrl at `voltage` through 100 ohm, and each is read against a settled
    oscillator left alone for as long, which takes out what the settled start still drifts.
    The start is the transistor loop's own (lp at 0.9 V, ln at 0.3 V), and its difference from
    the settled run, fitted as amplitude * exp(-t / tau) from 10 ns, gives start_drift_hz and
    drift_tau_s. The band change flips the lowest band bit of a settled oscillator, and
    band_drift_hz is the amplitude per code of a relaxation with the start's time constant,
    fitted from 10 ns after the change. The control step moves vctrl by 20 mV. A share of the
    frequency step comes late, as the varactor gates follow vctrl through their coupling, and
    the fit gives lag_share and lag_tau_s. A share under SMALL_LAG may not fix its own time
    constant, and then takes the start's (lag_tau_fixed), with a small negative share read as
    none. A bench that never changes the band leaves that run out (band_change False).
    """
    def edges(label, change, stop):
        lines = changed_oscillator_lines(corner, band, voltage, stop, change)
        t, wave, _ = finish(corner, label, lines, ["lp", "ln"])
        return crossings(t, wave["lp"] - wave["ln"], 0.0, "rise")

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        settled = pool.submit(edges, f"settled_b{band}", None, DYNAMICS_RUN)
        started = pool.submit(edges, f"start_b{band}", "start", DYNAMICS_RUN)
        stepped = pool.submit(edges, f"control_step_b{band}", "control", DYNAMICS_RUN)
        changed = pool.submit(edges, f"band_change_b{band}", "band", DYNAMICS_RUN * 3 / 4) if band_change else None
        return dynamics_figures(settled.result(), started.result(), changed.result() if changed else None,
                                stepped.result(), band)


def held_frequency(edges):
    """Mean frequency from the end of the servos to the change."""
    edges = np.asarray(edges, dtype=float)
    held = edges[(edges >= READ_START) & (edges <= CHANGE_AT)]
    if held.size < 6:
        raise MeasurementError(f"{held.size} edges before the change, need 6")
    return (held.size - 1) / (held[-1] - held[0])


def against(reference, edges):
    """Window frequencies of `edges` less the reference run's at the same times."""
    times, values = window_frequencies(edges, DYNAMICS_CYCLES)
    reference_times, reference_values = window_frequencies(reference, DYNAMICS_CYCLES)
    inside = (times >= reference_times[0]) & (times <= reference_times[-1])
    return times[inside], values[inside] - np.interp(times[inside], reference_times, reference_values)


def dynamics_figures(reference, start, change, step, band):
    """Drift and lag parameters from the rising edges of the settled, start, band-change (or None)
    and control-step runs."""
    start_t, start_f = against(reference, start)
    late = start_t > DYNAMICS_SKIP
    _, amplitude, tau = relaxation(start_t[late], start_f[late], 0.0, longest=DYNAMICS_LONGEST, final=0.0)
    figures = {"start_drift_hz": amplitude, "drift_tau_s": tau}
    if change is not None:
        codes = 1 if band % 2 == 0 else -1
        band_t, band_f = against(reference, change)
        after = band_t > CHANGE_AT + DYNAMICS_SKIP
        if np.count_nonzero(after) < 3:
            raise MeasurementError("too few windows after the band change")
        figures["band_drift_hz"] = relaxation_at(band_t[after], band_f[after], CHANGE_AT, tau)[1] / codes

    step_t, step_f = against(reference, step)
    before = held_frequency(step) - held_frequency(reference)
    after = step_t - DYNAMICS_CYCLES / TARGET / 2 > CHANGE_AT + CODE_EDGE
    try:
        final, lagging, lag_tau = relaxation(step_t[after], step_f[after], CHANGE_AT)
        fixed = False
    except MeasurementError:
        # a lag too small to fix its own time constant is fitted with the start's
        (final, lagging), lag_tau, fixed = relaxation_at(step_t[after], step_f[after], CHANGE_AT, tau), tau, True
    full = final - before
    if not full > 0:
        raise MeasurementError(f"the control step moved the frequency by {full / 1e6:.3f} MHz, not up")
    share = -lagging / full
    if fixed and abs(share) > SMALL_LAG:
        raise MeasurementError(f"the control step's late share, {share:.3f}, does not fix its own time constant")
    return {**figures, "lag_share": max(share, 0.0) if fixed else share, "lag_tau_s": lag_tau,
            "lag_tau_fixed": fixed, "step_gain_hz_per_v": full / LAG_STEP}


def find_band(corner):
    """The band that the binary search picks, with vctrl preset to vcal."""
    found = {}

    def measured(code):
        found[code] = run_oscillator(corner, code, None)
        return found[code]["frequency"]

    band, trials = search_band(measured, TARGET)
    if band not in found:
        measured(band)
    return band, found


def lock_point(corner, on_preset=None, held=None):
    """Band that the search picks, vcal, and the band's tuning curve around its lock voltage.
    `on_preset(band, preset)` is called as soon as the preset is known, before the curve's runs.
    `held` = (band, preset) skips the search and takes that band and preset instead."""
    if held is not None:
        band, preset = held
        vcal = run_oscillator(corner, band, None)["vcal"]
        points = {}
    else:
        band, found = find_band(corner)
        vcal = found[band]["vcal"]
        points = {round(vcal, 4): found[band]["frequency"]}
        voltage = round(vcal, 4)
        while min(points.values()) >= TARGET:
            voltage = round(voltage - 0.05, 4)
            if voltage < CONTROL_MARGIN - 0.05:
                raise MeasurementError(f"band {band} does not come down to {TARGET / 1e9} GHz")
            points[voltage] = run_oscillator(corner, band, voltage)["frequency"]
        preset = crossing_voltage(sorted(points), [points[v] for v in sorted(points)], TARGET)
    if on_preset is not None:
        on_preset(band, preset)

    # curve for the fitted oscillator, 0.25 V either side of the lock voltage, three runs at a
    # time because the settling run waits for it
    wanted = [round(preset + 0.05 * step, 4) for step in range(-5, 6)]
    wanted = [voltage for voltage in wanted if not any(abs(voltage - known) < 0.02 for known in points)]
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        for voltage, point in zip(wanted, pool.map(lambda voltage: run_oscillator(corner, band, voltage), wanted)):
            points[voltage] = point["frequency"]
    voltages = sorted(points)
    return band, vcal, preset, voltages, [points[v] for v in voltages]


def search_frequency(corner, band):
    """Frequency of a band with vctrl held at vcal through the filter's resistance, and vcal."""
    label = f"search_b{band}"
    lines = stepped_oscillator_lines(corner, band, "Vcontrol control vcal 0", "14.4k", SEARCH_RUN, held="vcal")
    t, wave, _ = finish(corner, label, lines, ["lp", "ln", "vcal"])
    differential = wave["lp"] - wave["ln"]
    rises = crossings(t, differential, 0.0, "rise")
    check_drift(corner, label, rises[-1 - SEARCH_CYCLES:])
    return frequency(t, differential, 0.0, SEARCH_CYCLES), float(wave["vcal"][-1])


def check_drift(corner, label, rises):
    """Drift over the rising edges of one read window, recorded, and an error past DRIFT_LIMIT."""
    drift = frequency_drift(rises, rises[0], rises[-1])
    corner.note_drift(label, drift)
    if abs(drift) > DRIFT_LIMIT:
        raise MeasurementError(f"{label}: the frequency drifts {drift / 1e6:+.3f} MHz over its read window, "
                               f"more than {DRIFT_LIMIT / 1e6:g} MHz, so the point has not settled")
    return drift


def tuning_run(corner, band, voltages):
    """Frequency and mean vctrl at a few control voltages stepped in one run, and the control input's
    capacitance from the charge that each step draws."""
    times, levels = [0.0], [voltages[0]]
    windows = []
    now = FIRST_HOLD
    for index, voltage in enumerate(voltages):
        windows.append((now - MEASURED_HOLD, now))
        if index + 1 < len(voltages):
            times += [now, now + 20e-12]
            levels += [voltage, voltages[index + 1]]
            now += NEXT_HOLD
    source = "Vcontrol control 0 PWL(" + " ".join(f"{time:.6e} {level:.4f}" for time, level in zip(times, levels)) + ")"
    lines = stepped_oscillator_lines(corner, band, source, f"{CONTROL_DRIVE:g}", now + 50e-12)
    t, wave, _ = finish(corner, f"tuning_b{band}", lines, ["lp", "ln", "control", "vctrl"])

    differential = wave["lp"] - wave["ln"]
    rises = crossings(t, differential, 0.0, "rise")
    current = (wave["control"] - wave["vctrl"]) / CONTROL_DRIVE
    frequencies, means, capacitances = [], [], []
    for begin, end in windows:
        inside = rises[(rises >= begin) & (rises <= end)]
        if inside.size < 3:
            raise MeasurementError(f"oscillator: {inside.size} rising crossings "
                                   f"from {begin * 1e9:.1f} to {end * 1e9:.1f} ns")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
        check_drift(corner, f"tuning_b{band}_{len(frequencies)}", inside)
        means.append(_mean_over(t, wave["vctrl"], inside[0], inside[-1]))
    for index in range(1, len(windows)):
        step, end = windows[index - 1][1], windows[index][1]
        charge = charge_per_cycle(t, current, step, end - step, 1)
        capacitances.append(charge / (means[index] - means[index - 1]))
    return np.array(means), np.array(frequencies), np.array(capacitances)


def operating_point(corner, band, centre, target=TARGET):
    """Voltage at which a band runs at `target` (the lock voltage at 2.56 GHz), Kvco there and the
    control input's load, from tuning runs around a first guess."""
    centre = float(np.clip(centre, CONTROL_MARGIN + CONTROL_SPACING, corner.vdd - CONTROL_MARGIN - CONTROL_SPACING))
    voltages = [round(centre + CONTROL_SPACING * step, 4) for step in (-1, 0, 1)]
    means, frequencies, capacitances = tuning_run(corner, band, voltages)
    if not frequencies[0] < target <= frequencies[-1]:
        shift = CONTROL_SPACING * (1 if frequencies[-1] < target else -1) * 2
        voltages = [round(voltage + shift, 4) for voltage in voltages]
        means, frequencies, capacitances = tuning_run(corner, band, voltages)
    lock = crossing_voltage(means, frequencies, target)
    gain = local_gain(means, frequencies, lock)
    load = float(np.mean(capacitances)) - CONTROL_CAPACITANCE
    return {"lock": lock, "gain": gain, "load": load}


def band_lock_point(corner):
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


# Detector, pump and filter

def detector_run(corner, label, offsets, lock, load, ports, per_offset=SETTLING_CYCLES + MEASURED_CYCLES,
                 top=False, options=()):
    """Detector, pump and filter from the lock voltage, fb shifted by each offset in turn for
    `per_offset` cycles. `top` drives the detector as in the top level (detector_lines), and
    `options` are more .option settings."""
    cycles = per_offset * len(offsets)
    ref_edges = DETECTOR_START + PERIOD * np.arange(cycles + 1)
    fb_edges = ref_edges + np.repeat(list(offsets) + [offsets[-1]], [per_offset] * len(offsets) + [1])
    stop = ref_edges[-1] + PERIOD / 4
    release = DETECTOR_START - PERIOD / 2

    clocks = [
        clock_source("ref", ref_edges, corner.vdd),
        clock_source("fb", fb_edges, corner.vdd),
        f"Vpfd_release pfd_source 0 PWL(0 {corner.vdd} {release - 50e-12:.6e} {corner.vdd} {release + 50e-12:.6e} 0)",
    ]
    lines = detector_lines(corner, f"detector bench, {label}", clocks, ports, load,
                           "up upb dn dnb hold", "up upb dn dnb hi hold", "vc1", top=top)
    lines += [
        *hold_lines(("vctrl", "vc1"), lock),
        "* At the default trtol the trapezoid rule adds about 3 fC to every pump pulse at this step",
        ".option trtol=1",
        *(f".option {option}" for option in options),
        f".tran 10p {stop:.6e} 0 {DETECTOR_STEP}",
    ]
    gates = [gate for pair in GATES.values() for gate in pair]
    return finish(corner, label, lines, ["ref", "fb", "vctrl", "vc1", *gates, SENSE])


def hold_lines(nodes, voltage, release=HOLD_RELEASE):
    """Switches that hold `nodes` at `voltage` through the operating point and open at `release`.

    An .ic does the same only while the operating point converges. Some mismatch samples fail
    every stepping, and ngspice's transient fallback then drops the .ic, while a switch holds
    through it. Open, a switch leaks under 0.1 pA.
    """
    lines = [f"Vstart_hold start_hold 0 {voltage:.4f}", f"Vstart_gate start_gate 0 PWL(0 1 {release:.4e} 0)",
             ".model start_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13"]
    lines += [f"Sstart_{node} {node} start_hold start_gate 0 start_switch" for node in nodes]
    return lines


def held_start(wave, voltage, label, tolerance=5e-3):
    """Fails when a run's vctrl did not start at the voltage that it was held at."""
    start = np.asarray(wave["vctrl"], dtype=float)[:1]
    if start.size == 0 or not np.isfinite(start[0]) or abs(start[0] - voltage) > tolerance:
        found = f"{start[0]:.4f} V" if start.size else "nothing"
        raise MeasurementError(f"{label}: vctrl starts at {found}, not at the {voltage:.4f} V that it was held at")


def offset_run(corner, label, offsets, point, ports, pump=False):
    """One detector run from the operating point, and its figures for each offset."""
    t, wave, _ = detector_run(corner, label, offsets, point["lock"], point["load"], ports)
    held_start(wave, point["lock"], label)
    figures = offset_figures(t, wave, offsets, corner.vdd, point["load"])
    if pump:
        figures += (pump_charges(t, wave, len(offsets), corner.vdd),)
    return figures


def _windows(t, wave, count, vdd):
    per_offset = SETTLING_CYCLES + MEASURED_CYCLES
    ref_edges = crossings(t, wave["ref"], vdd / 2, "rise")
    if ref_edges.size != per_offset * count + 1:
        raise MeasurementError(f"{ref_edges.size} reference edges, expected {per_offset * count + 1}")
    return ref_edges, [index * per_offset + SETTLING_CYCLES for index in range(count)]


def offset_figures(t, wave, offsets, vdd, load):
    """Measured offset, charge per cycle and vctrl phasor at the reference frequency, for each offset.

    The charge is taken from both filter nodes, because vc1 alone follows the pump through R and C2
    with a lag of about three reference cycles.
    """
    ref_edges, firsts = _windows(t, wave, len(offsets), vdd)
    errors = phase_errors(ref_edges, crossings(t, wave["fb"], vdd / 2, "rise"))
    if errors.size != ref_edges.size:
        raise MeasurementError("a reference edge has no fb edge")
    measured, charges, phasors = [], [], []
    for first in firsts:
        start = ref_edges[first] - PERIOD / 2
        measured.append(float(np.mean(errors[first:first + MEASURED_CYCLES])))
        charges.append(charge_from_voltage(t, wave["vc1"], start, PERIOD, MEASURED_CYCLES, C1)
                       + charge_from_voltage(t, wave["vctrl"], start, PERIOD, MEASURED_CYCLES, C2 + load))
        phasors.append(fourier_component(t, wave["vctrl"], REFERENCE, start, MEASURED_CYCLES))
    return np.array(measured), np.array(charges), np.array(phasors)


def pump_charges(t, wave, count, vdd):
    """The pump's own charge per cycle, from its output current, for each offset."""
    ref_edges, firsts = _windows(t, wave, count, vdd)
    return np.array([sampled_charge(t, wave[SENSE], ref_edges[first] - PERIOD / 2, PERIOD, MEASURED_CYCLES)
                     for first in firsts])


def offset_sweep(corner, point, ports, pump=False):
    """Nominal and measured offsets, charges and phasors of every detector run at the operating point.

    With pump, the pump's own charge per cycle at every offset follows as a fifth item.
    """

    # offsets around zero, and further out only when the charge keeps one sign
    runs = list(OFFSET_RUNS)
    results = [offset_run(corner, f"offsets_{index}", group, point, ports, pump)
               for index, group in enumerate(runs)]
    for far in FAR_OFFSETS:
        charges = np.concatenate([result[1] for result in results])
        if not (np.all(charges > 0) or np.all(charges < 0)):
            break
        runs.append((-far if charges[0] > 0 else far,))
        results.append(offset_run(corner, f"offsets_far_{far * 1e12:.0f}ps", runs[-1], point, ports, pump))
    nominal = np.concatenate(runs)
    offsets, charges, phasors = (np.concatenate([result[column] for result in results]) for column in range(3))
    if not pump:
        return nominal, offsets, charges, phasors
    return nominal, offsets, charges, phasors, np.concatenate([result[3] for result in results])


# Pump and filter at the lock voltage

def pulse_charges(corner, lock_voltage):
    """{(direction, code): [(width, ratio), ...]} and {(direction, code): Icp} of single pulses into the
    held lock voltage, the ratio being the pulse's charge over Icp times its width at the pump's pins."""
    lines, meters = pulse_charge_lines(corner, lock_voltage)
    names = [f"{direction}{code}" for code in PULSE_CODES for direction in ("up", "dn")]
    drives = [f"pulse_{name}" for name in names]
    t, wave = run_wrdata(corner, "pulse_charge", lines, drives + meters, [f"v({drive})" for drive in drives] + meters)
    ratios, currents = {}, {}
    for code in PULSE_CODES:
        for direction in ("up", "dn"):
            key, name = (direction, code), f"{direction}{code}"
            ratios[key], currents[key] = pulse_charge_ratios(t, wave[f"pulse_{name}"], wave[f"i(Vmeter_{name})"],
                                                             corner.vdd / 2, len(PULSE_WIDTHS))
    return ratios, currents


def pump_run(corner, lock_voltage):
    """Pump with UP on, with DN on, and held with the filter: currents and compliance."""
    lines = corner.prelude("pump currents and compliance")
    for name, (up, dn, enable, hold) in {"up": ("hi", "lo", "hi", "lo"), "dn": ("lo", "hi", "hi", "lo"),
                                         "held": ("lo", "hi", "lo", "hi")}.items():
        bias, outputs, vcal = bias_lines(name)
        lines += bias
        upb = "lo" if up == "hi" else "hi"
        dnb = "lo" if dn == "hi" else "hi"
        lines += [
            f"Vmeasure_{name} sweep vctrl_{name} 0",
            f"Xpump_{name} vdd 0 {up} {upb} {dn} {dnb} {enable} {hold} {code_bits(PUMP_CODE, 6)} "
            f"{outputs['ib_cp']} vctrl_{name} vc1_{name} chargepump",
        ]
        if name == "held":
            lines.append(f"Xfilter_{name} vdd 0 vctrl_{name} vc1_{name} {vcal} {code_bits(RESISTOR_CODE, 5)} lo loopfilter")
        else:
            lines.append(f"Rtie_{name} vc1_{name} vctrl_{name} 1")
    # A slow ramp in place of a DC sweep, which needs gmin stepping at every point. The
    # capacitance at an open pump output draws well under 0.1 % of its current at this rate.
    top = corner.vdd - 0.05
    leak_file = corner.folder / "pump_leak.txt"
    data = corner.folder / "pump.txt"
    names = ["up", "dn"]
    lines += [
        f"Vsweep sweep 0 PWL(0 {lock_voltage:.4f} 1u 0.05 3u {top:.4f})",
        ".control", "set wr_singlescale", "set numdgt=12", "op",
        f"echo $&i(Vmeasure_held) > {leak_file.name}",
        "tran 2n 3u 1u 4n",
        f"wrdata {data.name} v(sweep) " + " ".join(f"i(Vmeasure_{name})" for name in names),
        ".endc",
    ]
    corner.simulate("pump", lines)
    _, wave = read_wrdata(data, ["sweep"] + names)
    v = wave["sweep"]
    leak = leak_file.read_text().split()
    if len(leak) != 1:
        raise MeasurementError(f"{leak_file}: expected one current, read {leak!r}")

    # current into vctrl from the circuit, positive when it raises vctrl
    into = {name: -wave[name] for name in names}
    at = {name: float(np.interp(lock_voltage, v, into[name])) for name in names}
    at["held"] = -float(leak[0])
    if at["up"] <= 0 or at["dn"] >= 0:
        raise MeasurementError(f"pump at {lock_voltage:.3f} V: UP gives {at['up']:.3e} A, DN {at['dn']:.3e} A")
    low, high = compliance(v, into["up"], -into["dn"], lock_voltage)
    return {"pump_up_a": at["up"], "pump_dn_a": -at["dn"], "pump_low_v": low, "pump_high_v": high,
            "pump_leak_a": at["held"]}


def compliance(v, up, dn, lock_voltage, share=0.9):
    """Lowest and highest vctrl around the lock voltage where both currents keep `share` of their value there."""
    v = np.asarray(v, dtype=float)
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if v.size < 2 or up.shape != v.shape or dn.shape != v.shape or np.any(np.diff(v) <= 0):
        raise MeasurementError("the pump sweep must rise in vctrl, with both currents at every point")
    if not v[0] <= lock_voltage <= v[-1]:
        raise MeasurementError(f"the lock voltage {lock_voltage:.3f} V is outside the sweep")
    references = [float(np.interp(lock_voltage, v, current)) for current in (up, dn)]
    if min(references) <= 0:
        raise MeasurementError(f"the pump gives {references[0]:.3e} A up and {references[1]:.3e} A down")
    good = (up >= share * references[0]) & (dn >= share * references[1])
    start = int(np.argmin(np.abs(v - lock_voltage)))
    if not good[start]:
        raise MeasurementError(f"the pump is below {share:.0%} of its current at the lock voltage {lock_voltage:.3f} V")
    low, high = start, start
    while low > 0 and good[low - 1]:
        low -= 1
    while high < v.size - 1 and good[high + 1]:
        high += 1
    return float(v[low]), float(v[high])


def filter_run(corner, lock_voltage):
    """Small-signal admittances of the filter at 1 MHz around the lock voltage: R, C1 and C2."""
    bias, outputs, vcal = bias_lines("filter", used=())
    lines = corner.prelude("loop filter R, C1 and C2")
    lines += bias
    cases = {"c2": (RESISTOR_CODE, "vctrl"), "c1": (RESISTOR_CODE, "vc1"), "other": (OTHER_RESISTOR_CODE, "vctrl")}
    for name, (code, driven) in cases.items():
        held = "vc1" if driven == "vctrl" else "vctrl"
        lines += [
            f"Vdrive_{name} {driven}_{name} 0 DC {lock_voltage:.4f} AC 1",
            f"Vhold_{name} {held}_{name} 0 DC {lock_voltage:.4f}",
            f"Xfilter_{name} vdd 0 vctrl_{name} vc1_{name} {vcal} {code_bits(code, 5)} lo loopfilter",
        ]
    data = corner.folder / "filter.txt"
    lines += [
        ".ac lin 1 1meg 1meg",
        ".control", "run",
        *[f"let y_{name} = -i(Vdrive_{name})" for name in cases],
        *[f"let {part}_{name} = {part}(y_{name})" for name in cases for part in ("real", "imag")],
        f"echo {' '.join(f'$&real_{name} $&imag_{name}' for name in cases)} > {data.name}",
        ".endc",
    ]
    corner.simulate("filter", lines)
    text = data.read_text()
    numbers = [float(value) for value in re.findall(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", text)]
    if len(numbers) != 6:
        raise MeasurementError(f"{data}: expected three complex admittances, read {text.strip()!r}")
    omega = 2 * math.pi * 1e6
    admittance = {name: complex(numbers[2 * i], numbers[2 * i + 1]) for i, name in enumerate(cases)}
    resistance = 1 / admittance["c2"].real
    other = 1 / admittance["other"].real
    unit = (resistance - other) / (RESISTOR_CODE - OTHER_RESISTOR_CODE)
    return {
        "r_unit_ohm": unit,
        "r_switch_ohm": resistance - RESISTOR_CODE * unit,
        "c1_f": admittance["c1"].imag / omega,
        "c2_f": admittance["c2"].imag / omega,
        "resistance": resistance,
    }

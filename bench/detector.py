"""Detector bench: static phase error and reference spur from open-loop runs at fixed phase offsets."""

import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import (  # noqa: E402
    MeasurementError, _increasing, _series, crossings, frequency, phase_errors, read_wrdata,
)
import characterise  # noqa: E402
from simulation import STANDARD_CELLS, Corner, code_bits  # noqa: E402
from tuning import crossing_voltage, search_band  # noqa: E402

TARGET = 2.56e9
REFERENCE = 80e6
PERIOD = 1 / REFERENCE
PUMP_CODE = 38
RESISTOR_CODE = 16
CONTROL_MARGIN = 0.4

# Oscillator runs
STEP = 7.8e-12
SEARCH_RUN = 6.5e-9
SEARCH_CYCLES = 6
CONTROL_SPACING = 0.15
GUESSED_GAIN = 125e6
# The tuning run drives vctrl through 200 Ohm, so that each step settles in about 0.6 ns
# and not in the 40 ns of the filter's own resistance.
CONTROL_DRIVE = 200.0
CONTROL_CAPACITANCE = 1.3e-12
FIRST_HOLD = 7e-9
NEXT_HOLD = 4.5e-9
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
GRID_START = 10e-9

# Nominal filter capacitance, C2 with the vctrl wire load. It scales the charge but not its zero.
C1 = 50e-12
C2 = 1.31e-12
CLOCK_EDGE = 100e-12
# Steps of up to 1 ns gave the same zero crossing as steps of up to 0.4 ns within 0.01 ps.
DETECTOR_STEP = 1e-9

# Pump's switch gates, each pair on while the first is high and the second low
GATES = {"up": ("xpump.upg", "xpump.upgb"), "dn": ("xpump.dng", "xpump.dngb")}
SENSE = "i(vpump_sense)"
INNER_OFFSET = 20e-12

# Term runs: vctrl and the replica's input held by sources
TERM_SWING = 0.05
TERM_STEP = 0.25e-9
# A pulse's charge moved by 0.35 fC from reltol 1e-3 to 1e-4, and by 0.04 fC more from the
# trapezoid rule to Gear.
TERM_RELTOL = 1e-4


# Measurements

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


def spur_dbc(gain, amplitude, reference):
    """Sideband of narrowband FM by a control ripple of peak amplitude at the reference frequency.

    beta = gain * amplitude / reference, and each sideband is beta / 2 of the carrier.
    """
    gain, amplitude, reference = (float(value) for value in (gain, amplitude, reference))
    if not all(np.isfinite(value) and value > 0 for value in (gain, amplitude, reference)):
        raise MeasurementError(f"gain, amplitude and reference must be positive, got {gain}, {amplitude}, {reference}")
    return float(20 * np.log10(gain * amplitude / reference / 2))


def local_gain(voltages, frequencies, voltage):
    """Slope of the parabola through three tuning points, at a voltage between the outer two."""
    voltages = _series("control voltages", voltages, 3)
    frequencies = _series("frequencies", frequencies, 3)
    if voltages.size != 3 or frequencies.size != 3:
        raise MeasurementError(f"need exactly three tuning points, got {voltages.size} and {frequencies.size}")
    if np.any(np.diff(voltages) <= 0):
        raise MeasurementError("control voltages must rise")
    voltage = float(voltage)
    if not voltages[0] <= voltage <= voltages[-1]:
        raise MeasurementError(f"{voltage:.3f} V is outside the tuning points")
    curve = np.polyfit(voltages, frequencies, 2)
    return float(2 * curve[0] * voltage + curve[1])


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


def window_mean(t, value, start, stop):
    """Mean of a record over a window, by the trapezoid rule."""
    t, value = _record(t, value)
    start, stop = float(start), float(stop)
    if not (np.isfinite(start) and np.isfinite(stop) and t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    return _mean_over(t, value, start, stop)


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


# Decks

def prelude(corner, title):
    """The shared prelude with only the kit's buffer in place of its whole standard-cell library.

    Parsing that library costs about 2.7 s of CPU in each of the bench's seven ngspice runs.
    """
    cells = corner.folder / "kit_buffer.spice"
    if not cells.exists():
        match = re.search(r"^\.subckt sky130_fd_sc_hd__buf_2 .*?^\.ends", STANDARD_CELLS.read_text(),
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise MeasurementError(f"{STANDARD_CELLS} has no sky130_fd_sc_hd__buf_2")
        cells.write_text(match.group(0) + "\n")
    lines = corner.prelude(title)
    library = f".include {STANDARD_CELLS}"
    if lines.count(library) != 1:
        raise MeasurementError("the shared prelude no longer includes the standard-cell library once")
    lines[lines.index(library)] = f".include {cells}"
    return lines


# Oscillator

def oscillator_lines(corner, band, source, series, stop):
    """Oscillator with its coil, bias and next stages, vctrl driven from the source element named Vcontrol."""
    lines = prelude(corner, f"detector bench oscillator, band {band}")
    lines += characterise.oscillator_stages(band)
    lines += [
        "* control node: the filter's C2 behind a source resistance",
        source,
        f"Rcontrol control vctrl {series}",
        f"Ccontrol vctrl 0 {CONTROL_CAPACITANCE}",
        ".ic v(lp)=0.9 v(ln)=0.3",
        f".tran {STEP} {stop:.6e} 0 {STEP}",
    ]
    return lines


def search_frequency(corner, band):
    """Frequency of a band with vctrl held at vcal through the filter's resistance, and vcal."""
    label = f"search_b{band}"
    lines = oscillator_lines(corner, band, "Vcontrol control vcal 0", "14.4k", SEARCH_RUN)
    t, wave, _ = finish(corner, label, lines, ["lp", "ln", "vcal"])
    return frequency(t, wave["lp"] - wave["ln"], 0.0, SEARCH_CYCLES), float(wave["vcal"][-1])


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
    lines = oscillator_lines(corner, band, source, f"{CONTROL_DRIVE:g}", now + 50e-12)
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
        means.append(_mean_over(t, wave["vctrl"], inside[0], inside[-1]))
    for index in range(1, len(windows)):
        step, end = windows[index - 1][1], windows[index][1]
        charge = charge_per_cycle(t, current, step, end - step, 1)
        capacitances.append(charge / (means[index] - means[index - 1]))
    return np.array(means), np.array(frequencies), np.array(capacitances)


def _mean_over(t, value, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, value)
    return float(np.trapezoid(values, times) / (stop - start))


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


def operating_point(corner, band, centre):
    """Lock voltage, Kvco and the control input's load in a band, from tuning runs around a first guess."""
    centre = float(np.clip(centre, CONTROL_MARGIN + CONTROL_SPACING, corner.vdd - CONTROL_MARGIN - CONTROL_SPACING))
    voltages = [round(centre + CONTROL_SPACING * step, 4) for step in (-1, 0, 1)]
    means, frequencies, capacitances = tuning_run(corner, band, voltages)
    if not frequencies[0] < TARGET <= frequencies[-1]:
        shift = CONTROL_SPACING * (1 if frequencies[-1] < TARGET else -1) * 2
        voltages = [round(voltage + shift, 4) for voltage in voltages]
        means, frequencies, capacitances = tuning_run(corner, band, voltages)
    lock = crossing_voltage(means, frequencies, TARGET)
    gain = local_gain(means, frequencies, lock)
    load = float(np.mean(capacitances)) - CONTROL_CAPACITANCE
    return {"lock": lock, "gain": gain, "load": load}


# Detector, pump and filter

def pfd_ports(netlist):
    """Port list of the pfd in the simulated netlist, which may or may not have the wide output."""
    match = re.search(r"^\.subckt\s+pfd\s+(.*)$", pathlib.Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE)
    if not match:
        raise MeasurementError(f"{netlist} has no pfd subcircuit")
    ports = match.group(1).split()
    ports = [port for port in ports if "=" not in port]
    known = ["vdd", "vss", "ref", "fb", "rst", "up", "upb", "dn", "dnb", "hold"]
    if ports not in (known, known + ["wide"]):
        raise MeasurementError(f"pfd ports {' '.join(ports)} are not the expected ones")
    return ports


def clock_source(name, edges, vdd):
    """Clock with its 50 % points at the given rising edges and half a reference period high."""
    points = ["0 0"]
    for edge in edges:
        for time, level in ((edge - CLOCK_EDGE / 2, 0), (edge + CLOCK_EDGE / 2, vdd),
                            (edge + PERIOD / 2 - CLOCK_EDGE / 2, vdd), (edge + PERIOD / 2 + CLOCK_EDGE / 2, 0)):
            points.append(f"{time:.6e} {level:g}")
    return f"V{name} {name}_source 0 PWL(" + " ".join(points) + ")"


def detector_lines(corner, title, clocks, ports, load, pfd_outputs, pump_inputs, pump_control):
    """Detector, pump and filter with the pump's output through a sense source into vctrl.

    Every deck of the bench that measures the pump must list the same instances in the same
    order, because the kit draws each device's mismatch in the order of the netlist. Only
    sources, passive loads and node names may differ.
    """
    lines = prelude(corner, title)
    lines += [
        "* clocks through kit buffers",
        clocks[0],
        "Xref_buffer ref_source 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2",
        clocks[1],
        "Xfb_buffer fb_source 0 0 vbench vbench fb sky130_fd_sc_hd__buf_2",
        clocks[2],
        "Xpfd_buffer pfd_source 0 0 vbench vbench pfd_rst sky130_fd_sc_hd__buf_2",
        "Xbias vdd 0 hi ib_cp ib_vco ib_div ib_buf vcal bias",
        f"Xpfd vdd 0 ref fb pfd_rst {pfd_outputs}{' wide' if 'wide' in ports else ''} pfd",
        f"Xpump vdd 0 {pump_inputs} {code_bits(PUMP_CODE, 6)} ib_cp pump_out {pump_control} chargepump",
        f"Xfilter vdd 0 vctrl vc1 vcal {code_bits(RESISTOR_CODE, 5)} lo loopfilter",
    ]
    if "wide" in ports:
        lines.append("Xwide_load wide 0 0 vbench vbench wide_next sky130_fd_sc_hd__buf_2")
    lines += ["* mirror inputs of the blocks that are not simulated here"]
    for pin in ("ib_vco", "ib_div", "ib_buf"):
        lines.append(f"X{pin}_load {pin} {pin} vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 "
                     "ad=2.32 as=2.32 pd=16.58 ps=16.58")
    lines += [
        "Vpump_sense pump_out vctrl 0",
        "* oscillator control input, its capacitance measured in the tuning run",
        f"Cvco_input vctrl 0 {load:.4e}",
        "* wire loads between blocks, as in the top level",
        "Cw_up up 0 3f", "Cw_upb upb 0 3f", "Cw_dn dn 0 3f", "Cw_dnb dnb 0 3f",
        "Cw_vctrl vctrl 0 10f", "Cw_vcal vcal 0 10f",
    ]
    return lines


def detector_run(corner, label, offsets, lock, load, ports):
    """Detector, pump and filter at the lock voltage, fb shifted by each offset in turn."""
    per_offset = SETTLING_CYCLES + MEASURED_CYCLES
    cycles = per_offset * len(offsets)
    ref_edges = GRID_START + PERIOD * np.arange(cycles + 1)
    fb_edges = ref_edges + np.repeat(list(offsets) + [offsets[-1]], [per_offset] * len(offsets) + [1])
    stop = ref_edges[-1] + PERIOD / 4
    release = GRID_START - PERIOD / 2

    clocks = [
        clock_source("ref", ref_edges, corner.vdd),
        clock_source("fb", fb_edges, corner.vdd),
        f"Vpfd_release pfd_source 0 PWL(0 {corner.vdd} {release - 50e-12:.6e} {corner.vdd} {release + 50e-12:.6e} 0)",
    ]
    lines = detector_lines(corner, f"detector bench, {label}", clocks, ports, load,
                           "up upb dn dnb hold", "up upb dn dnb hi hold", "vc1")
    lines += [
        f".ic v(vctrl)={lock:.4f} v(vc1)={lock:.4f}",
        "* At the default trtol the trapezoid rule adds about 3 fC to every pump pulse at this step",
        ".option trtol=1",
        f".tran 10p {stop:.6e} 0 {DETECTOR_STEP}",
    ]
    gates = [gate for pair in GATES.values() for gate in pair]
    return finish(corner, label, lines, ["ref", "fb", "vctrl", "vc1", *gates, SENSE])


def offset_run(corner, label, offsets, point, ports, pump=False):
    """One detector run from the operating point, and its figures for each offset."""
    t, wave, _ = detector_run(corner, label, offsets, point["lock"], point["load"], ports)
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
    edges = GRID_START + PERIOD * np.arange(4)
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
    release = GRID_START - PERIOD / 2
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


def finish(corner, label, lines, save):
    data = corner.folder / f"{label}.txt"
    lines += [
        ".save " + " ".join(_vector(name) for name in save),
        ".control", "set wr_singlescale", "set numdgt=12", "run",
        f"wrdata {data.name} " + " ".join(_vector(name) for name in save), ".endc",
    ]
    seconds = corner.simulate(label, lines)
    t, wave = read_wrdata(data, list(save))
    return t, wave, seconds


def _vector(name):
    return name if "(" in name else f"v({name})"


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

"""Model bench: block simulations at the corner, the real-number model with the logic, and the linear loop."""

import concurrent.futures
import importlib.util
import math
import pathlib
import re
import resource
import sys

import numpy as np

import loop_noise
from detector import sampler_flip, sampler_offset
from decks import (
    DIVIDE, PERIOD, bias_cycles, phase_length, POINT_TAIL, PUMP_CODE, READ_START, RESISTOR_CODE, RESOLUTION, STEP, TARGET, buffer_prelude,
    buffered_clock, control_points, detector_instance, pfd_ports, retime_lines, stiff_oscillator_lines,
)
from measure import MeasurementError, crossings, frequency, window_mean, zero_crossing
from realnumber import compile_top, kept_run, last_printed, printed, single_printed, write_parameters
from runs import (
    DYNAMICS_PARAMETERS, filter_run, offset_sweep, operating_point, oscillator_dynamics, pump_run, run_wrdata,
    settled_reading,
)
from simulation import MIRROR_LOAD, Corner, SimulationError, bias_lines, code_bits
from tuning import crossing_voltage, search_band

ROOT = pathlib.Path(__file__).resolve().parents[1]


def linear_module():
    """model/loop.py, loaded by path under its own name, because the loop bench is also a module called loop."""
    if "linear_loop" not in sys.modules:
        spec = importlib.util.spec_from_file_location("linear_loop", ROOT / "model/loop.py")
        module = importlib.util.module_from_spec(spec)
        sys.modules["linear_loop"] = module
        spec.loader.exec_module(module)
    return sys.modules["linear_loop"]


linear = linear_module()

WINDOW_PUMP_CODE = 63
WINDOW_RESISTOR_CODE = 13
CLOCK_640 = TARGET / 4

FREQUENCY_WINDOW = 4.5e-9
FREQUENCY_CYCLES = 9
LOSS = 10e-6
LOOP_DELAY = 2e-9
RELOCK_PHASES = tuple(k / 8 for k in range(8))
# detector offsets of the other parts, beside the part's own
STATIC_ERRORS = {"plus": 10e-12, "minus": -10e-12}
CURVE_BELOW = 0.6
CURVE_ABOVE = 0.45
# ngspice runs at once in the block simulations, each on one thread
WORKERS = 3


# Tuning

def oscillator_point(corner, band, control, tail=POINT_TAIL, kick=None, label=None):
    """One point of the settled curve, or with a kick (lp, ln) the tank started from it and read at its end."""
    label = label or f"tune_b{band}_{control:.3f}"
    lines = stiff_oscillator_lines(corner, band, control, tail, kick)
    t, wave = run_wrdata(corner, label, lines, ["lp", "ln", "vctrl"], ["v(lp)", "v(ln)", "v(vctrl)"])
    differential = wave["lp"] - wave["ln"]
    if kick is None:
        steady = t >= READ_START
        value, _ = settled_reading(corner, label, t, differential)
    else:
        steady = t >= tail - FREQUENCY_WINDOW
        value = frequency(t[steady], differential[steady], 0.0, FREQUENCY_CYCLES)
    return {
        "frequency": value,
        "vctrl": float(np.mean(wave["vctrl"][steady])),
        "t": t, "differential": differential, "lp": wave["lp"], "ln": wave["ln"],
    }


def build_tuning(at_preset, curve_voltages, curve_frequencies, searched):
    """Every band's curve from its frequency at vcal and the searched band's curve.

    A band's tank capacitance is its bank plus the varactor, and 1/f^2 is linear in the
    capacitance, so each band gets the searched band's change of 1/f^2 with vctrl added
    to its own 1/f^2 at vcal.
    """
    at_preset = np.asarray(at_preset, dtype=float)
    curve_frequencies = np.asarray(curve_frequencies, dtype=float)
    if at_preset.size != 16 or np.any(~np.isfinite(at_preset)) or np.any(at_preset <= 0):
        raise MeasurementError("need a positive frequency at vcal for each of the 16 bands")
    if curve_frequencies.size != len(curve_voltages) or curve_frequencies.size < 3:
        raise MeasurementError("need the searched band at three or more control voltages")
    if np.any(np.diff(curve_voltages) <= 0) or np.any(np.diff(curve_frequencies) <= 0):
        raise MeasurementError("the searched band's curve does not rise with vctrl")
    change = curve_frequencies ** -2.0 - at_preset[searched] ** -2.0
    table = {}
    for band in range(16):
        inverse = at_preset[band] ** -2.0 + change
        if np.any(inverse <= 0):
            raise MeasurementError(f"band {band} does not fit the searched band's curve")
        table[band] = inverse ** -0.5
    return table


def write_tuning(path, voltages, table):
    with open(path, "w") as stream:
        stream.write("# band vctrl_v frequency_hz\n")
        for band in range(16):
            for voltage, value in zip(voltages, table[band]):
                stream.write(f"{band} {voltage:.5f} {value:.1f}\n")


def pull_range(table, band, preset_frequency, span=0.05, resolution=RESOLUTION):
    """Control voltages at both ends of the pull range of a band, and the oscillator gain there.

    The search leaves the oscillator between one resolution above the target and one band step
    plus one resolution below it, where the step is the mean spacing of the bank at vcal. The
    gain is the slope over `span` either side of each end, because a single 50 mV segment of
    the table carries a few percent of scatter.
    """
    voltages, curve = np.asarray(table["voltages"], dtype=float), np.asarray(table["bands"][band], dtype=float)
    step = float(np.mean(-np.diff(table["at_preset"])))
    ends = {}
    for name, target in (("low", preset_frequency - step - resolution), ("high", preset_frequency + resolution)):
        voltage = crossing_voltage(voltages, curve, target)
        if voltage - span < voltages[0] or voltage + span > voltages[-1]:
            raise MeasurementError(f"the {name} end of the pull range, {voltage:.3f} V, is within {span} V "
                                   "of the end of the table")
        rise = np.interp(voltage + span, voltages, curve) - np.interp(voltage - span, voltages, curve)
        ends[name] = (voltage, float(rise / (2 * span)))
    return ends, step


# Supply in lock

def oscillator_supply(corner, band, control):
    """Mean supply current (A) of a settled oscillator point over its read window.

    The deck is oscillator_point()'s: bias cell, oscillator, both dividers and the output
    buffer on Vdd. The pump's reference input moves to the bench supply, because the pump's
    own supply run counts it.
    """
    label = f"supply_b{band}_{control:.3f}"
    lines = stiff_oscillator_lines(corner, band, control, POINT_TAIL)
    mirror = [index for index, line in enumerate(lines) if line.startswith("Xcp_mirror ib_cp ib_cp vdd vdd ")]
    if len(mirror) != 1:
        raise SimulationError("the oscillator deck has no single Xcp_mirror on vdd to move")
    lines[mirror[0]] = lines[mirror[0]].replace(" vdd vdd ", " vbench vbench ", 1)
    lines = [line for line in lines if not line.startswith(".save")] + [".save v(lp) v(ln) i(Vdd)"]
    t, wave = run_wrdata(corner, label, lines, ["lp", "ln", "supply"], ["v(lp)", "v(ln)", "i(Vdd)"])
    settled_reading(corner, label, t, wave["lp"] - wave["ln"])
    return -window_mean(t, wave["supply"], READ_START, t[-1])


def static_supplies(corner, lock_voltage):
    """Static supply currents (A) of the pump, the loop filter and the detector in lock, each on its own ammeter.

    The pump is enabled with UP and DN off and hold low, its output and replica node held at
    the lock voltage, the filter is at the reset resistor code with preset low, and the
    detector sees ref and fb low. Their bias cell is on Vdd, which is not read.
    """
    bias, outputs, vcal = bias_lines("supply")
    detector, _ = detector_instance(corner, "pfd", "lo", "lo", "lo", "pfd_")
    fields = detector.split()
    if fields.count("vdd") != 1:
        raise SimulationError(f"the detector instance has {fields.count('vdd')} vdd nodes, expected one")
    detector = " ".join("vdd_detector" if field == "vdd" else field for field in fields)
    lines = buffer_prelude(corner, "static supply currents of pump, filter and detector in lock")
    lines += bias
    lines += [
        "Vsupply_pump vdd vdd_pump 0",
        "Vsupply_filter vdd vdd_filter 0",
        "Vsupply_detector vdd vdd_detector 0",
        f"Xpump vdd_pump 0 lo hi lo hi hi lo {code_bits(PUMP_CODE, 6)} {outputs['ib_cp']} vctrl vc1 chargepump",
        f"Xfilter vdd_filter 0 vctrl vc1 {vcal} {code_bits(RESISTOR_CODE, 5)} lo loopfilter",
        detector,
        f"Vhold vctrl 0 {lock_voltage:.4f}",
        f"Vreplica vc1 0 {lock_voltage:.4f}",
    ]
    names = ("pump", "filter", "detector")
    data = corner.folder / "supply_static.txt"
    data.unlink(missing_ok=True)
    lines += [".control", "op", f"echo {' '.join(f'$&i(Vsupply_{name})' for name in names)} > {data.name}", ".endc"]
    corner.simulate("supply_static", lines)
    text = data.read_text().split() if data.exists() else []
    try:
        values = [float(value) for value in text]
    except ValueError:
        values = []
    if len(values) != len(names) or not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{data}: expected {len(names)} supply currents, read {text!r}")
    return dict(zip(names, values))


def lock_power(vdd, currents):
    """Power in mW of the supply currents (A) of every part at vdd; a missing, negative or empty current raises."""
    if not currents:
        raise MeasurementError("no supply currents")
    for name, value in currents.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MeasurementError(f"supply current of the {name}: {value!r} A")
    if not vdd > 0:
        raise MeasurementError(f"supply of {vdd!r} V")
    return vdd * sum(currents.values()) * 1e3


# Block runs

def preset_run(corner):
    """Bias, filter and pump under preset from 0 V: vcal and the settling time constant."""
    bias, outputs, vcal = bias_lines("preset")
    lines = corner.prelude("preset of the loop filter to vcal")
    lines += bias
    lines += [
        f"Xpump vdd 0 lo hi lo hi lo lo {code_bits(PUMP_CODE, 6)} {outputs['ib_cp']} vctrl vc1 chargepump",
        f"Xfilter vdd 0 vctrl vc1 {vcal} {code_bits(RESISTOR_CODE, 5)} hi loopfilter",
        ".ic v(vctrl)=0 v(vc1)=0",
        ".tran 0.5n 600n 0 1n",
    ]
    t, wave = run_wrdata(corner, "preset", lines, ["vctrl", "vc1", "vcal"], ["v(vctrl)", "v(vc1)", f"v({vcal})"])
    final = float(wave["vcal"][-1])
    return final, max(settling_tau(t, wave[name], final) for name in ("vctrl", "vc1"))


def settling_tau(t, v, final):
    """Time constant of the tail of a settling waveform, from where its error falls from 30 % to 5 %.

    The start is left out because the vcal buffer slews there.
    """
    t = np.asarray(t, dtype=float)
    error = np.abs(np.asarray(v, dtype=float) - final)
    start = error[0]
    if not np.isfinite(start) or start <= 0 or t.size != error.size or t.size < 3:
        raise MeasurementError("the settling waveform is empty, garbled or starts at its final value")
    if error[-1] > 0.01 * start:
        raise MeasurementError(f"still {error[-1] / start * 100:.1f} % of the step from {final:.4f} V at the end")
    late = [t[np.flatnonzero(error > level * start)[-1] + 1] for level in (0.30, 0.05)]
    return (late[1] - late[0]) / math.log(6.0)


def loss_run(corner, lock_voltage, c1, c2):
    """Detector, pump, filter and bias locked, reference lost and back: reset pulse, hold and held shift.

    fb keeps running when ref stops low. The pump is disabled a little after the loss, as the
    logic's loss flag does, and ref returns with the pump still off. We simulate a short loss and
    add the measured leakage for the rest of the 10 us.
    """
    locked, lost = 4, 6
    last = 5e-9 + (locked - 1) * PERIOD
    back = last + lost * PERIOD + 4.3e-9
    stop = back + 2 * PERIOD
    ref = [(5e-9 + k * PERIOD, 5e-9 + (k + 0.5) * PERIOD) for k in range(locked)]
    ref += [(back + k * PERIOD, back + (k + 0.5) * PERIOD) for k in range(2)]
    fb = [(5e-9 + k * PERIOD, 5e-9 + (k + 0.5) * PERIOD) for k in range(int((stop - 5e-9) / PERIOD))]
    disable = last + 5 * PERIOD
    bias, outputs, vcal = bias_lines("loss")
    detector, _ = detector_instance(corner, "pfd", "ref", "fb", "lo", "pfd_")
    lines = corner.prelude("reference loss and return, detector, pump and filter")
    lines += bias
    lines += buffered_clock("ref", "ref", ref, corner.vdd)
    lines += buffered_clock("fb", "fb", fb, corner.vdd)
    lines += [
        f"Vpump_enable enable_source 0 PWL(0 {corner.vdd} {disable:.6e} {corner.vdd} {disable + 100e-12:.6e} 0)",
        "Xenable_buffer enable_source 0 0 vbench vbench pump_en sky130_fd_sc_hd__buf_2",
        detector,
        f"Xpump vdd 0 pfd_up pfd_upb pfd_dn pfd_dnb pump_en pfd_hold {code_bits(PUMP_CODE, 6)} "
        f"{outputs['ib_cp']} vctrl vc1 chargepump",
        f"Xfilter vdd 0 vctrl vc1 {vcal} {code_bits(RESISTOR_CODE, 5)} lo loopfilter",
        f".ic v(vctrl)={lock_voltage:.4f} v(vc1)={lock_voltage:.4f}",
        f".tran 5p {stop:.6e} 0 50p",
    ]
    names = ["ref", "fb", "up", "dn", "hold", "vctrl", "vc1"]
    t, wave = run_wrdata(corner, "loss", lines, names,
                         ["v(ref)", "v(fb)", "v(pfd_up)", "v(pfd_dn)", "v(pfd_hold)", "v(vctrl)", "v(vc1)"])
    half = corner.vdd / 2

    # reset pulse of the locked cycles, the first two left to settle
    widths = []
    for name in ("up", "dn"):
        rises = crossings(t, wave[name], half, "rise")
        falls = crossings(t, wave[name], half, "fall")
        for rise in rises[(rises > 5e-9 + 1.5 * PERIOD) & (rises < last + 1e-9)]:
            after = falls[falls > rise]
            if after.size == 0:
                raise MeasurementError(f"a {name} pulse at {rise * 1e9:.2f} ns has no end")
            widths.append(after[0] - rise)
    if len(widths) < 2 * (locked - 2):
        raise MeasurementError(f"found {len(widths)} reset pulses in {locked - 2} locked cycles")
    pulse = float(np.mean(widths))
    if pulse > 1e-9:
        raise MeasurementError(f"reset pulses of {pulse * 1e9:.2f} ns are not reset pulses")

    # hold after the last reference edge
    ref_rises = crossings(t, wave["ref"], half, "rise")
    last_ref = ref_rises[ref_rises < last + PERIOD / 2][-1]
    hold_rises = crossings(t, wave["hold"], half, "rise")
    hold_rises = hold_rises[hold_rises > last_ref]
    if hold_rises.size == 0:
        raise MeasurementError("hold never rose after the reference stopped")
    fb_rises = crossings(t, wave["fb"], half, "rise")
    cycles = int(np.sum((fb_rises > last_ref + PERIOD / 2) & (fb_rises < hold_rises[0])))

    # Held voltage from the last reference edge to the end, as the charge on both capacitors,
    # so that we need not wait for vctrl and vc1 to meet.
    def held(index):
        return (c1 * wave["vc1"][index] + c2 * wave["vctrl"][index]) / (c1 + c2)
    shift = float(held(-1) - held(int(np.searchsorted(t, last_ref))))
    return {"reset_pulse_s": pulse, "hold_fb_cycles": cycles, "shift_simulated_v": shift,
            "simulated_loss_s": back - last_ref}


def window_run(corner):
    """The detector alone, fb stepping through offsets on both sides: the `wide` window."""
    detector, has_wide = detector_instance(corner, "pfd", "ref", "fb", "lo", "pfd_")
    if not has_wide:
        raise MeasurementError("the pfd in the netlist has no `wide` port")
    offsets = np.round(np.arange(0.70e-9, 1.501e-9, 0.05e-9), 13)
    # Two cycles at zero offset between the sides let the delay lines settle. Straight from +1.5
    # to -0.7 ns, fb is low for only 4 ns and a fast line fires early on the first early offset.
    settle = [0.0, 0.0]
    plan = list(offsets) + settle + list(-offsets)
    first = 5e-9
    ref = [(first + k * PERIOD, first + (k + 0.5) * PERIOD) for k in range(len(plan) + 3)]
    fb = [(first + k * PERIOD, first + (k + 0.5) * PERIOD) for k in range(2)]
    fb += [(first + (k + 2) * PERIOD + offset, first + (k + 2.5) * PERIOD + offset) for k, offset in enumerate(plan)]
    stop = first + (len(plan) + 2.8) * PERIOD
    lines = corner.prelude("detector window")
    lines += buffered_clock("ref", "ref", ref, corner.vdd)
    lines += buffered_clock("fb", "fb", fb, corner.vdd)
    lines += [detector]
    for pin in ("up", "upb", "dn", "dnb"):
        lines.append(f"Cload_{pin} pfd_{pin} 0 15f")
    lines.append(f".tran 5p {stop:.6e} 0 100p")
    t, wave = run_wrdata(corner, "window", lines, ["wide"], ["v(pfd_wide)"])
    samples = np.array([np.interp(first + (k + 2) * PERIOD + 0.6 * PERIOD, t, wave["wide"]) for k in range(len(plan))])
    flagged = samples > corner.vdd / 2
    return [window_threshold(offsets, flagged[:offsets.size]), window_threshold(offsets, flagged[offsets.size + len(settle):])]


def window_threshold(offsets, flags):
    """Midpoint between the largest offset left clear and the smallest one flagged, offsets rising."""
    offsets = np.asarray(offsets, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if offsets.size < 2 or flags.shape != offsets.shape or np.any(np.diff(offsets) <= 0):
        raise MeasurementError("need rising offsets with one flag each")
    return sampler_flip(offsets, flags.astype(int), "`wide`")[0]


def release_schedule(phases=8, settle=3e-9):
    """Reference edges and div_rst_n changes of the divider run, one slot of three reference
    periods for each phase.

    Each slot resets the divider on its first rising edge, releases it on its second and lets the
    first fb edge come near its third. div_rst_n changes on the falling edges before them, as the
    logic drives it. Slots follow each other a 640 MHz period and an eighth of one later each
    time (3T is a whole number of 640 MHz periods), so the release meets the clock at `phases`
    phases, the first as the run without the flop had it.
    """
    if phases < 1 or settle <= 0:
        raise MeasurementError(f"{phases} phases after {settle} s")
    slots = [settle + k * (3 * PERIOD + 1 / (phases * CLOCK_640)) for k in range(phases)]
    edges = [(start + j * PERIOD, start + (j + 0.5) * PERIOD) for start in slots for j in range(3)]
    releases = [start + PERIOD for start in slots]
    changes = []
    for start in slots:
        changes += [(start + PERIOD / 2, 1), (start + 2.5 * PERIOD, 0)]
    return edges, releases, changes


def divider_run(corner, amplitude, common):
    """Divide-by-4 and divide-by-8 released through the retime flop at eight phases of the 640 MHz clock."""
    bias, outputs, _ = bias_lines("divider", used=("ib_div",))
    phases = 8
    edges, releases, changes = release_schedule(phases)
    points = ["0 0"]
    for when, level in changes:
        before, after = (0, corner.vdd) if level else (corner.vdd, 0)
        points += [f"{when - 50e-12:.6e} {before}", f"{when + 50e-12:.6e} {after}"]
    stop = releases[-1] + 2 * PERIOD
    lines = corner.prelude("divider release through the retime flop at several phases")
    lines += bias
    lines += buffered_clock("ref", "ref", edges, corner.vdd)
    lines += [
        "* tank-like drive at the oscillator's own swing, through 50 ohm",
        f"Vinp inp_source 0 SIN({common:.4f} {amplitude:.4f} {TARGET} 0 0 0)",
        f"Vinn inn_source 0 SIN({common:.4f} {amplitude:.4f} {TARGET} 0 0 180)",
        "Rinp inp_source inp 50",
        "Rinn inn_source inn 50",
        f"Xdiv4 vdd 0 inp inn {outputs['ib_div']} div4p div4n cml_div4",
        "Xdiv8 vdd 0 div4p div4n div_release_n fb tspc_div8",
        "Xfb_load fb 0 0 vbench vbench fb_next sky130_fd_sc_hd__buf_2",
        f"Vrelease release_source 0 PWL({' '.join(points)})",
        "Xrelease_buffer release_source 0 0 vbench vbench div_rst_n sky130_fd_sc_hd__buf_2",
        *retime_lines("ref", "div_rst_n", "div_release_n"),
        "* wire from the flop to the divider, as in the top level",
        "Cw_div_release_n div_release_n 0 2f",
        "* At a 7.8 ps maximum step this deck stopped with a time step too small on a reference",
        "* edge at tt, so it runs at 5 ps.",
        f".tran 5p {stop:.6e} 0 5p",
    ]
    t, wave = run_wrdata(corner, "divider", lines, ["div4p", "div4n", "fb", "ref", "retimed"],
                         ["v(div4p)", "v(div4n)", "v(fb)", "v(ref)", "v(div_release_n)"])
    half = corner.vdd / 2
    clock = crossings(t, wave["div4p"] - wave["div4n"], 0.0, "rise")
    ref_rises = crossings(t, wave["ref"], half, "rise")
    retimed = crossings(t, wave["retimed"], half, "rise")
    fb_rises = crossings(t, wave["fb"], half, "rise")
    released = release_edges(ref_rises, retimed, releases)
    delays = release_delays(released, clock, fb_rises, PERIOD + 2e-9)
    delays["clock_to_release_s"] = float(np.mean(retimed - released))
    delays.update(release_errors(delays["first_edges"]))
    return delays


def release_edges(ref_rises, retimed, releases, window=1e-9):
    """The reference edge that releases the divider in each slot, checked against the retimed release.

    Each planned release must have one reference edge within `window`, and the flop's output must
    rise once after each of them and before the next reference edge.
    """
    ref_rises, retimed = np.asarray(ref_rises, dtype=float), np.asarray(retimed, dtype=float)
    found = []
    for planned in releases:
        near = ref_rises[np.abs(ref_rises - planned) < window]
        if near.size != 1:
            raise MeasurementError(f"{near.size} reference edges at the release planned for {planned * 1e9:.2f} ns")
        found.append(float(near[0]))
    found = np.array(found)
    if retimed.size != found.size or np.any(retimed <= found) or np.any(retimed >= found + PERIOD / 2):
        raise MeasurementError(f"the retime flop's output rose {retimed.size} times for {found.size} releases, "
                               "not once within half a period of each")
    return found


def release_errors(first_edges, period=PERIOD):
    """Release error at each phase, the first fb edge less one reference period from the reference
    edge that released the divider, with its least, greatest, mean and half-spread."""
    try:
        values = np.asarray(first_edges, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"first fb edges {first_edges!r} are not times") from None
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"need the first fb edge at two phases or more, got {first_edges!r}")
    errors = values - period
    if np.any(np.abs(errors) > period / 2):
        raise MeasurementError(f"release errors {np.round(errors * 1e9, 3).tolist()} ns: a first fb edge is "
                               "nearer another reference edge")
    return {"release_errors_s": errors.tolist(), "release_error_min_s": float(errors.min()),
            "release_error_max_s": float(errors.max()), "release_error_mean_s": float(errors.mean()),
            "release_error_half_spread_s": float((errors.max() - errors.min()) / 2)}


def release_delays(releases, clock, fb_rises, gap):
    """First fb edge after each release, against the 640 MHz edge that completed its count.

    Returns the mean delay from that clock edge to fb, the clock edges counted after each
    release (8 when the first edge after the release counts), each release-to-fb time, and
    the delay from the release to the start of counting. That delay lies after the clock edge
    before the first counted one and before the first counted one at every release, so the
    bench takes the middle of what all releases allow.
    """
    delays, first_edges, counts = [], [], []
    earliest, latest = -np.inf, np.inf
    for release in releases:
        after = fb_rises[(fb_rises > release) & (fb_rises < release + gap)]
        if after.size != 1:
            raise MeasurementError(f"{after.size} fb edges after the release at {release * 1e9:.2f} ns")
        edges = clock[(clock > release) & (clock < after[0])]
        before = clock[clock <= release]
        if edges.size < 8 or before.size == 0:
            raise MeasurementError(f"{edges.size} 640 MHz edges between a release and its fb edge, expected 8 or more")
        delays.append(after[0] - edges[-1])
        counts.append(int(edges.size))
        first_edges.append(float(after[0] - release))
        uncounted = edges[-9] if edges.size > 8 else before[-1]
        earliest = max(earliest, uncounted - release)
        latest = min(latest, edges[-8] - release)
    if not earliest < latest:
        raise MeasurementError(f"no release delay fits every release ({earliest * 1e12:.0f} to {latest * 1e12:.0f} ps)")
    return {"div_prop_s": float(np.mean(delays)), "counts": counts, "first_edges": first_edges,
            "div_release_s": float((earliest + latest) / 2), "div_release_span_s": float(latest - earliest)}


# Phase race

# The detector bench reads the sampler's offset to 2 ps. Here its first round is enough: half of
# its bracket is added to the release error's half-spread, so ε stays an upper bound, and the
# bias moves by at most 0.2 MHz.
MODEL_SAMPLER_RESOLUTION = 35e-12


def race_drift(start_drift_hz, band_drift_hz, drift_tau_s, length, first_start_s, codes=4, settle_cycles=4):
    """Time at fb that the oscillator's drift adds over one race, from its release to its M-th
    comparison M + 1 reference cycles later: the worse of the first race, `first_start_s` after
    the oscillator started, and a race `settle_cycles` after a band change of `codes` codes.

    Returns the worse, the first race's and the band change's, each a positive time.
    """
    try:
        start, band, tau, first = (float(value) for value in (start_drift_hz, band_drift_hz, drift_tau_s,
                                                               first_start_s))
    except (TypeError, ValueError):
        raise MeasurementError(f"drift needs numbers, got {start_drift_hz!r}, {band_drift_hz!r}, {drift_tau_s!r}, "
                               f"{first_start_s!r}") from None
    if not all(math.isfinite(value) for value in (start, band, tau, first)) or tau <= 0 or first <= 0:
        raise MeasurementError(f"drift of {start} and {band} Hz with a time constant of {tau} s from {first} s")
    if not (isinstance(length, int) and length >= 2 and codes >= 1 and settle_cycles >= 0):
        raise MeasurementError(f"a race of {length!r} comparisons, {codes!r} codes, {settle_cycles!r} settle cycles")

    def phase(amplitude, begin):
        end = begin + (length + 1) * PERIOD
        return abs(amplitude) / TARGET * tau * (math.exp(-begin / tau) - math.exp(-end / tau))

    first_race = phase(start, first)
    change = phase(codes * band, settle_cycles * PERIOD)
    return max(first_race, change), first_race, change


def race_figures(half_spread_s, mean_error_s, sampler_offset_s, drift_s, length):
    """Resolution and bias of the phase race in Hz at the output.

    A trial band that is off by f in 2.56 GHz moves its M-th fb edge by M T f / 2.56 GHz, so a
    time at fb of x stands for x / (M T) of the output. The resolution adds the release error's
    half-spread, the sampler's offset and the drift. The bias is the release error's mean less
    the sampler's offset, positive when a band on the target reads slow.
    """
    values = [half_spread_s, mean_error_s, sampler_offset_s, drift_s]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
           for value in values):
        raise MeasurementError(f"race figures need finite times, got {values!r}")
    if half_spread_s < 0 or drift_s < 0 or not (isinstance(length, int) and length >= 2):
        raise MeasurementError(f"half-spread {half_spread_s} s, drift {drift_s} s, race of {length!r}")
    scale = TARGET / (length * PERIOD)
    return {"resolution_hz": (half_spread_s + abs(sampler_offset_s) + drift_s) * scale,
            "bias_hz": (mean_error_s - sampler_offset_s) * scale}


def start_run(corner, band, vcal):
    """Bias and oscillator from en rising, vctrl under preset: the time until the tail current is up.

    The tank is symmetric, so nothing in a noiseless run starts it and the tail current
    settles without the cost of a running oscillator. The build-up of the swing is
    taken separately from a small kick.
    """
    bits = code_bits(band, 4)
    lines = corner.prelude("start-up of bias and oscillator")
    lines += [
        f"Venable enable_source 0 PWL(0 0 20n 0 20.1n {corner.vdd})",
        "Xenable_buffer enable_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2",
        f"Vdd_vco vdd_vco 0 {corner.vdd}",
        "Xbias vdd 0 en ib_cp ib_vco ib_div ib_buf vcal bias",
        f"Xvco vdd_vco 0 vctrl {bits} ib_vco hi lp ln lct vco",
        "Xcoil lp ln lct 0 coil",
        f"Xfilter vdd 0 vctrl vc1 vcal {code_bits(RESISTOR_CODE, 5)} hi loopfilter",
        f"Xpump vdd 0 lo hi lo hi lo lo {code_bits(PUMP_CODE, 6)} ib_cp vctrl vc1 chargepump",
    ]
    for pin in ("ib_div", "ib_buf"):
        lines.append(f"X{pin}_load {pin} {pin} vdd vdd {MIRROR_LOAD}")
    lines += [f".ic v(vctrl)={vcal:.4f} v(vc1)={vcal:.4f}", ".tran 1n 3u 0 5n"]
    t, wave = run_wrdata(corner, "start", lines, ["tail", "lp", "ln"], ["i(Vdd_vco)", "v(lp)", "v(ln)"])
    if np.max(np.abs(wave["lp"] - wave["ln"])) > 0.05:
        raise MeasurementError("the tank started on its own in the symmetric start-up run")
    return rise_time(t, -wave["tail"], 20e-9, 2.8e-6)


def rise_time(t, current, start, settled_from, share=0.9):
    """Time from `start` until the current last rises through `share` of its mean after `settled_from`."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.size != current.size or t.size < 3 or not np.any(t > settled_from):
        raise MeasurementError("the current record is garbled or too short")
    final = float(np.mean(current[t > settled_from]))
    if final <= 0 or abs(current[-1] - final) > 0.01 * final:
        raise MeasurementError(f"the current has not settled by {t[-1] * 1e6:.2f} us")
    below = np.flatnonzero(current < share * final)
    if below.size == 0 or below[-1] + 1 >= t.size:
        raise MeasurementError("the current never rises through its threshold")
    return float(t[below[-1] + 1] - start)


def build_up(result, kick):
    """Time from the kick until the tank's swing is 90 % of its settled swing, to within a cycle."""
    t, differential = result["t"], result["differential"]
    peaks = []
    rises = crossings(t, differential, 0.0, "rise")
    for start, stop in zip(rises[:-1], rises[1:]):
        window = (t >= start) & (t < stop)
        peaks.append(((start + stop) / 2, np.ptp(differential[window]) / 2))
    if len(peaks) < 12:
        raise MeasurementError("too few tank cycles to see the build-up")
    settled = np.mean([peak for _, peak in peaks[-5:]])
    if settled < 10 * kick:
        raise MeasurementError("the tank's swing did not grow from the kick")
    above = [when for when, peak in peaks if peak >= 0.9 * settled]
    return above[0], settled


# Model logs


def searched_pull(text, resolution_mhz, bias_mhz, step_mhz, label="cold_start_tb"):
    """The searched band's pull at vcal from a cold_start_tb log, checked against the race's budget."""
    pull = single_printed(text, "release_pull_mhz", label)
    values = [pull, resolution_mhz, bias_mhz, step_mhz]
    if not all(np.isfinite(value) for value in values) or resolution_mhz <= 0 or step_mhz <= 0:
        raise MeasurementError(f"{label}: pull {pull}, resolution {resolution_mhz}, bias {bias_mhz} and step "
                               f"{step_mhz} MHz do not make a budget")
    low, high = -resolution_mhz - abs(bias_mhz), step_mhz + resolution_mhz + abs(bias_mhz)
    if not low <= pull <= high:
        raise MeasurementError(f"{label}: the searched band pulls {pull:.2f} MHz, outside the phase race's budget "
                               f"{low:.2f} to {high:.2f} MHz")
    return pull


def read_timeline(text, label="cold_start_tb"):
    """The cold start's timeline from a cold_start_tb log, in us from reset release.

    Acquisition runs from the pump's enable to the start of the final run of cycles under
    20 ps, which is cold_start_us and, in a run that never settled, the run's length.
    """
    races = single_printed(text, "races", label)
    reruns = single_printed(text, "race_reruns", label)
    if races != int(races) or races < 1 or reruns != int(reruns) or not 0 <= reruns < races:
        raise MeasurementError(f"{label}: {races:g} races with {reruns:g} reruns")
    races, reruns = int(races), int(reruns)
    found = {int(number) for number in re.findall(r"^\s*timeline_race(\d+)_", text, re.MULTILINE)}
    if found != set(range(1, races + 1)):
        raise MeasurementError(f"{label}: timeline has races {sorted(found)} for {races} races")

    figures = {"timeline_bias_us": single_printed(text, "timeline_bias_us", label)}
    for race in range(1, races + 1):
        for end in ("start", "end"):
            name = f"timeline_race{race}_{end}_us"
            figures[name] = single_printed(text, name, label)
    figures["timeline_pump_us"] = single_printed(text, "timeline_pump_us", label)
    figures["timeline_settled_us"] = single_printed(text, "cold_start_us", label)
    times = list(figures.values())
    if not all(math.isfinite(value) for value in times) or times[0] <= 0:
        raise MeasurementError(f"{label}: timeline {times} is not finite and after the release")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError(f"{label}: timeline {times} is out of order")
    figures["races"] = races
    figures["race_reruns"] = reruns
    figures["acquisition_us"] = figures["timeline_settled_us"] - figures["timeline_pump_us"]
    return figures


def settled_start(text, label):
    """cold_start_us of a cold_start_tb run whose phase error settled. A run that never settled
    prints the run's length there, which is no measurement, so it fails like a missing figure."""
    if single_printed(text, "settled", label) != 1:
        raise MeasurementError(f"{label}: the phase error never stayed under 20 ps")
    value = single_printed(text, "cold_start_us", label)
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{label}: cold_start_us = {value}")
    return value


def check_static_error(text, expected, label):
    """Fail unless a testbench ran with the detector offset that it was given, 0 for the part's own."""
    printed_ps = single_printed(text, "static_error_ps", label)
    if not abs(printed_ps - expected * 1e12) < 0.01:
        raise MeasurementError(f"{label} ran at a static error of {printed_ps} ps, not {expected * 1e12:g} ps")


def worst_time(values, label):
    """Largest of the settling times of several runs; a run without its figure fails the lot."""
    if not values:
        raise MeasurementError(f"{label}: no runs")
    missing = [str(case) for case, value in values.items()
               if isinstance(value, bool) or not isinstance(value, (int, float))
               or not math.isfinite(value) or value < 0]
    if missing:
        raise MeasurementError(f"{label}: no time from {len(missing)} of {len(values)} runs: {', '.join(missing[:4])}")
    return float(max(values.values()))


# Bench

def review_references(at_preset, band, step, resolution=RESOLUTION):
    """Reference frequencies of the review runs, in Hz.

    pull_low and pull_high put the target at the two ends of the pull range of `band` (one
    band step plus one resolution below its frequency at vcal, and one resolution above it),
    end_high and end_low put it half a band step below the frequency at vcal of code 0 (the
    highest band) and of code 15 (the lowest).
    """
    if step <= 0:
        raise MeasurementError(f"band step {step / 1e6:.2f} MHz: the bank's frequency does not fall with the code")
    return {
        "pull_low": (at_preset[band] - step - resolution) / DIVIDE,
        "pull_high": (at_preset[band] + resolution) / DIVIDE,
        "end_high": (at_preset[0] - step / 2) / DIVIDE,
        "end_low": (at_preset[-1] - step / 2) / DIVIDE,
    }


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def blocks(corner):
    """Every block simulation that the model needs, at this corner."""
    length = phase_length()
    settling = bias_cycles()
    vcal, tau = preset_run(corner)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        # every band at vcal, then the searched band in 50 mV steps
        at_preset = [point["frequency"] for point in
                     pool.map(lambda band: oscillator_point(corner, band, vcal), range(16))]
        band, _ = search_band(lambda code: at_preset[code], TARGET)
        # The curve is taken in the band that an exact search at vcal picks. The model's gated
        # search can end one band off, and that band's curve then comes from the construction.
        # Points far below or above vcal are left out to save time, since the pull range and
        # the slope either side of its ends lie within 0.5 V below and 0.25 V above it.
        wanted = [voltage for voltage in control_points(corner.vdd)
                  if vcal - CURVE_BELOW <= voltage <= vcal + CURVE_ABOVE]
        points = list(pool.map(lambda voltage: oscillator_point(corner, band, voltage), wanted))
        voltages = [point["vctrl"] for point in points]
        curve = [point["frequency"] for point in points]
        table = build_tuning(at_preset, voltages, curve, band)
        lock_voltage = crossing_voltage(voltages, curve, TARGET)

        # the other blocks need nothing from each other, apart from the filter's values for the loss run
        # and the tank's swing for the divider run
        def offset_run():
            point = operating_point(corner, band, lock_voltage)
            _, offsets, charges, _ = offset_sweep(corner, point, pfd_ports(corner.netlist))
            return point, zero_crossing(offsets, charges)

        def filter_and_loss():
            passive = filter_run(corner, lock_voltage)
            return passive, loss_run(corner, lock_voltage, passive["c1_f"], passive["c2_f"])

        # start-up, the swing's build-up from a 10 mV kick standing in for noise
        kick = 0.01

        def start_and_divider():
            kicked = oscillator_point(corner, band, vcal, tail=10e-9, label=f"tune_b{band}_kick",
                                      kick=(0.6 + kick / 2, 0.6 - kick / 2))
            amplitude = float(np.ptp(kicked["lp"][kicked["t"] > 7e-9])) / 2
            common = float(np.mean(kicked["lp"][kicked["t"] > 7e-9]))
            return kicked, divider_run(corner, amplitude, common)

        moving = pool.submit(oscillator_dynamics, corner, band, lock_voltage)
        detected = pool.submit(offset_run)
        pumped = pool.submit(pump_run, corner, lock_voltage)
        filtered = pool.submit(filter_and_loss)
        windowed = pool.submit(window_run, corner)
        started = pool.submit(start_run, corner, band, vcal)
        divided = pool.submit(start_and_divider)
        supplied = pool.submit(oscillator_supply, corner, band, lock_voltage)
        static = pool.submit(static_supplies, corner, lock_voltage)
        sampled = pool.submit(sampler_offset, corner, 2, MODEL_SAMPLER_RESOLUTION)
        (point, offset), pump, (passive, loss) = detected.result(), pumped.result(), filtered.result()
        (late, early), tail_up, (kicked, divider) = windowed.result(), started.result(), divided.result()
        dynamics = moving.result()
        currents = {"oscillator": supplied.result(), **static.result()}
        sampler = sampled.result()

    # The varactor wells sit on vctrl and load it about as much as the filter's C2 does, so
    # c2_f carries both.
    c2 = passive["c2_f"] + point["load"]
    swing_up, swing = build_up(kicked, kick)

    # the rest of the 10 us loss at the held pump's leakage
    leak_time = LOSS - loss["simulated_loss_s"]
    parameters = {
        "vdd": corner.vdd,
        **{name: pump[name] for name in ("pump_up_a", "pump_dn_a", "pump_low_v", "pump_high_v", "pump_leak_a")},
        **{name: passive[name] for name in ("r_unit_ohm", "r_switch_ohm", "c1_f")},
        "c2_f": c2,
        "reset_pulse_s": loss["reset_pulse_s"],
        "detector_offset_s": offset,
        "hold_fb_cycles": loss["hold_fb_cycles"],
        "wide_window_s": (late + early) / 2,
        "div_prop_s": divider["div_prop_s"],
        "div_release_s": divider["div_release_s"],
        "held_shift_v": loss["shift_simulated_v"] + pump["pump_leak_a"] * leak_time / (passive["c1_f"] + c2),
        "preset_v": vcal,
        "preset_tau_s": tau,
        "start_s": tail_up + swing_up,
    }
    parameters.update({name: dynamics[name] for name in DYNAMICS_PARAMETERS})
    if re.search(r"\bsampler_offset_s\b", (ROOT / "model/alric.sv").read_text()):
        parameters["sampler_offset_s"] = sampler["offset_s"]
    else:
        print("note: the model does not read sampler_offset_s yet, so it is measured and printed but left out of "
              "the parameter file, which the model would refuse")

    # phase race
    first_start = settling * PERIOD - parameters["start_s"]
    if first_start <= 0:
        raise MeasurementError(f"the first race would start {-first_start * 1e9:.0f} ns before the oscillator has "
                               f"started ({settling} cycles of bias settling, start_us = {parameters['start_s'] * 1e6:.3f})")
    drift, drift_first, drift_change = race_drift(dynamics["start_drift_hz"], dynamics["band_drift_hz"],
                                                  dynamics["drift_tau_s"], length, first_start)
    # The eight phases see 7/8 of the error's range, which spans one 640 MHz period, so the race
    # takes the half-spread over every phase.
    every_phase = divider["release_error_half_spread_s"] + 0.5 / (len(divider["counts"]) * CLOCK_640)
    race = race_figures(every_phase + sampler["resolution_s"] / 2, divider["release_error_mean_s"], sampler["offset_s"],
                        drift, length)
    figures = {
        "curve_band": band,
        "lock_vctrl_v": lock_voltage,
        "preset_v": vcal,
        "pump_up_ua": pump["pump_up_a"] * 1e6,
        "pump_dn_ua": pump["pump_dn_a"] * 1e6,
        "pump_low_v": pump["pump_low_v"],
        "pump_high_v": pump["pump_high_v"],
        "loop_r_kohm": passive["resistance"] / 1e3,
        "c1_pf": passive["c1_f"] * 1e12,
        "c2_filter_pf": passive["c2_f"] * 1e12,
        "vco_input_pf": point["load"] * 1e12,
        "detector_offset_ps": offset * 1e12,
        "detector_lock_vctrl_v": point["lock"],
        "reset_pulse_ps": loss["reset_pulse_s"] * 1e12,
        "hold_fb_cycles": loss["hold_fb_cycles"],
        "wide_late_ns": late * 1e9,
        "wide_early_ns": early * 1e9,
        "div_prop_ps": divider["div_prop_s"] * 1e12,
        "div_release_ps": divider["div_release_s"] * 1e12,
        "div_release_span_ps": divider["div_release_span_s"] * 1e12,
        "div_first_edge_early_ps": (PERIOD - min(divider["first_edges"])) * 1e12,
        "div_first_edge_late_ps": (max(divider["first_edges"]) - PERIOD) * 1e12,
        "div_clock_to_release_ps": divider["clock_to_release_s"] * 1e12,
        "release_error_min_ps": divider["release_error_min_s"] * 1e12,
        "release_error_max_ps": divider["release_error_max_s"] * 1e12,
        "release_error_mean_ps": divider["release_error_mean_s"] * 1e12,
        "release_error_half_spread_ps": divider["release_error_half_spread_s"] * 1e12,
        "sampler_offset_ps": sampler["offset_s"] * 1e12,
        "sampler_resolution_ps": sampler["resolution_s"] * 1e12,
        "race_half_spread_ps": every_phase * 1e12,
        "race_drift_ps": drift * 1e12,
        "race_drift_first_ps": drift_first * 1e12,
        "race_drift_band_ps": drift_change * 1e12,
        "race_resolution_mhz": race["resolution_hz"] / 1e6,
        "race_bias_mhz": race["bias_hz"] / 1e6,
        "race_length": length,
        "held_shift_mv": parameters["held_shift_v"] * 1e3,
        "preset_tau_ns": tau * 1e9,
        "start_us": parameters["start_s"] * 1e6,
        "tank_swing_v": swing,
        "start_drift_mhz": dynamics["start_drift_hz"] / 1e6,
        "drift_tau_ns": dynamics["drift_tau_s"] * 1e9,
        "band_drift_mhz": dynamics["band_drift_hz"] / 1e6,
        "lag_share": dynamics["lag_share"],
        "lag_tau_ns": dynamics["lag_tau_s"] * 1e9,
        **{f"supply_{name}_ma": value * 1e3 for name, value in currents.items()},
        "lock_power_mw": lock_power(corner.vdd, currents),
    }
    print("note: start_drift_mhz and drift_tau_ns fit the frequency after the transistor loop's own start, less that "
          "of a settled oscillator, as amplitude * exp(-t / tau) from 10 ns, both with vctrl held at lock_vctrl_v. "
          "band_drift_mhz is the amplitude per code after the lowest band bit flips, with that time constant. "
          "lag_share and lag_tau_ns fit the late share of a 20 mV vctrl step. The model carries all five")
    print(f"note: the divider's first fb edge followed 640 MHz edge {divider['counts']} after the releases at "
          f"{len(divider['counts'])} phases; the model counts from div_release_ps after a release, the middle of "
          f"the div_release_span_ps that every release allows")
    print("note: the divider run releases the divider through the top's retime flop, clocked by the reference; "
          "div_release_ps is counted from the reference edge, div_clock_to_release_ps is the flop's clock to output "
          "there, and release_error_*_ps are the first fb edge less one reference period from that edge at "
          f"{len(divider['counts'])} phases of the 640 MHz clock")
    print(f"note: race_* take M = {length} (band_search's PHASE_LENGTH). race_half_spread_ps is release_error_half_spread_ps plus "
          "half the step between the eight phases, since the release error spans a whole 640 MHz period over every "
          "phase. race_resolution_mhz is race_half_spread_ps plus half of sampler_resolution_ps (the bracket that "
          "this bench reads the sampler to) plus |sampler_offset_ps| plus race_drift_ps over M reference periods, in MHz at 2.56 GHz, and race_bias_mhz "
          "is release_error_mean_ps less sampler_offset_ps the same way, positive when a band on the target reads "
          "slow. sampler_offset_ps is fb - ref at the armed comparison where the detector's race sampler flips, "
          "positive when fb must lag by that much to read late")
    print(f"note: race_drift_ps is the worse of the first race, {settling} reference cycles of bias settling less "
          "start_us after the oscillator started, with start_drift_mhz (race_drift_first_ps), and a race 4 cycles "
          "after a band change of 4 codes with band_drift_mhz per code (race_drift_band_ps), each from the release "
          "to the M-th comparison M + 1 cycles later")
    tuning = {"voltages": voltages, "bands": table, "at_preset": at_preset}
    return parameters, tuning, figures


def run():
    started = cpu_seconds()
    corner = Corner()
    parameters, tuning, figures = blocks(corner)
    params_path = corner.folder / "model_params.txt"
    tuning_path = corner.folder / "model_tuning.txt"
    write_parameters(params_path, parameters)
    write_tuning(tuning_path, tuning["voltages"], tuning["bands"])
    plusargs = [f"+model_params={params_path}", f"+model_tuning={tuning_path}"]

    # noise runs for the budget, beside the Icarus runs
    noise_thread = concurrent.futures.ThreadPoolExecutor(1)
    noise_runs = noise_thread.submit(loop_noise.measure, corner, figures["curve_band"], figures["lock_vctrl_v"])

    # cold start on the model with the logic, at 80 MHz
    failures = []
    text = kept_run(corner, "cold_start_tb", plusargs, "cold_start_tb", failures)
    colds = {("own", "nominal"): last_printed(text, "cold_start_us")}
    band = int(printed(text, "band", "cold_start_tb")[-1])
    search = printed(text, "search_us", "cold_start_tb")[-1]
    try:
        timeline = read_timeline(text)
    except MeasurementError as error:
        failures.append(str(error))
        timeline = {}

    # Relocks at 80 MHz, then the target at both ends of the pull range of that band, which the
    # search leaves when its count errs by one. The noiseless model's search never errs, so the
    # band is held by the override register, and the cold start is the 80 MHz search time plus
    # the time from the held band's band_valid to a phase error under 20 ps (the filter sits at
    # the preset through either, so the release starts from the same state). The same again with
    # the detector's offset at +10 and -10 ps. Then race 256 with the target in the middle of
    # each end band.
    # The pull range covers the counted race's resolution, or the phase race's with its bias where
    # that is wider, so the runs at its ends hold for every race mode.
    budget = max(RESOLUTION, (figures["race_resolution_mhz"] + abs(figures["race_bias_mhz"])) * 1e6)
    ends, step = pull_range(tuning, band, tuning["at_preset"][band], resolution=budget)
    references = review_references(tuning["at_preset"], band, step, resolution=budget)
    try:
        search_pull = searched_pull(text, figures["race_resolution_mhz"], figures["race_bias_mhz"], step / 1e6)
    except MeasurementError as error:
        failures.append(str(error))
        search_pull = None
    held = [f"+override={band}"]
    offsets = {"own": [], **{name: [f"+static_error_s={value:.6e}"] for name, value in STATIC_ERRORS.items()}}
    runs = {}
    for offset, knob in offsets.items():
        prefix = "" if offset == "own" else f"offset_{offset}_"
        if offset != "own":
            runs[("cold", offset, "nominal", None)] = ("cold_start_tb", plusargs + knob, f"cold_start_{prefix}nominal")
        for phase in RELOCK_PHASES:
            runs[("relock", offset, "nominal", phase)] = ("relock_tb", plusargs + knob + [f"+div4_phase={phase}"],
                                                          f"relock_{prefix}{phase:.3f}")
        for case in ("pull_low", "pull_high"):
            reference = f"+ref_hz={references[case]:.6e}"
            runs[("cold", offset, case, None)] = ("cold_start_tb", plusargs + knob + held + [reference],
                                                  f"cold_start_{prefix}{case}")
            for phase in RELOCK_PHASES:
                runs[("relock", offset, case, phase)] = (
                    "relock_tb", plusargs + knob + held + [reference, f"+div4_phase={phase}"],
                    f"relock_{prefix}{case}_{phase:.3f}")
    runs[("runts", "own", "nominal", None)] = (
        "cold_start_tb", plusargs + ["+runt_every=31", "+runt_us=15", "+max_us=80"], "cold_start_runts")
    runs[("counted128", "own", "nominal", None)] = (
        "cold_start_tb", plusargs + ["+race=128"], "cold_start_counted128")
    for case in ("end_high", "end_low"):
        runs[("race256", "own", case, None)] = (
            "cold_start_tb", plusargs + [f"+ref_hz={references[case]:.6e}", "+race=256"], f"cold_start_race256_{case}")
    compile_top(corner, "relock_tb")
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        texts = dict(zip(runs, pool.map(lambda run: kept_run(corner, *run, failures), runs.values())))

    relocks, race256, runts, counted = {}, {}, None, None
    for (kind, offset, case, phase), text in texts.items():
        if text:
            try:
                check_static_error(text, STATIC_ERRORS.get(offset, 0.0), runs[(kind, offset, case, phase)][2])
            except MeasurementError as error:
                failures.append(str(error))
        if kind == "relock":
            relocks[(offset, case, phase)] = last_printed(text, "relock_us")
        elif kind == "runts":
            # recorded only, so a run that never settles is told and voids no judged figure
            try:
                runts = settled_start(text, runs[(kind, offset, case, phase)][2])
            except MeasurementError as error:
                print(f"note: no cold_start_runts_us, because {error}")
        elif kind == "cold" and case == "nominal":
            colds[(offset, case)] = last_printed(text, "cold_start_us")
        elif kind == "cold":
            start, ready = last_printed(text, "cold_start_us"), last_printed(text, "search_us")
            colds[(offset, case)] = None if None in (start, ready) else search + start - ready
        elif kind == "counted128":
            counted = (last_printed(text, "cold_start_us"), last_printed(text, "search_us"))
        else:
            found = re.findall(r"^band = (\d+)$", text, re.MULTILINE)
            race256[case] = (last_printed(text, "cold_start_us"), int(found[-1]) if found else None)

    # linear loop at both ends of the pull range, in the band that the search picked, at the
    # register codes and at the fast-acquisition window's codes
    current = (parameters["pump_up_a"] + parameters["pump_dn_a"]) / 2
    codes = {"": (PUMP_CODE, RESISTOR_CODE), "window": (WINDOW_PUMP_CODE, WINDOW_RESISTOR_CODE)}
    results, loops = {}, {}
    for setting, (pump_code, resistor_code) in codes.items():
        resistance = resistor_code * parameters["r_unit_ohm"] + parameters["r_switch_ohm"]
        for name, (voltage, gain) in ends.items():
            loop = linear.Loop(icp=current * pump_code / PUMP_CODE, r=resistance, c1=parameters["c1_f"],
                               c2=parameters["c2_f"], kvco=gain, n=DIVIDE, delay=LOOP_DELAY, reference=1 / PERIOD,
                               lag_share=parameters["lag_share"], lag_tau=parameters["lag_tau_s"])
            results[(setting, name)] = (linear.bandwidth(loop), linear.peaking_db(loop), voltage, gain)
            if not setting:
                loops[name] = loop

    for name in ("low", "high"):
        print(f"bandwidth_mhz = {results[('', name)][0] / 1e6:.4f}")
    for name in ("low", "high"):
        print(f"peaking_db = {results[('', name)][1]:.3f}")
    worst = {}
    for figure, values in (
            ("cold_start_us", {case: value for (offset, case), value in colds.items() if offset == "own"}),
            ("relock_us", {key: value for key, value in relocks.items() if key[0] == "own"}),
            ("cold_start_offset_us", colds),
            ("relock_offset_us", relocks),
            *[(f"cold_start_offset_{offset}_us", {key: value for key, value in colds.items() if key[0] == offset})
              for offset in STATIC_ERRORS],
            *[(f"relock_offset_{offset}_us", {key: value for key, value in relocks.items() if key[0] == offset})
              for offset in STATIC_ERRORS]):
        try:
            worst[figure] = worst_time(values, figure)
        except MeasurementError as error:
            failures.append(str(error))
    for figure in ("cold_start_us", "relock_us", "cold_start_offset_us", "relock_offset_us"):
        if figure in worst:
            print(f"{figure} = {worst[figure]:.4g}")
    try:
        loop_noise.report(corner, noise_runs.result(), loops, parameters, figures["lock_power_mw"])
    except (SimulationError, ValueError) as error:
        failures.append(f"noise budget: {error}")
    noise_thread.shutdown()
    cases = ("nominal", "pull_low", "pull_high")
    summary = {
        "bandwidth_low_mhz": results[("", "low")][0] / 1e6,
        "bandwidth_high_mhz": results[("", "high")][0] / 1e6,
        "peaking_low_db": results[("", "low")][1],
        "peaking_high_db": results[("", "high")][1],
        "bandwidth_window_low_mhz": results[("window", "low")][0] / 1e6,
        "bandwidth_window_high_mhz": results[("window", "high")][0] / 1e6,
        "peaking_window_low_db": results[("window", "low")][1],
        "peaking_window_high_db": results[("window", "high")][1],
        "kvco_low_mhz_per_v": results[("", "low")][3] / 1e6,
        "kvco_high_mhz_per_v": results[("", "high")][3] / 1e6,
        "pull_low_v": results[("", "low")][2],
        "pull_high_v": results[("", "high")][2],
        "band_step_mhz": step / 1e6,
        "search_band": band,
        "search_us": search,
        **({"search_pull_mhz": search_pull} if search_pull is not None else {}),
        **timeline,
        **{f"cold_start_{case}_us": colds[("own", case)] for case in cases if colds.get(("own", case)) is not None},
        **{f"reference_{case}_mhz": value / 1e6 for case, value in references.items()},
        **{f"relock_{case}_us": max(relocks[("own", case, phase)] for phase in RELOCK_PHASES)
           for case in cases if None not in (relocks[("own", case, phase)] for phase in RELOCK_PHASES)},
        **{f"relock_phase_{phase * 1000:03.0f}_us": relocks[("own", "nominal", phase)] for phase in RELOCK_PHASES
           if relocks[("own", "nominal", phase)] is not None},
        **{name: worst[name] for offset in STATIC_ERRORS
           for name in (f"cold_start_offset_{offset}_us", f"relock_offset_{offset}_us") if name in worst},
        **{f"cold_start_offset_{offset}_{case}_us": colds[(offset, case)] for offset in STATIC_ERRORS
           for case in cases if colds.get((offset, case)) is not None},
        **{f"relock_offset_{offset}_{case}_us": max(relocks[(offset, case, phase)] for phase in RELOCK_PHASES)
           for offset in STATIC_ERRORS for case in cases
           if None not in (relocks[(offset, case, phase)] for phase in RELOCK_PHASES)},
        **{f"cold_start_race256_{case}_us": value for case, (value, _) in race256.items() if value is not None},
        **{f"band_race256_{case}": chosen for case, (_, chosen) in race256.items() if chosen is not None},
        **({"cold_start_runts_us": runts} if runts is not None else {}),
        **({"cold_start_counted128_us": counted[0], "search_counted128_us": counted[1]}
           if counted is not None and None not in counted else {}),
        **figures,
    }
    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    print(f"model_cpu_s = {cpu_seconds() - started:.1f}")
    print(f"tuning_drift_mhz = {corner.worst_drift() / 1e6:.4g}")
    print("note: tuning_drift_mhz is the largest change of frequency over the read window of any settled oscillator "
          "point of this bench, each started with its varactor gates, bank plates and vctrl servoed to their "
          "settled means; a point past 0.5 MHz fails the bench")
    print("note: bandwidth_mhz and peaking_db come from the linear loop model (first the low end of the pull "
          "range, then the high end), with Kvco from the tuning table in the band that the model's search picked "
          "and Icp, R, C1 and C2 with the oscillator's input from the block simulations at this corner, with the loop budget's 2 ns of loop delay "
          "and the oscillator's lag (lag_share of Kvco through lag_tau_ns)")
    print("note: cold_start_us and relock_us come from the real-number model with the control logic in Icarus, "
          "each the worst over three references (80 MHz, and the target at the low and at the high end of the pull "
          f"range of the band searched at 80 MHz), relock_us also over {len(RELOCK_PHASES)} phases of the 640 MHz "
          "clock at the release; at the pull-range ends the band is held by the override register and "
          "cold_start_pull_*_us is the 80 MHz search time plus the held run's time from band_valid to lock")
    print("note: cold_start_race256_*_us are cold starts with the counted race of 256 cycles and the target in the "
          "middle of the highest (end_high, code 0) and lowest (end_low, code 15) band, from the model; they are "
          "recorded, and the cold-start row is judged at the reset race mode, the phase race")
    print(f"note: the pull range of the searched band runs from {budget / 1e6:.2f} MHz above its frequency at vcal "
          "to one band step plus as much below it: the counted race's 20 MHz, or race_resolution_mhz plus "
          "|race_bias_mhz| where that is more, and the runs at pull_low and pull_high and the linear loop take its ends")
    print("note: search_pull_mhz is the band that the 80 MHz search left, its frequency at vcal less the target, which "
          "must lie in [-race_resolution_mhz - |race_bias_mhz|, band_step_mhz + race_resolution_mhz + |race_bias_mhz|]. "
          "cold_start_counted128_us and search_counted128_us are the same cold start with the counted race of 128 "
          "cycles, recorded and not judged")
    print("note: cold_start_runts_us is an 80 MHz cold start from the model with a runt pulse (0.5 ns, 3 ns into "
          "the low half) every 31 reference cycles for the first 15 us, to the start of the final run under 20 ps; "
          "the lock watchdog replaces a band that the search under runts left out of reach. It is recorded, not judged")
    print("note: c2_f in the model parameters and in the linear loop is c2_filter_pf plus vco_input_pf, the "
          "transistor oscillator's control input at the lock voltage, from the charge that each control step draws")
    print("note: lock_power_mw is the supply power in lock from this corner's block currents: supply_oscillator_ma "
          "is the mean over the read window of a settled point at the lock voltage in the searched band (bias cell, "
          "oscillator, both dividers and the output buffer), and supply_pump_ma, supply_filter_ma and "
          "supply_detector_ma are static currents from one operating point (pump enabled with UP and DN off and "
          "its output at the lock voltage, filter at the reset resistor code, detector with ref and fb low). It "
          "leaves out the control logic and the switching of the detector and the divide-by-8 beyond what the "
          "oscillator point contains; loop.power_mw is the whole IP's from the transistor loop")
    print("note: detector_offset_ps is fb - ref at zero net pump charge per cycle, from open-loop runs of the "
          "transistor detector, pump and filter at the lock voltage without mismatch, and the model's loop settles there")
    print("note: cold_start_offset_us and relock_offset_us are the worst of the runs above and of the same runs with "
          "the model's static_error_s at +10 ps and at -10 ps, where the settled loop sits in place of the measured "
          "detector offset; cold_start_offset_*_us and relock_offset_*_us give each sign")
    print("note: the timeline_*_us figures are the 80 MHz cold start read from the logic, in us from reset release: "
          "the end of bias settling, the opening and closing of band_search's gate for each race, pump_en and the "
          "start of the final run under 20 ps; acquisition_us runs from pump_en to that start, and race_reruns "
          "counts races at the same trial band as the race before")
    print(f"note: bandwidth_window_*_mhz and peaking_window_*_db are the linear loop at the fast-acquisition codes "
          f"(pump {WINDOW_PUMP_CODE}, resistor {WINDOW_RESISTOR_CODE}), with the pump current scaled from the code "
          f"{PUMP_CODE} measurement; no row judges them")
    if failures:
        raise SimulationError(f"{len(failures)} failures in {1 + len(runs)} model runs: " + " | ".join(failures))

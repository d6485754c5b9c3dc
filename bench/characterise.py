#!/usr/bin/env python3
"""ALRIC command benches, run by signoff once per corner: characterise.py oscillator|loop|detector|pump|model|logic|divider|flow."""

import concurrent.futures
import math
import pathlib
import sys
import time
from typing import NamedTuple

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from measure import (  # noqa: E402
    MeasurementError, crossings, duty_pct, edges_per_cycle, error_before, frequency, lock_wander, phase_errors,
    read_wrdata, swing_ratio,
)
from simulation import Corner, SimulationError, code_bits  # noqa: E402
from tuning import band_figures, crossing_voltage, gain_at, search_band  # noqa: E402

TARGET = 2.56e9
REFERENCE = 80e6
PERIOD = 1 / REFERENCE
RACE_LENGTH = 128
RESOLUTION = TARGET / RACE_LENGTH
CONTROL_MARGIN = 0.4
STEP = 7.8e-12

DIVIDE = 32
PUMP_CODE = 38
RESISTOR_CODE = 16
PUMP_BITS = 6
RESISTOR_BITS = 5
CODE_EDGE = 100e-12

# Loop start: divider and detector released on the reference grid, fb late on its first compared edge
GRID_START = 5e-9
RELEASED = GRID_START + 3 * PERIOD
START_ERROR = 1.2e-9
SMALL_ERROR = 0.2e-9
LOOP_RUN = 5.5e-6
SETTLING_STEP = 100e-12
CHECK_CYCLES = 10
LOCK_WINDOW = 40
AFTER_WINDOW = 20


class CodeSchedule(NamedTuple):
    """Pump and resistor codes of a loop run: `window` for `cycles` reference cycles from the
    detector's release, then `after` from the falling reference edge that ends them."""
    cycles: int
    window: tuple
    after: tuple


STATIC_CODES = CodeSchedule(0, (PUMP_CODE, RESISTOR_CODE), (PUMP_CODE, RESISTOR_CODE))
# Fast acquisition as the logic runs it at reset: codes 63 and 13 from the detector's release,
# back on the falling edge 81 periods later, 80 cycles after the pump's enable, with the
# detector quiet by then.
ACQUISITION = CodeSchedule(81, (63, 13), (PUMP_CODE, RESISTOR_CODE))


def oscillator_stages(band):
    """Oscillator with its coil, bias, dividers, output buffer and their loads, vctrl left open."""
    return [
        "Xbias vdd 0 hi ib_cp ib_vco ib_div ib_buf vcal bias",
        f"Xvco vdd 0 vctrl {code_bits(band, 4)} ib_vco lp ln lct vco",
        "Xcoil lp ln lct 0 coil",
        "Xdiv4 vdd 0 lp ln ib_div div4p div4n cml_div4",
        "Xdiv8 vdd 0 div4p div4n hi fb tspc_div8",
        "Xout vdd 0 lp ln ib_buf out outbuf",
        "Cload out 0 100f",
        "Xfb_load fb 0 0 vbench vbench fb_next sky130_fd_sc_hd__buf_2",
        "* pump reference input stands in for the charge pump",
        "Xcp_mirror ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    ]


def oscillator_lines(corner, band, control, tail):
    """Oscillator with its coil, bias, dividers and output buffer, control voltage fixed."""
    lines = corner.prelude(f"oscillator, band {band}, vctrl {control}")
    lines += oscillator_stages(band)
    lines += [
        "* control node: source through the filter's own resistance and capacitance",
        ("Rcontrol vcal vctrl 14.4k" if control is None else f"Vcontrol control 0 {control}\nRcontrol control vctrl 14.4k"),
        "Ccontrol vctrl 0 1.3p",
        ".ic v(lp)=0.9 v(ln)=0.3",
        f".tran {STEP} {tail} 0 {STEP}",
        ".save v(lp) v(ln) v(out) v(vcal) v(vctrl)",
    ]
    return lines


def run_oscillator(corner, band, control, tail=14e-9, name=None):
    """Frequency of one band at one control voltage (None: vctrl held at vcal)."""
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
    steady = t >= tail - 6e-9
    differential = wave["lp"][steady] - wave["ln"][steady]
    result = {
        "frequency": frequency(t[steady], differential, 0.0, 12),
        "vcal": float(np.mean(wave["vcal"][steady])),
        "vctrl": float(np.mean(wave["vctrl"][steady])),
        "t": t[steady],
        "out": wave["out"][steady],
    }
    return result


def control_points(vdd):
    top = vdd - CONTROL_MARGIN
    points = list(np.arange(CONTROL_MARGIN, top - 1e-6, 0.05)) + [top]
    return [round(float(point), 4) for point in points]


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


def oscillator():
    corner = Corner()
    band, found = find_band(corner)
    vcal = found[band]["vcal"]
    step_voltages = control_points(corner.vdd)

    # the searched band's curve and every other band at both ends, three runs at a time
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        curve_runs = [pool.submit(run_oscillator, corner, band, voltage) for voltage in step_voltages]
        end_runs = {(code, end): pool.submit(run_oscillator, corner, code, step_voltages[end])
                    for code in range(16) if code != band for end in (0, -1)}
        curve = [run.result()["frequency"] for run in curve_runs]
        low = [curve[0] if code == band else end_runs[(code, 0)].result()["frequency"] for code in range(16)]
        high = [curve[-1] if code == band else end_runs[(code, -1)].result()["frequency"] for code in range(16)]
    fmin, fmax, overlap, span = band_figures(low, high)

    # pull range: from one resolution above the band's frequency at vcal to one step plus one resolution below
    at_vcal = found[band]["frequency"]
    band_step = float(np.mean(np.array(high[:-1]) - np.array(high[1:])))
    pull_top = at_vcal + RESOLUTION
    pull_bottom = at_vcal - band_step - RESOLUTION
    lock_voltage = crossing_voltage(step_voltages, curve, TARGET)
    figures = {
        "fmin_ghz": fmin / 1e9,
        "fmax_ghz": fmax / 1e9,
        "overlap_ratio": overlap,
        "lock_band": band,
        "vcal_v": vcal,
        "lock_vctrl_v": lock_voltage,
        "band_step_mhz": band_step / 1e6,
        "span_min_mhz": float(span.min()) / 1e6,
        "margin_low_mhz": (pull_bottom - curve[0]) / 1e6,
        "margin_high_mhz": (curve[-1] - pull_top) / 1e6,
    }
    for label, target in (("low", pull_bottom), ("high", pull_top)):
        try:
            voltage = crossing_voltage(step_voltages, curve, target)
            figures[f"kvco_{label}_mhz_per_v"] = gain_at(step_voltages, curve, voltage) / 1e6
        except MeasurementError as error:
            print(f"note: Kvco at the {label} end of the pull range: {error}")

    # the searched band after the chip moves to the other temperature extreme
    for temperature in (-40, 125):
        if abs(temperature - corner.temperature) < 1:
            continue
        moved = corner.at_temperature(temperature)
        bottom = run_oscillator(moved, band, step_voltages[0], name=f"drift_{temperature}_low")["frequency"]
        top = run_oscillator(moved, band, step_voltages[-1], name=f"drift_{temperature}_high")["frequency"]
        margin = min(TARGET - bottom, top - TARGET) / 1e6
        if margin < figures.get("drift_margin_mhz", np.inf):
            figures["drift_margin_mhz"] = margin
            figures["drift_temperature_c"] = temperature
        corner.cpu += moved.cpu

    # output clock at the lock point
    locked = run_oscillator(corner, band, lock_voltage, tail=20e-9, name="osc_output")
    figures["out_swing_ratio"] = swing_ratio(locked["out"], corner.vdd)
    figures["out_duty_pct"] = duty_pct(locked["t"], locked["out"], corner.vdd / 2)
    figures["oscillator_cpu_s"] = corner.cpu

    with open(corner.folder / "tuning.csv", "w") as stream:
        stream.write("band,vctrl_v,frequency_hz\n")
        for code in range(16):
            stream.write(f"{code},{step_voltages[0]},{low[code]}\n{code},{step_voltages[-1]},{high[code]}\n")
        for voltage, value in zip(step_voltages, curve):
            stream.write(f"{band},{voltage},{value}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def lock_point(corner):
    """Band that the search picks, vcal, and the band's tuning curve around its lock voltage."""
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

    # curve for the fitted oscillator, 0.25 V either side of the lock voltage, three runs at a
    # time because the settling run waits for it
    wanted = [round(preset + 0.05 * step, 4) for step in range(-5, 6)]
    wanted = [voltage for voltage in wanted if not any(abs(voltage - known) < 0.02 for known in points)]
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        for voltage, point in zip(wanted, pool.map(lambda voltage: run_oscillator(corner, band, voltage), wanted)):
            points[voltage] = point["frequency"]
    voltages = sorted(points)
    return band, vcal, preset, voltages, [points[v] for v in voltages]


def release_lines(corner, shift, released):
    """Reference, divider and detector releases on the reference grid; shift moves the reference alone."""
    first = GRID_START + shift
    detector = released + PERIOD / 2
    return [
        f"Vref ref_source 0 PULSE(0 {corner.vdd} {first - 50e-12:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})",
        "Xref_buffer ref_source 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2",
        f"Vdiv_release div_source 0 PWL(0 0 {released - 50e-12:.6e} 0 {released + 50e-12:.6e} {corner.vdd})",
        "Xdiv_buffer div_source 0 0 vbench vbench div_rst_n sky130_fd_sc_hd__buf_2",
        f"Vpfd_release pfd_source 0 PWL(0 {corner.vdd} {detector - 50e-12:.6e} {corner.vdd} {detector + 50e-12:.6e} 0)",
        "Xpfd_buffer pfd_source 0 0 vbench vbench pfd_rst sky130_fd_sc_hd__buf_2",
    ]


def checked_schedule(schedule):
    """A code schedule as plain integers, or an error for one that the blocks cannot take."""
    def whole(value):
        return isinstance(value, (int, np.integer)) and not isinstance(value, bool)

    try:
        cycles, window, after = schedule
        pairs = [tuple(window), tuple(after)]
    except (TypeError, ValueError):
        raise MeasurementError(f"{schedule!r} is not a code schedule (cycles, window codes, codes after)") from None
    if not whole(cycles) or cycles < 0:
        raise MeasurementError(f"the window must last a whole number of reference cycles, got {cycles!r}")
    for pair in pairs:
        if len(pair) != 2 or not all(whole(code) for code in pair):
            raise MeasurementError(f"{pair!r} is not a pump and a resistor code")
        if not (0 <= pair[0] < 2 ** PUMP_BITS and 0 <= pair[1] < 2 ** RESISTOR_BITS):
            raise MeasurementError(f"codes {pair} do not fit {PUMP_BITS} pump and {RESISTOR_BITS} resistor bits")
    return CodeSchedule(int(cycles), tuple(int(code) for code in pairs[0]), tuple(int(code) for code in pairs[1]))


def switch_back(schedule, released=RELEASED):
    """The falling reference edge where the codes leave the window, counted from the detector's release."""
    return released + PERIOD / 2 + checked_schedule(schedule).cycles * PERIOD


def code_lines(schedule, vdd, released=RELEASED):
    """Pump and resistor code bits through kit buffers, switched by sources with 100 ps edges.

    Returns the deck lines and the pump's and the filter's code nets, least significant bit first.
    A bit that holds its level stays on a tie cell. Every filter bit that switches has its own
    buffer, because the skew between those bits sets the charge that the switch puts on C1 and
    C2. The pump's switching bits share one buffer for each direction, since the pump's own code
    change moves neither vctrl nor vc1 and a buffer for every bit made the settling run about
    17 % slower.
    """
    schedule = checked_schedule(schedule)
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"supply must be a positive voltage, got {vdd!r}")
    when = switch_back(schedule, released)
    lines = []
    nets = []
    for index, (name, bits, shared) in enumerate((("icp", PUMP_BITS, True), ("rsel", RESISTOR_BITS, False))):
        names = []
        for bit in range(bits):
            first, last = (bool((pair[index] >> bit) & 1) for pair in (schedule.window, schedule.after))
            if first == last:
                names.append("hi" if first else "lo")
                continue
            net = f"{name}_{'falling' if first else 'rising'}" if shared else f"{name}{bit}"
            if not any(line.startswith(f"X{net}_buffer ") for line in lines):
                start, end = (vdd, 0.0) if first else (0.0, vdd)
                lines += [
                    f"V{net}_source {net}_source 0 PWL(0 {start} {when - CODE_EDGE / 2:.6e} {start} "
                    f"{when + CODE_EDGE / 2:.6e} {end})",
                    f"X{net}_buffer {net}_source 0 0 vbench vbench {net} sky130_fd_sc_hd__buf_2",
                ]
            names.append(net)
        nets.append(" ".join(names))
    return lines, nets[0], nets[1]


def vector(name):
    return "i(vdd)" if name == "vdd" else f"v({name})"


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


def transistor_loop(corner, label, band, preset, shift, stop, save, schedule=STATIC_CODES):
    """Whole loop on transistors, started from a preset control voltage, with the codes of
    `schedule` switched on the shifted reference."""
    drivers, pump, resistor = code_lines(schedule, corner.vdd, RELEASED + shift)
    lines = corner.prelude("closed loop on transistors", top=True)
    lines += release_lines(corner, shift, RELEASED)
    lines += drivers
    lines += [
        f"Xalric vdd 0 ref lp ln lct out fb vctrl hi {code_bits(band, 4)} {pump} "
        f"{resistor} lo hi div_rst_n pfd_rst wide alric",
        "Xcoil lp ln lct 0 coil",
        "Cload out 0 100f",
        f".ic v(vctrl)={preset:.4f} v(xalric.vc1)={preset:.4f} v(lp)=0.9 v(ln)=0.3",
        f".tran {STEP} {stop:.6e} 0 {STEP}",
    ]
    return finish(corner, label, lines, save)


def settling_loop(corner, voltages, frequencies, preset, load, stop=LOOP_RUN, label="loop_settling",
                  schedule=ACQUISITION):
    """Detector, pump, filter and bias on transistors around an oscillator and divider fitted to
    the transistor oscillator's tuning curve at this corner, with the codes of `schedule`.

    The fitted divider is a phase integrator: its excess phase in fb cycles is the integral of
    (f - 2.56 GHz) / 32, so the node stays small and keeps its accuracy over the whole run.
    """
    table = ", ".join(f"{v:.4f}, {f / 1e9:.6f}" for v, f in zip(voltages, frequencies))
    offset = ((GRID_START + START_ERROR) * REFERENCE) % 1.0
    drivers, pump, resistor = code_lines(schedule, corner.vdd)
    lines = corner.prelude("settling run, fitted oscillator and divider")
    lines += release_lines(corner, 0.0, RELEASED)
    lines += drivers
    lines += [
        "Xbias vdd 0 hi ib_cp ib_vco ib_div ib_buf vcal bias",
        "Xpfd vdd 0 ref fb pfd_rst up upb dn dnb hold wide pfd",
        f"Xpump vdd 0 up upb dn dnb hi hold {pump} ib_cp vctrl vc1 chargepump",
        f"Xfilter vdd 0 vctrl vc1 vcal {resistor} lo loopfilter",
        "* mirror inputs of the blocks that are not simulated here",
    ]
    for pin in ("ib_vco", "ib_div", "ib_buf"):
        lines.append(f"X{pin}_load {pin} {pin} vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58")
    lines += [
        "* Bench capacitor in place of the oscillator's control input, which loads vctrl with its",
        "* varactor wells. The fitted oscillator draws no current of its own.",
        f"Cvco_input vctrl 0 {load:.4e}",
        f"Bfrequency frequency 0 V = pwl(v(vctrl), {table})",
        f"Bphase 0 phase I = (v(frequency) - {TARGET / 1e9}) * {1e9 / DIVIDE}",
        "Cphase phase 0 1",
        f"Bdivider fb_wave 0 V = {corner.vdd / 2} * (1 + sin(2 * pi * ({REFERENCE} * time + v(phase) - {offset:.6f})))",
        "Xfb_buffer fb_wave 0 0 vbench vbench fb sky130_fd_sc_hd__buf_2",
        f".ic v(vctrl)={preset:.4f} v(vc1)={preset:.4f} v(phase)=0",
        "* At the default trtol the 100 ps step lets the trapezoid rule add about 3 fC to every",
        "* pump pulse, which shows as 25 ps of static phase error. trtol = 1 removes it.",
        ".option trtol=1",
        f".tran 10p {stop:.6e} 0 {SETTLING_STEP}",
    ]
    return finish(corner, label, lines, ["ref", "fb", "vctrl", "vc1", "phase"])


def settling_part(corner, band, preset, voltages, frequencies, load, schedule=ACQUISITION):
    """Settling run, its phase and control records, and the model started alike."""
    import models

    half = corner.vdd / 2
    t, wave, settling_cpu = settling_loop(corner, voltages, frequencies, preset, load, schedule=schedule)
    ref_edges = crossings(t, wave["ref"], half, "rise")
    compared = ref_edges[ref_edges > RELEASED + PERIOD / 2]
    fb_edges = crossings(t, wave["fb"], half, "rise")
    errors = phase_errors(compared, fb_edges)
    with open(corner.folder / "phase.csv", "w") as stream:
        stream.write("t_s,phase_error_s\n")
        for when, error in zip(compared, errors):
            stream.write(f"{when:.6e},{error:.6e}\n")
    decimate = max(1, t.size // 4000)
    with open(corner.folder / "control.csv", "w") as stream:
        stream.write("t_s,vctrl_v,vc1_v\n")
        for index in range(0, t.size, decimate):
            stream.write(f"{t[index]:.6e},{wave['vctrl'][index]:.5f},{wave['vc1'][index]:.5f}\n")

    settled = models.phase_record(compared, fb_edges)
    model = models.step_error(corner, band, preset, voltages, frequencies, *settled, schedule, load)
    switched = switch_back(schedule)
    return {
        "errors": errors,
        "settled": settled,
        "model_error": models.model_error_pct(settled, model, errors[0]),
        "window_error": models.model_error_pct(settled, model, errors[0], until=switched + AFTER_WINDOW * PERIOD),
        "switch_error": error_before(*settled, switched),
        "cpu": settling_cpu,
    }


def pump_lines(corner, lock_voltage, codes):
    """Pump with UP on and with DN on at each code, its output held at the lock voltage."""
    import models

    lines = corner.prelude("pump currents by code")
    lines.append(f"Vlock lock 0 {lock_voltage:.4f}")
    meters = []
    for code in codes:
        for direction in ("up", "dn"):
            name = f"{direction}{code}"
            bias, outputs, _ = models.bias_lines(name)
            up, dn = ("hi", "lo") if direction == "up" else ("lo", "hi")
            upb, dnb = ("lo" if up == "hi" else "hi"), ("lo" if dn == "hi" else "hi")
            lines += bias
            lines += [
                f"Vmeter_{name} lock vctrl_{name} 0",
                f"Xpump_{name} vdd 0 {up} {upb} {dn} {dnb} hi lo {code_bits(code, PUMP_BITS)} {outputs['ib_cp']} "
                f"vctrl_{name} vc1_{name} chargepump",
                f"Rtie_{name} vc1_{name} vctrl_{name} 1",
            ]
            meters.append(f"Vmeter_{name}")
    return lines, meters


def pump_currents(corner, lock_voltage, codes):
    """UP and DN currents into vctrl at each code, in A, from one operating point."""
    lines, meters = pump_lines(corner, lock_voltage, codes)
    data = corner.folder / "pump_codes.txt"
    data.unlink(missing_ok=True)
    lines += [
        ".control", "op",
        "echo " + " ".join(f"$&i({meter})" for meter in meters) + f" > {data.name}",
        ".endc",
    ]
    corner.simulate("pump_codes", lines)
    fields = data.read_text().split() if data.exists() else []
    if len(fields) != len(meters):
        raise MeasurementError(f"{data.name}: expected {len(meters)} currents, read {fields!r}")
    try:
        # a meter's current flows from the lock source into the pump's output
        values = [-float(field) for field in fields]
    except ValueError:
        raise MeasurementError(f"{data.name}: not currents: {fields!r}") from None
    return {(code, direction): value for (code, direction), value in
            zip([(code, direction) for code in codes for direction in ("up", "dn")], values)}


def pump_code_figures(currents, high, low):
    """Currents at two codes (A into vctrl, UP positive) as printed figures: both currents in uA,
    the ratio of each at `high` to its value at `low`, and UP over DN at each code."""
    figures = {}
    for code in (high, low):
        try:
            up, dn = float(currents[(code, "up")]), -float(currents[(code, "dn")])
        except (KeyError, TypeError, ValueError):
            raise MeasurementError(f"no UP and DN current at pump code {code}") from None
        if not (math.isfinite(up) and math.isfinite(dn)) or up <= 0 or dn <= 0:
            raise MeasurementError(f"pump code {code}: UP gives {up:.3e} A and DN {-dn:.3e} A into vctrl")
        figures[f"pump_up_{code}_ua"] = up * 1e6
        figures[f"pump_dn_{code}_ua"] = dn * 1e6
        figures[f"pump_mismatch_{code}_pct"] = (up / dn - 1) * 100
    for direction in ("up", "dn"):
        figures[f"pump_{direction}_ratio_{high}_{low}"] = (figures[f"pump_{direction}_{high}_ua"]
                                                           / figures[f"pump_{direction}_{low}_ua"])
    return figures


def release_part(corner, band, preset):
    """The first fb edge after the divider's release on transistors, and the oscillator's offset before it."""
    half = corner.vdd / 2
    stop = RELEASED + PERIOD + 2e-9
    t, wave, _ = transistor_loop(corner, "loop_release", band, preset, 0.0, stop, ["ref", "fb", "lp", "ln"])
    fb_edges = crossings(t, wave["fb"], half, "rise")
    fb_edges = fb_edges[fb_edges > RELEASED]
    if fb_edges.size == 0:
        raise MeasurementError("no fb edge after the divider's release")
    ref_edges = crossings(t, wave["ref"], half, "rise")
    release_offset = fb_edges[0] - ref_edges[np.argmin(np.abs(ref_edges - fb_edges[0]))]
    free = (t > RELEASED - 15e-9) & (t < RELEASED)
    return release_offset, frequency(t[free], wave["lp"][free] - wave["ln"][free], 0.0, 20) - TARGET


def transistor_part(corner, band, preset, release_offset):
    """Ten cycles of every block on transistors, started near lock."""
    half = corner.vdd / 2
    stop = RELEASED + (CHECK_CYCLES + 1.5) * PERIOD
    t, wave, check_cpu = transistor_loop(corner, "loop_transistor", band, preset, release_offset - SMALL_ERROR, stop,
                                         ["ref", "fb", "out", "xalric.vc1", "vdd"])
    ref_edges = crossings(t, wave["ref"], half, "rise")
    compared = ref_edges[ref_edges > RELEASED + PERIOD / 2]
    fb_edges = crossings(t, wave["fb"], half, "rise")
    check_errors = phase_errors(compared, fb_edges)
    # Output edges are counted in every fb period. Near lock an output edge sits within a few
    # ps of a reference edge, so a count per reference period reads 33 and 31 as it crosses.
    counts = edges_per_cycle(crossings(t, wave["out"], half, "rise"), fb_edges[fb_edges > RELEASED])
    first = np.searchsorted(t, compared[0])
    correction = float(wave["xalric.vc1"][-1] - wave["xalric.vc1"][first])
    window = t >= compared[-6]
    power = -float(np.trapezoid(wave["vdd"][window], t[window]) / (t[window][-1] - t[window][0])) * corner.vdd
    return {"check_errors": check_errors, "counts": counts, "correction": correction, "power": power,
            "simulated": t[-1], "cpu": check_cpu}


def loop():
    import loop_whole
    whole = loop_whole.requested()
    corner = Corner()
    import detector

    band, vcal, preset, voltages, frequencies = lock_point(corner)

    # control input's load at the lock voltage
    load = detector.operating_point(corner, band, preset)["load"]
    print(f"vco_input_pf = {load * 1e12:.6g}")

    # The settling run and the transistor runs need nothing from each other, so they run side by
    # side, one ngspice process each, to keep the bench's wall time inside CI's hour.
    # A whole run takes the settling run's start error from a short settling run of its own, so
    # that it need not wait for the long one. The pump's operating point at both codes runs before
    # the ten-cycle run starts, to keep to three ngspice processes.
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        settling = pool.submit(settling_part, corner, band, preset, voltages, frequencies, load)
        release_offset, start_offset = release_part(corner, band, preset)
        lock_voltage = crossing_voltage(voltages, frequencies, TARGET)
        currents = pump_currents(corner, lock_voltage, (ACQUISITION.window[0], ACQUISITION.after[0]))
        transistor = pool.submit(transistor_part, corner, band, preset, release_offset)
        if whole:
            def whole_part():
                t, wave, _ = settling_loop(corner, voltages, frequencies, preset, load,
                                           stop=RELEASED + 2.5 * PERIOD, label="loop_settling_start")
                ref_edges = crossings(t, wave["ref"], corner.vdd / 2, "rise")
                start = phase_errors(ref_edges[ref_edges > RELEASED + PERIOD / 2],
                                     crossings(t, wave["fb"], corner.vdd / 2, "rise"))[0]
                return loop_whole.run(corner, band, preset, release_offset, lambda: settling.result()["settled"],
                                      *whole, start_error=start)
            whole_run = pool.submit(whole_part)
        settled, checked = settling.result(), transistor.result()

    errors, check_errors, counts = settled["errors"], checked["check_errors"], checked["counts"]
    print(f"model_error_pct = {settled['model_error']:.4g}")
    print("note: model_error_pct is the largest gap per cycle between the settling run and the real-number model "
          "started alike (step_tb), as a share of the start error, both with vco_input_pf on vctrl beside the filter's C2")
    window_figures = {
        "model_error_window_pct": settled["window_error"],
        "switch_back_error_ps": settled["switch_error"] * 1e12,
        "window_cycles": ACQUISITION.cycles,
        "switch_back_ns": switch_back(ACQUISITION) * 1e9,
        **pump_code_figures(currents, ACQUISITION.window[0], ACQUISITION.after[0]),
        "pump_lock_vctrl_v": lock_voltage,
    }
    for name, value in window_figures.items():
        print(f"{name} = {value:.6g}")
    print(f"note: both runs hold pump code {ACQUISITION.window[0]} and resistor code {ACQUISITION.window[1]} for "
          f"{ACQUISITION.cycles} reference cycles from the detector's release and switch to {ACQUISITION.after[0]} and "
          f"{ACQUISITION.after[1]} on the falling reference edge at switch_back_ns. model_error_window_pct is the "
          f"largest gap per cycle over the window and the {AFTER_WINDOW} cycles after it, and switch_back_error_ps the "
          "settling run's phase error on the last reference edge before the switch")
    print("note: pump_* are the pump's UP and DN currents into vctrl held at pump_lock_vctrl_v, at each code from one "
          "operating point with the other way off, and the ratio of each between the two codes")
    figures = {
        "lock_wander_ps": lock_wander(errors, LOCK_WINDOW) * 1e12,
        "start_error_ps": errors[0] * 1e12,
        "power_mw": checked["power"] * 1e3,
        "out_edges_min": float(np.min(counts)),
        "out_edges_max": float(np.max(counts)),
        "check_start_error_ps": check_errors[0] * 1e12,
        "check_vc1_change_mv": checked["correction"] * 1e3,
        "lock_band": band,
        "vcal_v": vcal,
        "preset_v": preset,
        "start_offset_mhz": start_offset / 1e6,
        "settling_run_us": LOOP_RUN * 1e6,
        "settling_cpu_s": settled["cpu"],
        "check_run_ns": (checked["simulated"] - RELEASED) * 1e9,
        "check_cpu_s": checked["cpu"],
        "transistor_loop_estimate_min": checked["cpu"] / checked["simulated"] * LOOP_RUN / 60,
        "bench_cpu_s": corner.cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: lock_wander_ps and start_error_ps come from the settling run: detector, pump, filter and bias on "
          "transistors, oscillator and dividers behavioural, fitted to the transistor oscillator's tuning curve at "
          "this corner, with a capacitor of vco_input_pf for its control input")
    print("note: power_mw, out_edges_* and check_* come from the run of every block on transistors, started near lock")

    # the ten-cycle transistor run must count 32 and correct its error the right way
    if np.any(counts != DIVIDE):
        raise MeasurementError(f"the transistor loop gave {counts.tolist()} output edges per fb period")
    if abs(check_errors[0]) < 50e-12 or np.sign(checked["correction"]) != np.sign(check_errors[0]):
        raise MeasurementError(f"the transistor loop started {check_errors[0] * 1e12:.0f} ps off and moved vc1 by "
                               f"{checked['correction'] * 1e3:.2f} mV, which is not a correction of the right sign")

    # whole loop on transistors from the settling run's start
    if whole:
        whole_run.result()


def bench_module(name):
    """Bench kept in a module of its own, imported only when it runs."""
    def run():
        __import__(name).run()
    return run


def main(argv):
    benches = {
        "oscillator": oscillator,
        "loop": loop,
        "detector": bench_module("detector"),
        "pump": bench_module("pump"),
        "model": bench_module("models"),
        "logic": bench_module("logic"),
        "divider": bench_module("divider"),
        "flow": bench_module("flow"),
    }
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: characterise.py {'|'.join(benches)}", file=sys.stderr)
        return 2
    started = time.time()
    try:
        benches[argv[1]]()
    except (SimulationError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"note: {argv[1]} took {time.time() - started:.0f} s of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

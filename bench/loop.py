"""Loop bench: the settling run beside the real-number model, every block on transistors near lock,
and under ALRIC_LOOP=whole every block on transistors from the settling run's start."""

import concurrent.futures
import json
import math
import os
import pathlib

import numpy as np

from decks import (
    ACQUISITION, DIVIDE, LOOP_RUN, PERIOD, RELEASED, STATIC_CODES, TARGET, pump_code_lines, settling_loop_lines,
    switch_back, transistor_loop_lines,
)
from measure import (
    MeasurementError, crossings, edges_per_cycle, error_before, frequency, lock_wander, model_error_pct,
    phase_errors, phase_record, read_phase_csv, write_phase_csv,
)
from realnumber import step_error
from runs import DYNAMICS_PARAMETERS, finish, lock_point, operating_point, oscillator_dynamics
from simulation import Corner
from tuning import crossing_voltage

SMALL_ERROR = 0.2e-9
CHECK_CYCLES = 10
LOCK_WINDOW = 40
AFTER_WINDOW = 20
WHOLE_RUN = 3.5e-6


def transistor_loop(corner, label, band, preset, shift, stop, save, schedule=STATIC_CODES):
    return finish(corner, label, transistor_loop_lines(corner, band, preset, shift, stop, schedule), save)


def settling_loop(corner, voltages, frequencies, preset, load, stop=LOOP_RUN, label="loop_settling",
                  schedule=ACQUISITION, dynamics=None):
    lines = settling_loop_lines(corner, voltages, frequencies, preset, load, stop, schedule, dynamics)
    return finish(corner, label, lines, ["ref", "fb", "vctrl", "vc1", "phase"])


def settling_part(corner, band, preset, voltages, frequencies, load, schedule=ACQUISITION, dynamics=None):
    """Settling run, its phase and control records, and the model started alike."""
    half = corner.vdd / 2
    t, wave, settling_cpu = settling_loop(corner, voltages, frequencies, preset, load, schedule=schedule,
                                          dynamics=dynamics)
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

    settled = phase_record(compared, fb_edges)
    model = step_error(corner, band, preset, voltages, frequencies, *settled, schedule, load, dynamics)
    switched = switch_back(schedule)
    return {
        "errors": errors,
        "settled": settled,
        "model_error": model_error_pct(settled, model, errors[0]),
        "window_error": model_error_pct(settled, model, errors[0], until=switched + AFTER_WINDOW * PERIOD),
        "switch_error": error_before(*settled, switched),
        "cpu": settling_cpu,
    }


def pump_currents(corner, lock_voltage, codes):
    """UP and DN currents into vctrl at each code, in A, from one operating point."""
    lines, meters = pump_code_lines(corner, lock_voltage, codes)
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
    # The retime flop and a slow divider put the first fb edge up to about 2 ns late at ss.
    stop = RELEASED + 1.5 * PERIOD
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


# Whole loop on transistors

def requested(environ=os.environ):
    """(run length in s, plumbing run) for ALRIC_LOOP=whole, None without ALRIC_LOOP or for 'compare'."""
    mode = environ.get("ALRIC_LOOP")
    if mode is None or mode == "compare":
        return None
    if mode != "whole":
        raise MeasurementError(f"ALRIC_LOOP={mode!r} is not a mode of the loop bench ('whole' or 'compare')")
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


def whole_source(environ=os.environ):
    """The folder of an earlier whole run for ALRIC_LOOP=compare, from ALRIC_WHOLE_FROM, else None."""
    if environ.get("ALRIC_LOOP") != "compare":
        return None
    text = environ.get("ALRIC_WHOLE_FROM")
    if not text:
        raise MeasurementError("ALRIC_LOOP=compare needs ALRIC_WHOLE_FROM, the folder of an earlier whole run")
    folder = pathlib.Path(text)
    for name in ("whole_start.json", "whole_phase.csv"):
        if not (folder / name).is_file():
            raise MeasurementError(f"{folder / name} is missing")
    return folder


def read_whole_start(folder):
    """The band, preset, shift and length with which an earlier whole run started."""
    try:
        start = json.loads((pathlib.Path(folder) / "whole_start.json").read_text())
        values = {"band": int(start["band"]), **{name: float(start[name]) for name in
                                                 ("preset_v", "shift_s", "start_error_s", "length_s")}}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{folder}/whole_start.json: not a whole run's start ({error})") from None
    if not all(math.isfinite(value) for value in values.values()) or values["length_s"] <= 0:
        raise MeasurementError(f"{folder}/whole_start.json holds a value that is not a finite figure")
    return values


def compare_whole(corner, source, settled):
    """Gaps of this bench's settling run and model from an earlier whole run started alike."""
    start = read_whole_start(source)
    times, errors = read_phase_csv(pathlib.Path(source) / "whole_phase.csv")
    settled_times, settled_errors = _record("settling run", settled)
    model = read_phase_csv(corner.folder / "step_phase.csv")
    window = lock_window(errors.size, False)
    wander, static = lock_figures(errors, window)
    figures = {
        "whole_lock_wander_ps": wander * 1e12,
        "whole_static_error_ps": static * 1e12,
        "whole_start_error_ps": errors[0] * 1e12,
        "whole_settling_gap_pct": gap_pct((times, errors), (settled_times, settled_errors), start["shift_s"]),
        "whole_model_gap_pct": gap_pct((times, errors), model, start["shift_s"]),
        "settling_start_error_ps": settled_errors[0] * 1e12,
        "whole_cycles": errors.size,
        "whole_run_us": start["length_s"] * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"note: whole_* compare this bench's settling run and model, both in the whole run's band {start['band']} "
          f"from its preset {start['preset_v']:.4f} V on this bench's settled curve of that band, with the whole run "
          f"recorded in {source}; its output edges and CPU time are in that run's own log")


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
    return model_error_pct((times - shift, errors),
                                  (other_times[:times.size], other_errors[:times.size]), errors[0])


def lock_window(cycles, plumbing):
    """Cycles a lock window holds: the loop bench's own, shrunk to a third of a plumbing run."""
    if not plumbing:
        return LOCK_WINDOW
    window = min(LOCK_WINDOW, cycles // 3)
    if window < 2:
        raise MeasurementError(f"{cycles} compared cycles, need at least 6 even for a plumbing run")
    return window


def lock_figures(errors, window):
    """Lock figure and static phase error (mean of the last window) of one phase record."""
    errors = np.asarray(errors, dtype=float)
    return lock_wander(errors, window), float(np.mean(errors[-window:]))


def whole_run(corner, band, preset, release_offset, settled, length, plumbing, start_error=None):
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

    # The retime flop releases the divider on a reference edge, so a reference shift moves the first
    # fb edge only within the one 640 MHz period of the release error. A start error outside it
    # cannot be repeated, which a short run shows before the long one is spent.
    half = corner.vdd / 2
    t, wave, _ = transistor_loop(corner, "loop_whole_start", band, preset, shift, RELEASED + 1.5 * PERIOD,
                                 ["ref", "fb"])
    fb_edges = crossings(t, wave["fb"], half, "rise")
    fb_edges = fb_edges[fb_edges > RELEASED]
    ref_edges = crossings(t, wave["ref"], half, "rise")
    if fb_edges.size == 0:
        raise MeasurementError("no fb edge after the divider's release in the whole run's start")
    first = fb_edges[0] - ref_edges[np.argmin(np.abs(ref_edges - fb_edges[0]))]
    if abs(first - start_error) > 50e-12:
        raise MeasurementError(f"the whole run would start at {first * 1e12:.0f} ps against the settling run's "
                               f"{start_error * 1e12:.0f} ps, outside what the retimed release allows")

    # the start, written before the long run so that a later settling run and model can be started alike
    with open(corner.folder / "whole_start.json", "w") as stream:
        json.dump({"band": int(band), "preset_v": float(preset), "release_offset_s": float(release_offset),
                   "start_error_s": float(start_error), "shift_s": float(shift), "length_s": float(length)}, stream)

    t, wave, cpu = transistor_loop(corner, "loop_whole", band, preset, shift, length,
                                                ["ref", "fb", "out"], schedule=ACQUISITION)
    ref_edges = crossings(t, wave["ref"], half, "rise")
    compared = ref_edges[ref_edges > RELEASED + PERIOD / 2]
    times, errors = phase_record(compared, crossings(t, wave["fb"], half, "rise"))
    write_phase_csv(corner.folder / "whole_phase.csv", times, errors)

    # lock and comparisons
    settled_times, settled_errors = _record("settling run", settled() if callable(settled) else settled)
    window = lock_window(errors.size, plumbing)
    wander, static = lock_figures(errors, window)
    model = read_phase_csv(corner.folder / "step_phase.csv")
    fb_edges = crossings(t, wave["fb"], half, "rise")
    released = fb_edges[fb_edges > RELEASED]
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

    if np.any(counts != DIVIDE):
        raise MeasurementError(f"the whole run gave {counts.tolist()} output edges per fb period in its last "
                               f"{window} cycles")


# Bench

def run():
    whole = requested()
    source = whole_source()
    corner = Corner()

    # the oscillator's lag and drift, measured beside the curve's runs since the settling run needs them
    moving = concurrent.futures.ThreadPoolExecutor(1)
    measured = {}

    def on_preset(band, preset):
        measured["dynamics"] = moving.submit(oscillator_dynamics, corner, band, preset, band_change=False)

    # a comparison with an earlier whole run takes its band and preset, whatever the search picks now
    held = None
    if source is not None:
        start = read_whole_start(source)
        held = (start["band"], start["preset_v"])
    band, vcal, preset, voltages, frequencies = lock_point(corner, on_preset, held)

    # control input's load at the lock voltage
    load = operating_point(corner, band, preset)["load"]
    print(f"vco_input_pf = {load * 1e12:.6g}")
    dynamics = measured["dynamics"].result()
    moving.shutdown()
    for name in DYNAMICS_PARAMETERS:
        if name in dynamics:
            print(f"{name} = {dynamics[name]:.6g}")
    print("note: the settling run and the model carry the oscillator's lag and its drift since the start "
          "(start_drift_hz, drift_tau_s, lag_share, lag_tau_s), measured at the preset in the searched band")

    # The settling run and the transistor runs need nothing from each other, so they run side by
    # side, one ngspice process each, to keep the bench's wall time inside CI's hour.
    # A whole run takes the settling run's start error from a short settling run of its own, so
    # that it need not wait for the long one. The pump's operating point at both codes runs before
    # the ten-cycle run starts, to keep to three ngspice processes.
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        settling = pool.submit(settling_part, corner, band, preset, voltages, frequencies, load, dynamics=dynamics)
        release_offset, start_offset = release_part(corner, band, preset)
        lock_voltage = crossing_voltage(voltages, frequencies, TARGET)
        currents = pump_currents(corner, lock_voltage, (ACQUISITION.window[0], ACQUISITION.after[0]))
        transistor = pool.submit(transistor_part, corner, band, preset, release_offset)
        if whole:
            def whole_part():
                t, wave, _ = settling_loop(corner, voltages, frequencies, preset, load,
                                           stop=RELEASED + 2.5 * PERIOD, label="loop_settling_start",
                                           dynamics=dynamics)
                ref_edges = crossings(t, wave["ref"], corner.vdd / 2, "rise")
                start = phase_errors(ref_edges[ref_edges > RELEASED + PERIOD / 2],
                                     crossings(t, wave["fb"], corner.vdd / 2, "rise"))[0]
                return whole_run(corner, band, preset, release_offset, lambda: settling.result()["settled"],
                                      *whole, start_error=start)
            whole_future = pool.submit(whole_part)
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
    print(f"tuning_drift_mhz = {corner.worst_drift() / 1e6:.4g}")
    print("note: tuning_drift_mhz is the largest change of frequency over the read window of any settled oscillator "
          "point of this bench, each started with its varactor gates, bank plates and vctrl servoed to their "
          "settled means; a point past 0.5 MHz fails the bench")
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
        whole_future.result()
    if source is not None:
        compare_whole(corner, source, settled["settled"])

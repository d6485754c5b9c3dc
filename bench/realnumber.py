"""Icarus runs of the real-number model with the logic, and the model's step run started as the
transistor settling run."""

import pathlib
import re
import subprocess

import numpy as np

from decks import TARGET, checked_schedule, switch_back
from measure import MeasurementError, read_phase_csv
from runs import filter_run, pump_run
from simulation import SimulationError, progress
from tuning import crossing_voltage

ROOT = pathlib.Path(__file__).resolve().parents[1]


def model_sources():
    sources = sorted((ROOT / "model").glob("*.sv")) + sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.parent.name == "model" for path in sources):
        raise SimulationError("no SystemVerilog model in model/")
    if not any(path.parent.name == "rtl" for path in sources):
        raise SimulationError("no control logic in rtl/")
    return sources


_compiled = set()


def compile_top(corner, top):
    """Compile one testbench top with every model and RTL file, once per run folder."""
    binary = corner.folder / f"{top}.vvp"
    if (corner.folder, top) not in _compiled:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", top] + [str(p) for p in model_sources()],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            (corner.folder / f"{top}_compile.log").write_text(compiled.stdout + compiled.stderr)
            raise SimulationError(f"iverilog {top}: {compiled.stderr.strip()[:300]}")
        _compiled.add((corner.folder, top))
    return binary


def icarus(corner, top, plusargs, label=None):
    """Run one compiled testbench top and return its output."""
    label = label or top
    binary = compile_top(corner, top)
    log = corner.folder / f"{label}.log"
    progress(f"{corner.name}: {label} started")
    ran = subprocess.run(["vvp", "-n", str(binary)] + plusargs, capture_output=True, text=True, cwd=corner.folder)
    progress(f"{corner.name}: {label} finished")
    log.write_text(ran.stdout + ran.stderr)
    text = ran.stdout + ran.stderr
    if ran.returncode != 0 or re.search(r"^(FATAL|ERROR)", text, re.MULTILINE):
        bad = [line for line in text.splitlines() if re.search(r"fatal|error", line, re.IGNORECASE)]
        raise SimulationError(f"vvp {label}: exit {ran.returncode}: {'; '.join(bad[:3])}")
    errors = printed(text, "assertion_errors", label)
    if any(count != 0 for count in errors):
        raise SimulationError(f"vvp {label}: {int(max(errors))} assertion errors in the model")
    return text


def kept_run(corner, top, plusargs, label, failures):
    """An Icarus run whose failure is noted and whose output is still returned.

    The bench raises the noted failures after printing, so that a failed rule leaves the
    other figures in the log.
    """
    try:
        return icarus(corner, top, plusargs, label=label)
    except SimulationError as error:
        failures.append(str(error))
        log = corner.folder / f"{label}.log"
        return log.read_text() if log.exists() else ""


def last_printed(text, name):
    """The last value printed as `name = number`, or None."""
    values = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    return float(values[-1]) if values else None


def printed(text, name, label):
    """Values printed by a testbench as `name = number`, in order."""
    values = [float(value) for value in re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)]
    if not values:
        raise MeasurementError(f"{label} printed no {name}")
    return values


def single_printed(text, name, label):
    values = printed(text, name, label)
    if len(values) != 1:
        raise MeasurementError(f"{label} printed {name} {len(values)} times")
    return values[0]


def write_parameters(path, parameters):
    with open(path, "w") as stream:
        stream.write("# ALRIC model parameters from block simulations at this corner, SI units\n")
        for name, value in parameters.items():
            stream.write(f"{name} {value:.6g}\n")


# Step run beside the settling run

def schedule_plusargs(schedule):
    """step_tb's plusargs for a code schedule."""
    schedule = checked_schedule(schedule)
    return [f"+window_cycles={schedule.cycles}", f"+window_icp={schedule.window[0]}",
            f"+window_rsel={schedule.window[1]}", f"+icp={schedule.after[0]}", f"+rsel={schedule.after[1]}"]


def step_error(corner, band, preset, voltages, frequencies, times, errors, schedule, load, dynamics=None):
    """The model from the settling run's start, with its code schedule: its phase record on the
    settling run's times.

    The model gets the settling run's fitted curve as its band's table, its preset voltage,
    start error and cycle count, and the pump and filter measured here at the same corner. Its
    c2_f is the filter's C2 plus `load`, the capacitor that stands in for the oscillator's control
    input in the settling run. The pump is measured at code 38 and scaled by the code in the
    model, so a code-63 current that departs from 63/38 of it shows as a gap in the window.
    The detector's offset is left at 0, which moves the model's settled error from the settling
    run's by that offset (about 23 ps at tt, 2 % of the start error). The oscillator's lag and
    drift come from `dynamics` when given, else they are left at 0 as in a settling run without
    them. Every other parameter keeps the model's typical value, since a phase step in lock does
    not reach them.
    """
    plusargs = schedule_plusargs(schedule)
    if not np.isfinite(load) or load < 0:
        raise MeasurementError(f"the control input's load must be a capacitance, got {load!r}")
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.size < 3 or voltages.size != frequencies.size:
        raise MeasurementError("the settling run's curve needs three or more points")
    lock_voltage = crossing_voltage(voltages, frequencies, TARGET)
    pump = pump_run(corner, lock_voltage)
    passive = filter_run(corner, lock_voltage)
    parameters = {"vdd": corner.vdd, "detector_offset_s": 0.0,
                  **{name: pump[name] for name in ("pump_up_a", "pump_dn_a", "pump_low_v", "pump_high_v")},
                  **{name: passive[name] for name in ("r_unit_ohm", "r_switch_ohm", "c1_f")},
                  "c2_f": passive["c2_f"] + load,
                  **{name: (dynamics or {}).get(name, 0.0) for name in ("lag_share", "start_drift_hz")},
                  **({name: dynamics[name] for name in ("lag_tau_s", "drift_tau_s")} if dynamics else {})}
    params_path = corner.folder / "step_params.txt"
    tuning_path = corner.folder / "step_tuning.txt"
    write_parameters(params_path, parameters)
    with open(tuning_path, "w") as stream:
        stream.write(f"# band {band} is the settling run's fitted curve, and the other bands repeat it "
                     "to fill the table, because step_tb never leaves its band\n")
        for code in range(16):
            for voltage, value in zip(voltages, frequencies):
                stream.write(f"{code} {voltage:.5f} {value:.1f}\n")
    record = corner.folder / "step_phase.csv"
    text = icarus(corner, "step_tb", [f"+model_params={params_path}", f"+model_tuning={tuning_path}",
                                      f"+vpreset={preset:.5f}", f"+start_error_s={errors[0]:.6e}",
                                      f"+cycles={len(errors)}", f"+band={band}", f"+out={record}"] + plusargs)
    check_switch_back(text, schedule)
    return read_phase_csv(record)


def check_switch_back(text, schedule, tolerance=1e-12):
    """step_tb must leave the window on the settling run's falling reference edge."""
    wanted = switch_back(schedule)
    switched = printed(text, "switch_back_s", "step_tb")[-1]
    if abs(switched - wanted) > tolerance:
        raise MeasurementError(f"step_tb left the window at {switched * 1e9:.4f} ns, the settling run at "
                               f"{wanted * 1e9:.4f} ns")
    return switched

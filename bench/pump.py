"""Pump bench: UP and DN currents of the transistor pump with its bias, over the lock voltages."""

import numpy as np

from decks import steered_pump_lines
from measure import MeasurementError, read_wrdata
from simulation import Corner

PUMP_CODE = 38
FAST_CODE = 63
# Lock voltages seen over the corners and mismatch samples lie 0.25 V below to 0.05 V above vcal,
# so the judged window takes them with 50 mV to spare.
BELOW_VCAL = 0.3
ABOVE_VCAL = 0.1
RAMP_START = 0.3
RAMP_TIME = 3e-6


def mismatch_pct(up, dn):
    """(UP - DN) over their mean, in percent, positive when UP is the larger."""
    up, dn = np.asarray(up, dtype=float), np.asarray(dn, dtype=float)
    if up.shape != dn.shape or up.size == 0:
        raise MeasurementError(f"{up.size} UP and {dn.size} DN currents")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))) or np.any(up <= 0) or np.any(dn <= 0):
        raise MeasurementError("pump currents must be finite and positive")
    return 100 * (up - dn) / ((up + dn) / 2)


def worst_in_window(voltages, values, low, high):
    """The value of largest magnitude at the voltages from low to high, with its sign."""
    voltages, values = np.asarray(voltages, dtype=float), np.asarray(values, dtype=float)
    if voltages.shape != values.shape or voltages.size < 2:
        raise MeasurementError(f"{voltages.size} voltages but {values.size} values")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(values))):
        raise MeasurementError("voltages and values must be finite")
    if not low < high:
        raise MeasurementError(f"window {low:.3f} to {high:.3f} V is empty")
    if low < voltages.min() or high > voltages.max():
        raise MeasurementError(f"window {low:.3f} to {high:.3f} V is outside the sweep "
                               f"{voltages.min():.3f} to {voltages.max():.3f} V")
    inside = (voltages >= low) & (voltages <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points from {low:.3f} to {high:.3f} V")
    chosen = values[inside]
    return float(chosen[np.argmax(np.abs(chosen))])


def run():
    corner = Corner()
    cases = {"up38": (PUMP_CODE, True), "dn38": (PUMP_CODE, False), "up63": (FAST_CODE, True),
             "dn63": (FAST_CODE, False)}
    lines = corner.prelude("pump currents over the lock voltages")
    for name, (code, up) in cases.items():
        pump, vcal = steered_pump_lines(corner, name, code, up)
        lines += pump
    # A slow ramp in place of a DC sweep, which needs gmin stepping at every point. The output's
    # capacitance draws well under 0.1 % of the pump current at this rate. vc1 is tied to the
    # output, so the replica follows it as in lock.
    top = corner.vdd - RAMP_START
    data = corner.folder / "pump.txt"
    lines += [
        f"Vsweep sweep 0 PWL(0 {RAMP_START} 0.5u {RAMP_START} {RAMP_TIME + 0.5e-6:.3e} {top:.4f})",
        ".control", "set wr_singlescale", "set numdgt=12",
        "tran 2n 3.5u 0.5u 4n",
        f"wrdata {data.name} v(sweep) {vcal} " + " ".join(f"i(Vmeasure_{name})" for name in cases),
        ".endc",
    ]
    corner.simulate("pump", lines)
    _, wave = read_wrdata(data, ["sweep", "vcal"] + list(cases))

    # current into the output from the pump, positive when it raises the output
    voltage = wave["sweep"]
    into = {name: -wave[name] for name in cases}
    current = {name: (into[name] if up else -into[name]) for name, (_, up) in cases.items()}
    for name, values in current.items():
        if np.median(values) <= 0:
            raise MeasurementError(f"{name}: the pump drives the wrong way, median {np.median(values):.3e} A")
    vcal = float(np.median(wave["vcal"]))
    low, high = vcal - BELOW_VCAL, vcal + ABOVE_VCAL
    # a margin round the window, so that its ends fall between samples of the ramp
    near = (voltage >= low - 0.05) & (voltage <= high + 0.05)
    voltage = voltage[near]
    current = {name: values[near] for name, values in current.items()}
    mismatch = mismatch_pct(current["up38"], current["dn38"])
    fast = mismatch_pct(current["up63"], current["dn63"])
    at = {name: float(np.interp(vcal, voltage, values)) for name, values in current.items()}
    figures = {
        "mismatch_pct": abs(worst_in_window(voltage, mismatch, low, high)),
        "mismatch_worst_pct": worst_in_window(voltage, mismatch, low, high),
        "mismatch_at_vcal_pct": float(mismatch_pct(at["up38"], at["dn38"])),
        "up_ua": at["up38"] * 1e6,
        "dn_ua": at["dn38"] * 1e6,
        "up_fast_ua": at["up63"] * 1e6,
        "dn_fast_ua": at["dn63"] * 1e6,
        "fast_ratio": (at["up63"] + at["dn63"]) / (at["up38"] + at["dn38"]),
        "mismatch_fast_pct": worst_in_window(voltage, fast, low, high),
        "vcal_v": vcal,
        "window_low_v": low,
        "window_high_v": high,
        "bench_cpu_s": corner.cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"note: the transistor pump and bias at code {PUMP_CODE} (up_ua, dn_ua at vcal) and {FAST_CODE} "
          f"(fast-acquisition code, printed only), vctrl and vc1 together on a ramp; mismatch_pct is the largest "
          f"|UP - DN| over their mean from vcal - {BELOW_VCAL} V to vcal + {ABOVE_VCAL} V, the lock voltages, "
          f"and mismatch_worst_pct the same with its sign; fast_ratio is the code-{FAST_CODE} current over the "
          f"code-{PUMP_CODE} current at vcal, {FAST_CODE / PUMP_CODE:.3f} for an exact DAC")

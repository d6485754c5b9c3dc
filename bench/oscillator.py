"""Oscillator bench: every band's range, the searched band's curve and pull range, drift and the output clock."""

import concurrent.futures

import numpy as np

from decks import RESOLUTION, TARGET, control_points
from measure import MeasurementError, duty_pct, swing_ratio
from runs import find_band, run_oscillator
from simulation import Corner
from tuning import band_figures, crossing_voltage, gain_at


def run():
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
    print(f"tuning_drift_mhz = {corner.worst_drift() / 1e6:.4g}")
    print("note: tuning_drift_mhz is the largest change of frequency over the read window of any settled oscillator "
          "point of this bench, each started with its varactor gates, bank plates and vctrl servoed to their "
          "settled means; a point past 0.5 MHz fails the bench")
    figures["oscillator_cpu_s"] = corner.cpu

    with open(corner.folder / "tuning.csv", "w") as stream:
        stream.write("band,vctrl_v,frequency_hz\n")
        for code in range(16):
            stream.write(f"{code},{step_voltages[0]},{low[code]}\n{code},{step_voltages[-1]},{high[code]}\n")
        for voltage, value in zip(step_voltages, curve):
            stream.write(f"{band},{voltage},{value}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

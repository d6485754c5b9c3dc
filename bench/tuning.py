"""Tuning-curve arithmetic for the oscillator and loop benches."""

import numpy as np

from measure import MeasurementError, _series


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what}: expected a non-empty list of finite numbers")
    return array


def search_band(frequency_at, target, bits=4):
    """Band code that the binary search settles on, and the trial codes it raced.

    A trial whose frequency is at or above the target counts as fast and keeps its bit,
    since a higher code adds bank capacitance. frequency_at(code) returns Hz.
    """
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        frequency = float(frequency_at(trial))
        if not np.isfinite(frequency) or frequency <= 0:
            raise MeasurementError(f"band {trial}: no frequency")
        trials.append((trial, frequency))
        if frequency >= target:
            code = trial
    return code, trials


def band_figures(low, high):
    """fmin, fmax and the worst overlap ratio from each band's frequency at both control limits.

    low[b] and high[b] are band b's frequencies at the low and high ends of the control range.
    Band b + 1 sits below band b, so the overlap of the pair is high[b + 1] - low[b],
    taken as a share of band b's own span.
    """
    low = _finite(low, "low-end frequencies")
    high = _finite(high, "high-end frequencies")
    if low.size != high.size or low.size < 2:
        raise MeasurementError("need both ends of at least two bands")
    span = high - low
    if np.any(span <= 0):
        raise MeasurementError("a band does not rise with the control voltage")
    overlap = (high[1:] - low[:-1]) / span[:-1]
    return float(low.min()), float(high.max()), float(overlap.min()), span


def crossing_voltage(voltages, frequencies, target):
    """Control voltage at which a rising tuning curve reaches target, by linear interpolation."""
    voltages = _finite(voltages, "control voltages")
    frequencies = _finite(frequencies, "frequencies")
    if voltages.size != frequencies.size or voltages.size < 2:
        raise MeasurementError("voltages and frequencies differ in length")
    if np.any(np.diff(voltages) <= 0):
        raise MeasurementError("control voltages must rise")
    above = np.nonzero(frequencies >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasurementError(f"{target / 1e9:.4f} GHz is outside the swept curve")
    index = above[0]
    v0, v1 = voltages[index - 1], voltages[index]
    f0, f1 = frequencies[index - 1], frequencies[index]
    return float(v0 + (target - f0) * (v1 - v0) / (f1 - f0))


def gain_at(voltages, frequencies, voltage):
    """Oscillator gain in Hz/V at a control voltage, from the swept segment that holds it."""
    voltages = _finite(voltages, "control voltages")
    frequencies = _finite(frequencies, "frequencies")
    if voltages.size != frequencies.size or voltages.size < 2:
        raise MeasurementError("voltages and frequencies differ in length")
    if not voltages[0] <= voltage <= voltages[-1]:
        raise MeasurementError(f"{voltage:.3f} V is outside the swept curve")
    index = int(np.clip(np.searchsorted(voltages, voltage) - 1, 0, voltages.size - 2))
    return float((frequencies[index + 1] - frequencies[index]) / (voltages[index + 1] - voltages[index]))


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

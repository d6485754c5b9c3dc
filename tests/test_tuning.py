import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

from measure import MeasurementError  # noqa: E402
from tuning import band_figures, crossing_voltage, gain_at, local_gain, search_band  # noqa: E402


def linear_bank(code):
    return 2.74e9 - 24e6 * code


def test_search_lands_on_the_last_fast_band():
    code, trials = search_band(linear_bank, 2.56e9)
    assert code == 7
    assert [trial for trial, _ in trials] == [8, 4, 6, 7]


def test_search_keeps_a_bit_only_when_fast():
    # 2.56 GHz lies between bands 9 and 10, so the answer is 9, never 10 or 8
    code, _ = search_band(lambda c: 2.80e9 - 26e6 * c, 2.56e9)
    assert code == 9


def test_search_pins_at_the_ends():
    assert search_band(lambda c: 3.5e9 - 1e6 * c, 2.56e9)[0] == 15
    assert search_band(lambda c: 1.5e9 - 1e6 * c, 2.56e9)[0] == 0


def test_search_fails_without_a_frequency():
    with pytest.raises(MeasurementError):
        search_band(lambda c: float("nan"), 2.56e9)


def test_band_figures_known_answer():
    low = [2.60e9, 2.50e9, 2.40e9]
    high = [2.70e9, 2.62e9, 2.49e9]
    fmin, fmax, overlap, span = band_figures(low, high)
    assert fmin == pytest.approx(2.40e9)
    assert fmax == pytest.approx(2.70e9)
    # pairs: (2.62 - 2.60) / 0.10 = 0.2 and (2.49 - 2.50) / 0.12 < 0
    assert overlap == pytest.approx(-0.01e9 / 0.12e9)
    assert span[1] == pytest.approx(0.12e9)


@pytest.mark.parametrize("high, worst", [
    ([2.80e9, 2.75e9, 2.55e9], (2.55 - 2.60) / 0.15),
    ([2.80e9, 2.71e9, 2.65e9], (2.71 - 2.70) / 0.10),
])
def test_band_figures_worst_overlap_at_either_end(high, worst):
    low = [2.70e9, 2.60e9, 2.50e9]
    assert band_figures(low, high)[2] == pytest.approx(worst)


def test_band_figures_refuses_a_falling_band():
    with pytest.raises(MeasurementError):
        band_figures([2.6e9, 2.5e9], [2.5e9, 2.6e9])


def test_band_figures_refuses_garbage():
    with pytest.raises(MeasurementError):
        band_figures([2.6e9, float("nan")], [2.7e9, 2.6e9])
    with pytest.raises(MeasurementError):
        band_figures([2.6e9], [2.7e9])


def test_crossing_voltage_interpolates():
    volts = [0.4, 0.6, 0.8, 1.0]
    freqs = [2.50e9, 2.54e9, 2.58e9, 2.60e9]
    assert crossing_voltage(volts, freqs, 2.56e9) == pytest.approx(0.7)


def test_crossing_voltage_outside_fails():
    with pytest.raises(MeasurementError):
        crossing_voltage([0.4, 1.4], [2.5e9, 2.55e9], 2.56e9)
    with pytest.raises(MeasurementError):
        crossing_voltage([0.4, 1.4], [2.57e9, 2.60e9], 2.56e9)


def test_gain_at_picks_its_segment():
    volts = [0.4, 0.6, 0.8]
    freqs = [2.50e9, 2.52e9, 2.58e9]
    assert gain_at(volts, freqs, 0.5) == pytest.approx(100e6)
    assert gain_at(volts, freqs, 0.7) == pytest.approx(300e6)
    with pytest.raises(MeasurementError):
        gain_at(volts, freqs, 0.9)


def test_local_gain_known_answer():
    # f = 2.3 GHz + 150 MHz/V * v - 40 MHz/V^2 * v^2, slope 150 - 80 v MHz/V
    voltages = np.array([0.6, 0.75, 0.9])
    frequencies = 2.3e9 + 150e6 * voltages - 40e6 * voltages ** 2
    assert local_gain(voltages, frequencies, 0.8) == pytest.approx(86e6, rel=1e-9)
    assert local_gain(voltages, frequencies, 0.6) == pytest.approx(102e6, rel=1e-9)


@pytest.mark.parametrize("garble", ["two_points", "falling", "outside", "nan"])
def test_local_gain_garbled(garble):
    voltages, frequencies, voltage = [0.6, 0.75, 0.9], [2.54e9, 2.56e9, 2.58e9], 0.7
    if garble == "two_points":
        voltages, frequencies = voltages[:2], frequencies[:2]
    elif garble == "falling":
        voltages = voltages[::-1]
    elif garble == "outside":
        voltage = 0.95
    elif garble == "nan":
        frequencies[1] = np.nan
    with pytest.raises(MeasurementError):
        local_gain(voltages, frequencies, voltage)

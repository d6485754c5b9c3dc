import math
import pathlib
import sys

import numpy as np
import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "bench"
sys.path.insert(0, str(BENCH))

import oscillator_noise as noise  # noqa: E402
from measure import MeasurementError  # noqa: E402

FREQUENCY = 2.56e9
PERIOD = 1 / FREQUENCY
STEP = 2e-12


def kicked_sine(kicks, jumps, chirp=0.0, stop=None):
    """A unit sine at 2.56 GHz whose phase jumps by `jumps` at the kick times."""
    stop = stop or kicks[-1] + 8 * PERIOD
    t = np.arange(0, stop, STEP)
    phase = 2 * math.pi * FREQUENCY * t + chirp * t ** 2
    for kick, jump in zip(kicks, jumps):
        phase = phase + np.where(t >= kick, jump, 0.0)
    return t, np.sin(phase)


def kick_phase(kick):
    return 2 * math.pi * ((kick * FREQUENCY) % 1.0)


# Phase steps

def test_steps_of_both_signs():
    kicks = noise.kick_times(8, PERIOD, cycles=8, first=4e-9)
    jumps = np.array([1e-3, -1e-3, 2e-3, -3e-4, 5e-4, -2e-3, 1.5e-3, -7e-4])
    t, v = kicked_sine(kicks, jumps)
    phases, steps, period, _ = noise.phase_steps(t, v, kicks)
    assert steps == pytest.approx(jumps, rel=0.02, abs=2e-5)
    assert np.all(np.sign(steps) == np.sign(jumps))
    assert period == pytest.approx(PERIOD, rel=1e-5)


def test_a_doubled_step_is_told_apart():
    kicks = noise.kick_times(6, PERIOD, cycles=8, first=4e-9)
    jumps = np.full(6, 1e-3)
    t, v = kicked_sine(kicks, 2 * jumps)
    _, steps, _, _ = noise.phase_steps(t, v, kicks)
    assert steps != pytest.approx(jumps, rel=0.1)
    assert steps == pytest.approx(2 * jumps, rel=0.02)


def test_kick_phases_cover_the_cycle():
    kicks = noise.kick_times(16, PERIOD, cycles=8, first=4e-9)
    t, v = kicked_sine(kicks, np.full(16, 5e-4))
    phases, steps, _, _ = noise.phase_steps(t, v, kicks)
    expected = np.array([kick_phase(kick) for kick in kicks])
    difference = np.angle(np.exp(1j * (phases - expected)))
    assert np.max(np.abs(difference)) < 0.01
    assert steps == pytest.approx(np.full(16, 5e-4), rel=0.02)
    assert len(set(np.round(expected / (2 * math.pi) * 16).astype(int) % 16)) == 16


def test_slow_drift_does_not_bias_the_steps():
    kicks = noise.kick_times(10, PERIOD, cycles=8, first=4e-9)
    jumps = np.where(np.arange(10) % 2 == 0, 8e-4, -8e-4)
    # about 0.1 % of frequency change over the record
    t, v = kicked_sine(kicks, jumps, chirp=2 * math.pi * FREQUENCY * 1e-3 / 80e-9 / 2)
    _, steps, _, _ = noise.phase_steps(t, v, kicks)
    assert steps == pytest.approx(jumps, rel=0.03, abs=3e-5)


def test_ideal_tank_sensitivity_and_sign():
    # Charge dq into one node of an ideal tank, v = A sin(theta), adds dv to v while the
    # current is unchanged, so the phase moves by atan2(A sin + dv, A cos) - theta, about
    # dv cos(theta) / A: ahead when the kick lands on a rising crossing.
    amplitude, dv = 0.9, 2e-3
    kicks = noise.kick_times(24, PERIOD, cycles=8, first=4e-9)
    thetas = np.array([kick_phase(kick) for kick in kicks])
    jumps = np.arctan2(amplitude * np.sin(thetas) + dv, amplitude * np.cos(thetas)) - thetas
    jumps = np.angle(np.exp(1j * jumps))
    t = np.arange(0, kicks[-1] + 8 * PERIOD, STEP)
    phase = 2 * math.pi * FREQUENCY * t
    for kick, jump in zip(kicks, jumps):
        phase = phase + np.where(t >= kick, jump, 0.0)
    v = amplitude * np.sin(phase)
    phases, steps, _, _ = noise.phase_steps(t, v, kicks)
    coefficients = noise.fourier_fit(phases, steps / dv, harmonics=2)
    assert coefficients[1] == pytest.approx(1 / amplitude, rel=0.02)
    assert abs(coefficients[0]) < 0.02 / amplitude
    assert abs(coefficients[2]) < 0.02 / amplitude
    assert noise.fourier_value(coefficients, [0.0])[0] > 0
    assert noise.fourier_value(coefficients, [math.pi])[0] < 0


def test_settled_step_after_an_amplitude_transient():
    # After each kick the phase creeps on by a further 60 % of the immediate step, decaying
    # by 0.6 per cycle, as the tank's amplitude recovers.
    kicks = noise.kick_times(12, PERIOD, cycles=6, first=4e-9)
    settled = 1e-3 * np.cos(np.array([kick_phase(kick) for kick in kicks]) - 0.4) - 4e-4
    t = np.arange(0, kicks[-1] + 7 * PERIOD, STEP)
    phase = 2 * math.pi * FREQUENCY * t
    for kick, step in zip(kicks, settled):
        cycles = np.clip((t - kick) * FREQUENCY, 0, None)
        phase = phase + np.where(t >= kick, step * (1 - 0.375 * 0.6 ** cycles), 0.0)
    phases, steps, _, ratio = noise.phase_steps(t, np.sin(phase), kicks)
    assert ratio == pytest.approx(0.6, abs=0.02)
    assert steps == pytest.approx(settled, rel=0.03, abs=3e-5)


def test_phase_steps_reject_bad_input():
    kicks = noise.kick_times(4, PERIOD, cycles=8, first=4e-9)
    t, v = kicked_sine(kicks, np.zeros(4))
    with pytest.raises(MeasurementError):
        noise.phase_steps([], [], kicks)
    with pytest.raises(MeasurementError):
        noise.phase_steps(t, v[:-1], kicks)
    garbled = v.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        noise.phase_steps(t, garbled, kicks)
    with pytest.raises(MeasurementError):
        noise.phase_steps(t, v, kicks + 1e-6)
    with pytest.raises(MeasurementError):
        noise.phase_steps(t, np.zeros_like(v), kicks)
    with pytest.raises(MeasurementError):
        noise.phase_steps(t, v, noise.kick_times(4, PERIOD, cycles=2, first=4e-9))
    with pytest.raises(MeasurementError):
        noise.phase_steps(t[t < kicks[-1] + 2 * PERIOD], v[t < kicks[-1] + 2 * PERIOD], kicks)


def test_bias_points_follow_the_cycle():
    t = np.arange(0, 4 * PERIOD, STEP / 4)
    swing = 0.45 * np.sin(2 * math.pi * FREQUENCY * t)
    angles, lp, ln = noise.bias_points(t, 0.6 + swing, 0.6 - swing, count=4)
    assert angles == pytest.approx([0, math.pi / 2, math.pi, 3 * math.pi / 2])
    assert lp == pytest.approx([0.6, 1.05, 0.6, 0.15], abs=1e-3)
    assert ln == pytest.approx([0.6, 0.15, 0.6, 1.05], abs=1e-3)
    with pytest.raises(MeasurementError):
        noise.bias_points(t[:40], 0.6 + swing[:40], 0.6 - swing[:40])


def test_estimate_needs_spectra():
    with pytest.raises(MeasurementError):
        noise.estimate({}, [])


# Kick schedule and sensitivity fit

def test_kick_source_charge():
    line = noise.kick_source("lp", [1e-9, 2e-9], 5e-15, width=4e-12)
    assert line.startswith("Ikick 0 lp PWL(")
    values = np.array([float(x) for x in line[line.index("(") + 1:-1].split()]).reshape(-1, 2)
    charge = np.trapezoid(values[:, 1], values[:, 0])
    assert charge == pytest.approx(10e-15, rel=1e-6, abs=0)


def test_van_der_corput_spread():
    assert noise.van_der_corput(5) == pytest.approx([0, 0.5, 0.25, 0.75, 0.125])


def test_fourier_fit_known_answer_and_gap():
    phases = np.linspace(0, 2 * math.pi, 20, endpoint=False)
    values = 0.3 + 2 * np.cos(phases) - np.sin(2 * phases)
    coefficients = noise.fourier_fit(phases, values, harmonics=3)
    assert coefficients == pytest.approx([0.3, 2, 0, 0, -1, 0, 0], abs=1e-9)
    with pytest.raises(MeasurementError):
        noise.fourier_fit(phases[:12] / 2, values[:12], harmonics=3)
    with pytest.raises(MeasurementError):
        noise.fourier_fit(phases[:5], values[:5], harmonics=3)


# White and flicker levels

def test_white_flicker_recovered():
    frequencies = np.logspace(3, 8, 26)
    white, flicker = 2e-23, 4e-17
    ripple = 1 + 0.02 * np.sin(np.arange(26))
    found = noise.white_flicker(frequencies, (white + flicker / frequencies) * ripple)
    assert found[0] == pytest.approx(white, rel=0.03, abs=0)
    assert found[1] == pytest.approx(flicker, rel=0.03, abs=0)


def test_spectrum_at_f0():
    frequencies = np.logspace(3, 10, 36)
    psd = 1e-22 * (frequencies / 1e9) ** -0.5
    assert noise.spectrum_at(frequencies, psd, 2.56e9) == pytest.approx(1e-22 / math.sqrt(2.56), rel=1e-6, abs=0)
    with pytest.raises(MeasurementError):
        noise.spectrum_at(frequencies, psd, 20e9)


def test_rate_density_with_correlation():
    first, second = 3.0, 5.0
    # sum of two currents whose real cross spectrum is -1
    total = first + second - 2.0
    assert noise.rate_density(1.0, 1.0, first, second, total) == pytest.approx(6.0)
    assert noise.rate_density(1.0, -1.0, first, second, total) == pytest.approx(10.0)
    assert noise.rate_density(2.0, 0.0, first, second, total) == pytest.approx(12.0)
    with pytest.raises(MeasurementError):
        noise.rate_density(np.nan, 1.0, first, second, total)


def test_spectra_reject_bad_input(tmp_path):
    frequencies = np.logspace(3, 8, 6)
    with pytest.raises(MeasurementError):
        noise.white_flicker(frequencies, -np.ones(6))
    with pytest.raises(MeasurementError):
        noise.white_flicker(frequencies, np.ones(5))
    with pytest.raises(MeasurementError):
        noise.white_flicker([], [])
    with pytest.raises(MeasurementError):
        noise.read_spectrum(tmp_path / "missing.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasurementError):
        noise.read_spectrum(empty)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e3 2.0e-12\n 1.0e4 nan?\n")
    with pytest.raises(MeasurementError):
        noise.read_spectrum(garbled)


def test_read_spectrum_squares_the_density(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" 1.0e3  2.0e-12\n 1.0e4  1.0e-12\n")
    frequencies, psd = noise.read_spectrum(path)
    assert frequencies == pytest.approx([1e3, 1e4])
    assert psd == pytest.approx([4e-24, 1e-24])


# Phase noise coefficients

def column(*values):
    return np.array(values, dtype=float)[:, None]


def test_baseband_rate_by_hand():
    h_first = np.array([1.0, 1.0])
    h_second = np.array([1.0, -1.0])
    first, second = column(4.0, 16.0), column(9.0, 1.0)
    # uncorrelated: means of h sqrt(S) are (2 + 4) / 2 and (3 - 1) / 2
    rate = noise.baseband_rate(h_first, h_second, first, second, first + second)
    assert rate == pytest.approx([9.0 + 1.0])


def test_baseband_rate_correlation_adds_or_cancels():
    h = np.array([1.0, 1.0])
    four = column(4.0, 4.0)
    together = noise.baseband_rate(h, h, four, four, 4 * four)
    apart = noise.baseband_rate(h, h, four, four, 2 * four)
    opposed = noise.baseband_rate(h, h, four, four, 0 * four)
    turned = noise.baseband_rate(h, -h, four, four, 0 * four)
    assert together == pytest.approx([16.0])
    assert apart == pytest.approx([8.0])
    assert opposed == pytest.approx([0.0], abs=1e-12)
    assert turned == pytest.approx([16.0])


def test_baseband_rate_per_frequency():
    h = np.array([2.0, 0.0])
    first = np.array([[1.0, 4.0, 9.0], [5.0, 5.0, 5.0]])
    rate = noise.baseband_rate(h, np.zeros(2), first, np.zeros_like(first), first)
    # (mean of 2 sqrt(S) and 0)^2 = S of the first point
    assert rate == pytest.approx([1.0, 4.0, 9.0])


def test_baseband_rate_rejects_bad_input():
    h = np.ones(2)
    good = np.ones((2, 3))
    with pytest.raises(MeasurementError):
        noise.baseband_rate(h, np.ones(3), good, good, good)
    with pytest.raises(MeasurementError):
        noise.baseband_rate(h, h, good, np.ones((2, 2)), good)
    with pytest.raises(MeasurementError):
        noise.baseband_rate(h, h, good, good, np.full((2, 3), np.nan))
    with pytest.raises(MeasurementError):
        noise.baseband_rate(h, h, -good, good, good)
    with pytest.raises(MeasurementError):
        noise.baseband_rate(h, h, np.ones((2, 0)), np.ones((2, 0)), np.ones((2, 0)))
    with pytest.raises(MeasurementError):
        noise.baseband_rate([], [], np.ones((0, 3)), np.ones((0, 3)), np.ones((0, 3)))


FOUR_PI_SQUARED = (2 * math.pi) ** 2


def test_phase_coefficients_by_hand():
    frequencies = np.logspace(4, 8, 21)
    carrier = FOUR_PI_SQUARED * 1.5
    baseband = FOUR_PI_SQUARED * 4e7 / frequencies
    a2, a3 = noise.phase_coefficients(frequencies, baseband, carrier)
    assert a2 == pytest.approx(1.5)
    assert a3 == pytest.approx(4e7)
    # 10 log10(S_phi(1 MHz) / 2) of this case
    assert 10 * math.log10((a2 / 1e12 + a3 / 1e18) / 2) == pytest.approx(-106.83, abs=0.01)


def test_phase_coefficients_meet_the_density_at_the_anchor():
    frequencies = np.logspace(4, 8, 21)
    # a slow part that falls as 1/f^2 meets the form at 1 MHz only
    baseband = FOUR_PI_SQUARED * 1e15 / frequencies ** 2
    a2, a3 = noise.phase_coefficients(frequencies, baseband, FOUR_PI_SQUARED)
    assert a2 == pytest.approx(1.0)
    assert a3 == pytest.approx(1e9)
    with pytest.raises(MeasurementError):
        noise.phase_coefficients(frequencies, baseband, 0.0)
    with pytest.raises(MeasurementError):
        noise.phase_coefficients(frequencies, -baseband, 1.0)
    with pytest.raises(MeasurementError):
        noise.phase_coefficients(frequencies[:8], baseband[:8], 1.0)
    with pytest.raises(MeasurementError):
        noise.phase_coefficients(frequencies, baseband[:-1], 1.0)


def test_estimate_gives_the_density_over_the_whole_grid():
    frequencies = np.logspace(3, 10, 36)
    angles = np.linspace(0, 2 * math.pi, 12, endpoint=False)
    coefficients = np.array([0.2, 1.0, 0.0, 0.0, 0.0])
    kicked = {"coefficients": coefficients, "angles": angles, "period": 1 / 2.56e9,
              "sensitivity": noise.fourier_value(coefficients, angles), "phases": angles,
              "charge": 5e-15, "ratio": 0.6}
    flat = np.full(frequencies.size, 1e-22)
    spectra = [(frequencies, {"p": flat, "n": flat, "sum": 2 * flat}) for _ in angles]
    figures, (offsets, density, form) = noise.estimate(kicked, spectra)
    assert offsets[0] == pytest.approx(1e3, rel=1e-9) and offsets[-1] == pytest.approx(1e8, rel=1e-9)
    assert np.array_equal(figures["offset_hz"], offsets)
    assert np.array_equal(figures["s_phi_rad2_hz"], density)
    # a flat current density gives a phase density falling exactly as 1/f^2
    assert density[0] / density[10] == pytest.approx(1e4, rel=1e-9, abs=0)
    at = noise.spectrum_at(offsets, density, 1e6)
    assert 10 * math.log10(at / 2) == pytest.approx(figures["l_1mhz_direct_dbc"], abs=1e-6)
    # a sweep that stops short of 100 MHz can't serve the budget
    short = frequencies <= 5e7
    with pytest.raises(MeasurementError):
        noise.estimate(kicked, [(frequencies[short], {key: value[short] for key, value in found.items()})
                                for _, found in spectra])


# Noise by source

@pytest.mark.parametrize("name, device", [
    ("onoise.m.xvco.xpt.msky130_fd_pr__pfet_01v8", "xvco.xpt"),
    ("onoise.m.xdiv4.x77.x0.msky130_fd_pr__nfet_01v8", "xdiv4.x77.x0"),
    ("onoise_r.xvco.xrt.rbody", "xvco.xrt"),
    ("onoise_r.xvco.xrt.rhead", "xvco.xrt"),
    ("onoise_r.xcoil.rn  ", "xcoil.rn"),
    ("onoise_rcontrol", "rcontrol"),
])
def test_device_totals_by_name(name, device):
    assert noise.device_of(name) == device


@pytest.mark.parametrize("name", [
    "onoise.m.xvco.xpt.msky130_fd_pr__pfet_01v8.id", "onoise.m.xvco.xpt.msky130_fd_pr__pfet_01v8.1overf",
    "onoise.m.xvco.xm1.msky130_fd_pr__nfet_01v8_lvt.rg", "onoise_r.xvco.xrt.rbody_thermal",
    "onoise_r.xvco.xrt.rhead_1overf", "onoise_r.xcoil.rp_thermal", "onoise_rcontrol_1overf",
    "onoise_spectrum", "inoise_spectrum", "frequency",
])
def test_generators_and_plot_vectors_are_no_totals(name):
    assert noise.device_of(name) is None


@pytest.mark.parametrize("name", ["onoise.m.xvco.xpt.msky130_fd_pr__pfet_01v8.xyz", "onoise_d.xesd",
                                  "onoise.q.xvco.xq1", "onoise_total"])
def test_unknown_noise_vector_raises(name):
    with pytest.raises(MeasurementError):
        noise.device_of(name)


@pytest.mark.parametrize("device, source", [
    ("xvco.xpt", "tail device"), ("xvco.xpb", "tail mirror diode"), ("xvco.xrt", "gate filter resistor"),
    ("xvco.xct", "tail gate capacitor"), ("xbias.xmnvco", "bias cell"), ("xvco.xm2", "cross-coupled pair"),
    ("xvco.xv3.xrp", "varactor bias resistors"), ("xvco.xrs4", "varactor bias resistors"),
    ("xvco.xv1.xvn", "varactors"), ("xvco.xb3_7.xsw", "bank switches"), ("xvco.xb0_0.xrn", "bank plate resistors"),
    ("xcoil.rp", "coil"), ("xvco.xnb", "tail filter bypass"), ("xvco.xin3", "band inverters"),
    ("xdiv8.xstage1.xmn2", "dividers and buffer"), ("xout.xrf1p", "dividers and buffer"),
    ("rcontrol", "bench"), ("xtie_lo.x2", "bench"), ("xcp_mirror", "bench"), ("xfb_load.x0", "bench"),
    ("xvco.xv3_xrp", "varactor bias resistors"), ("xvco.xv1_xvn", "varactors"), ("xvco.xb3_7_xsw", "bank switches"),
    ("xvco.xb0_0_xrn", "bank plate resistors"),
])
def test_devices_to_sources(device, source):
    assert noise.source_of(device) == source


@pytest.mark.parametrize("device", ["xvco.xnew", "xvco.xm3", "xvco.xpt2", "xpump.xm1", "xcoil.rs", "rkick"])
def test_device_of_no_source_raises(device):
    with pytest.raises(MeasurementError):
        noise.source_of(device)


def noise_plot(totals, generators=()):
    """Names and values of a noise plot from device totals (per root hertz) and generator vectors."""
    frequencies = np.array([1e3, 1e6, 1e9])
    names = ["frequency", "inoise_spectrum"]
    columns = [frequencies, np.ones(3)]
    for name, value in list(totals.items()) + list(generators):
        names.append(name)
        columns.append(np.asarray(value, dtype=float))
    names.append("onoise_spectrum")
    columns.append(np.sqrt(sum(np.asarray(value, dtype=float) ** 2 for value in totals.values())))
    return names, np.column_stack(columns)


def test_device_densities_square_and_add_kit_resistor_parts():
    totals = {"onoise.m.xvco.xpt.msky130_fd_pr__pfet_01v8": [2e-11, 1e-11, 1e-12],
              "onoise_r.xvco.xrt.rbody": [3e-11, 3e-11, 3e-11],
              "onoise_r.xvco.xrt.rhead": [4e-11, 4e-11, 4e-11]}
    generators = [("onoise.m.xvco.xpt.msky130_fd_pr__pfet_01v8.id", [2e-11, 1e-11, 1e-12]),
                  ("onoise_r.xvco.xrt.rbody_thermal", [3e-11, 3e-11, 3e-11])]
    frequencies, densities = noise.device_densities(*noise_plot(totals, generators))
    assert np.array_equal(frequencies, [1e3, 1e6, 1e9])
    assert set(densities) == {"xvco.xpt", "xvco.xrt"}
    assert densities["xvco.xpt"] == pytest.approx([4e-22, 1e-22, 1e-24], rel=1e-12, abs=0)
    assert densities["xvco.xrt"] == pytest.approx([25e-22] * 3, rel=1e-12, abs=0)


def test_device_densities_that_miss_the_total_raise():
    names, values = noise_plot({"onoise_r.xcoil.rp": [1e-11, 1e-11, 1e-11], "onoise_r.xcoil.rn": [1e-11] * 3})
    values[:, names.index("onoise_spectrum")] *= 1.01
    with pytest.raises(MeasurementError):
        noise.device_densities(names, values)
    with pytest.raises(MeasurementError):
        noise.device_densities(*noise_plot({"onoise_r.xcoil.rp": [1e-11] * 3}, [("onoise_x.y", [0, 0, 0])]))


GRID = np.logspace(3, 10, 36)
ANGLES = np.linspace(0, 2 * math.pi, 12, endpoint=False)


def made_up_kicked(coefficients):
    coefficients = np.asarray(coefficients, dtype=float)
    return {"coefficients": coefficients, "angles": ANGLES, "period": 1 / 2.56e9,
            "sensitivity": noise.fourier_value(coefficients, ANGLES), "phases": ANGLES, "charge": 5e-15,
            "ratio": 0.6}


def lp_only(density):
    """A device's densities at every bias point for noise into lp alone."""
    zero = np.zeros(GRID.size)
    return {"p": density, "n": zero, "sum": density}


def points_of(devices):
    return [{output: {device: spectra[output] for device, spectra in devices.items()}
             for output in ("p", "n", "sum")} for _ in ANGLES]


def test_source_shares_by_hand():
    # h(theta) = 0.5 + 2 cos(theta). The resistor's noise is into lp below 100 MHz only, so it
    # reaches the phase through the mean 0.5 alone: 0.25 * 4e-22. The pair's is into lp above
    # 100 MHz only, so around f0 through 2 cos(theta), whose mean square is 2: 2 * 1e-22.
    low = np.where(GRID < 1e8, 4e-22, 0.0)
    high = np.where(GRID >= 1e8, 1e-22, 0.0)
    kicked = made_up_kicked([0.5, 2.0, 0.0])
    rates = noise.device_rates(kicked, GRID, points_of({"xvco.xrt": lp_only(low), "xvco.xm1": lp_only(high)}))
    assert rates["xvco.xrt"] == pytest.approx((1e-22, 0.0), rel=1e-9, abs=1e-40)
    assert rates["xvco.xm1"] == pytest.approx((0.0, 2e-22), rel=1e-9, abs=1e-40)

    rows, summed = noise.source_shares(rates)
    found = {row["source"]: row for row in rows}
    assert [row["source"] for row in rows[:2]] == ["cross-coupled pair", "gate filter resistor"]
    assert found["cross-coupled pair"]["share_pct"] == pytest.approx(200 / 3, rel=1e-9)
    assert found["gate filter resistor"]["share_pct"] == pytest.approx(100 / 3, rel=1e-9)
    assert found["gate filter resistor"]["baseband_share"] == pytest.approx(1.0, rel=1e-12)
    assert found["cross-coupled pair"]["baseband_share"] == pytest.approx(0.0, abs=1e-12)
    scale = (2 * math.pi * 1e6) ** 2 * 2
    assert found["gate filter resistor"]["l_1mhz_dbc"] == pytest.approx(10 * math.log10(1e-22 / scale), abs=1e-9)
    assert summed == pytest.approx(10 * math.log10(3e-22 / scale), abs=1e-9)
    assert found["cross-coupled pair"]["largest_device"] == "xvco.xm1"
    assert sum(row["share_pct"] for row in rows) == pytest.approx(100, rel=1e-12)
    assert found["varactors"]["devices"] == 0 and found["varactors"]["share_pct"] == 0
    assert found["varactors"]["l_1mhz_dbc"] is None

    # the same densities on the other devices swap the shares
    swapped = noise.device_rates(kicked, GRID, points_of({"xvco.xrt": lp_only(high), "xvco.xm1": lp_only(low)}))
    found = {row["source"]: row for row in noise.source_shares(swapped)[0]}
    assert found["gate filter resistor"]["share_pct"] == pytest.approx(200 / 3, rel=1e-9)
    assert found["cross-coupled pair"]["share_pct"] == pytest.approx(100 / 3, rel=1e-9)


def test_source_shares_need_known_devices_and_whole_points():
    low = np.full(GRID.size, 1e-22)
    kicked = made_up_kicked([0.5, 2.0, 0.0])
    rates = noise.device_rates(kicked, GRID, points_of({"xvco.xnew": lp_only(low)}))
    with pytest.raises(MeasurementError):
        noise.source_shares(rates)
    points = points_of({"xvco.xrt": lp_only(low)})
    with pytest.raises(MeasurementError):
        noise.device_rates(kicked, GRID, points[:-1])
    points[3]["n"] = {}
    with pytest.raises(MeasurementError):
        noise.device_rates(kicked, GRID, points)


def test_one_device_gives_the_lumped_estimate():
    kicked = made_up_kicked([0.2, 1.0, 0.3, -0.1, 0.05])
    level = 1e-22 + 1e-16 / GRID
    spectra, points = [], []
    for angle in ANGLES:
        first = level * (1 + 0.3 * math.cos(angle))
        second = level * (1 - 0.2 * math.sin(angle))
        found = {"p": first, "n": second, "sum": first + second + 0.8 * np.sqrt(first * second)}
        spectra.append((GRID, found))
        points.append({output: {"xvco.xpt": value} for output, value in found.items()})
    figures, _ = noise.estimate(kicked, spectra)
    rows, summed = noise.source_shares(noise.device_rates(kicked, GRID, points))
    assert summed == pytest.approx(figures["l_1mhz_dbc"], abs=1e-9)
    assert rows[0]["source"] == "tail device" and rows[0]["share_pct"] == pytest.approx(100, rel=1e-12)
    # the white part is the estimate's a2 alone
    white = 10 * math.log10(figures["white_rad2_hz"] / 1e12 / 2)
    assert white == pytest.approx(figures["l_1mhz_white_dbc"], abs=1e-9)
    assert rows[0]["baseband_share"] == pytest.approx(
        10 ** (figures["l_1mhz_flicker_dbc"] / 10) / 10 ** (figures["l_1mhz_dbc"] / 10), rel=1e-9)


def test_sources_csv_ranks_and_leaves_silent_sources_blank(tmp_path):
    low = np.where(GRID < 1e8, 4e-22, 0.0)
    high = np.where(GRID >= 1e8, 1e-22, 0.0)
    rates = noise.device_rates(made_up_kicked([0.5, 2.0, 0.0]), GRID,
                               points_of({"xvco.xrt": lp_only(low), "xvco.xm1": lp_only(high)}))
    rows, _ = noise.source_shares(rates)
    noise.write_sources(tmp_path / "sources.csv", rows)
    lines = (tmp_path / "sources.csv").read_text().splitlines()
    assert lines[0].startswith("source,share_pct,l_1mhz_dbchz")
    assert lines[1].startswith("cross-coupled pair,66.6667,")
    assert lines[2].startswith("gate filter resistor,33.3333,")
    assert len(lines) == 1 + len(noise.SOURCES)
    assert any(line.startswith("varactors,0.0000,,,0,") for line in lines)

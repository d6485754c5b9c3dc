import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
# loaded by path, because model/ is not on the tests' path and the loop bench is also a module called loop
_spec = importlib.util.spec_from_file_location("noise_budget", ROOT / "model/noise.py")
budget = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(budget)
Loop = budget.linear.Loop
NoiseError = budget.NoiseError

# R and C1 only, so the loop is the textbook type-II second order
IDEAL = Loop(icp=100e-6, r=10e3, c1=40e-12, c2=40e-18, kvco=120e6, n=32, delay=0.0)
LOOP = Loop(icp=160e-6, r=14.5e3, c1=50e-12, c2=2.7e-12, kvco=125e6, n=32, delay=2e-9)
REFERENCE = 80e6
PERIOD = 1 / REFERENCE
F = budget.grid()


def approx(expected, rel=1e-6):
    """pytest.approx without its absolute tolerance, which would pass any two PSDs."""
    return pytest.approx(expected, rel=rel, abs=0)


def natural(loop):
    """Natural frequency (Hz) and damping of a loop with C2 and the delay left out."""
    omega = math.sqrt(loop.icp * loop.kvco / (loop.n * loop.c1))
    return omega / (2 * math.pi), loop.r / 2 * math.sqrt(loop.icp * loop.kvco * loop.c1 / loop.n)


def edge_grid():
    return np.logspace(3, 11, 801)


# Integration

def test_power_law_integrates_to_its_closed_form():
    a2 = 1e-3
    expected = a2 * (1 / 10e3 - 1 / 40e6)
    assert budget.integrate(F, a2 / F ** 2) == approx(expected, rel=1e-3)


def test_flat_reference_through_a_brick_wall_gives_the_hand_jitter():
    corner = 2e6
    floor = budget.reference_input(F)
    shaped = np.where(F <= corner, 32 ** 2 * floor, 0.0)
    hand = math.sqrt(32 ** 2 * 2e-15 * (corner - 10e3)) / (2 * math.pi * 2.56e9)
    assert budget.jitter(F, {"reference": shaped})["reference"] == approx(hand, rel=0.01)


def test_reference_floor_reads_minus_150_dbc():
    assert budget.l_dbc(budget.reference_input([1e6]))[0] == approx(-150.0)


def test_oscillator_white_noise_through_the_error_transfer_gives_the_hand_integral():
    a2 = 2 * 10 ** -11.5 * 1e12
    fn, zeta = natural(IDEAL)
    hand = a2 * (math.pi / (4 * zeta * fn) - 1 / 40e6)
    result = budget.budget(IDEAL, F, {"oscillator": budget.oscillator_free(F, a2, 0.0)})
    found = (result["jitter"]["oscillator"] * 2 * math.pi * 2.56e9) ** 2
    assert found == approx(hand, rel=0.03)


def test_total_is_the_root_sum_of_squares():
    figures = budget.jitter(F, {"reference": budget.reference_input(F), "pump": 4 * budget.reference_input(F)})
    assert figures["pump"] == approx(2 * figures["reference"])
    assert figures["total"] == approx(math.sqrt(5) * figures["reference"])


# Shaping

def test_error_transfer_high_passes_and_closed_loop_low_passes():
    error = budget.shape(LOOP, F, "error")
    closed = budget.shape(LOOP, F, "detector")
    low, high = np.searchsorted(F, 10e3), np.searchsorted(F, 40e6)
    assert error[low] < 1e-3 and error[high] == approx(1, rel=0.05)
    assert closed[low] == approx(32 ** 2, rel=1e-3) and closed[high] < 0.01 * 32 ** 2


def test_each_source_gets_its_own_shaping():
    a2 = 1e-1
    result = budget.output_spectra(LOOP, F, {"oscillator": budget.oscillator_free(F, a2, 0.0),
                                             "reference": budget.reference_input(F)})
    low = np.searchsorted(F, 10e3)
    assert result["oscillator"][low] < 1e-3 * a2 / F[low] ** 2
    assert result["reference"][low] == approx(32 ** 2 * 2e-15, rel=1e-3)
    assert budget.SHAPING["oscillator"] == "error"
    assert all(budget.SHAPING[name] == "detector" for name in ("reference", "pump", "detector", "divider"))
    assert budget.SHAPING["buffer"] == "output"
    assert np.all(budget.shape(LOOP, F, "output") == 1)


def test_resistor_transfer_matches_the_capacitive_divider():
    s = 2j * math.pi * np.array([1e3, 1e5, 1e6, 1e7])
    hand = LOOP.c1 / (LOOP.c1 + LOOP.c2 + s * LOOP.r * LOOP.c1 * LOOP.c2)
    assert np.allclose(budget.resistor_transfer(LOOP, s), hand, rtol=1e-9)
    assert abs(budget.resistor_transfer(LOOP, 2j * math.pi * 1.0)) == approx(LOOP.c1 / (LOOP.c1 + LOOP.c2))


def test_resistor_noise_peaks_near_the_loop_bandwidth():
    shaped = budget.shape(LOOP, F, "resistor")
    peak = F[np.argmax(shaped)]
    assert 0.3e6 < peak < 5e6
    assert shaped[0] < 1e-3 * shaped.max() and shaped[-1] < 0.05 * shaped.max()


# Pump and edges

def test_white_pump_noise_scales_by_the_pulse_share():
    noise_f = edge_grid()
    psd = np.full(noise_f.shape, 1e-22)
    pulse = 250e-12
    found = budget.pump_input(F, noise_f, psd, 160e-6, pulse, PERIOD)
    hand = 1e-22 * (pulse / PERIOD) * (2 * math.pi / 160e-6) ** 2
    assert found[np.searchsorted(F, 1e6)] == approx(hand, rel=0.03)


def test_slow_pump_noise_scales_by_the_share_squared():
    noise_f = edge_grid()
    psd = np.where(noise_f < 20e6, 1e-21, 0.0)
    pulse = 250e-12
    found = budget.pump_input(F, noise_f, psd, 160e-6, pulse, PERIOD)
    hand = 1e-21 * (pulse / PERIOD) ** 2 * (2 * math.pi / 160e-6) ** 2
    assert found[np.searchsorted(F, 1e5)] == approx(hand, rel=0.01)


def test_twice_the_pump_current_quarters_the_pump_term():
    noise_f = edge_grid()
    psd = np.full(noise_f.shape, 1e-22)
    single = budget.pump_input(F, noise_f, psd, 160e-6, 250e-12, PERIOD)
    double = budget.pump_input(F, noise_f, psd, 320e-6, 250e-12, PERIOD)
    assert np.allclose(double, single / 4)
    jitter = [budget.budget(LOOP, F, {"pump": term})["jitter"]["pump"] for term in (single, double)]
    assert jitter[1] == approx(jitter[0] / 2)


def test_white_edge_noise_is_a_white_sequence_of_its_rms():
    noise_f = edge_grid()
    psd = np.full(noise_f.shape, 1e-23)
    window, current = 50e-12, 200e-6
    rms = budget.edge_rms(noise_f, psd, current, window)
    assert rms == approx(math.sqrt(1e-23 * window / 2) / current, rel=0.02)
    found = budget.edge_input(F, noise_f, psd, current, REFERENCE, window)
    hand = (2 * math.pi * REFERENCE) ** 2 * 2 * rms ** 2 / REFERENCE
    assert found[np.searchsorted(F, 1e6)] == approx(hand, rel=0.02)


def test_biased_edge_reads_voltage_over_slope():
    noise_f = edge_grid()
    psd = np.where(noise_f < 1e9, 1e-15, 0.0)
    assert budget.edge_rms(noise_f, psd, 1e10) == approx(math.sqrt(1e-15 * 1e9) / 1e10, rel=0.01)


# Worst of the two ends

def test_worst_picks_the_larger_total_in_either_order():
    quiet = budget.budget(LOOP, F, {"reference": budget.reference_input(F)})
    loud = budget.budget(LOOP, F, {"reference": 4 * budget.reference_input(F)})
    assert budget.worst({"low": quiet, "high": loud})[0] == "high"
    assert budget.worst({"low": loud, "high": quiet})[0] == "low"


# Bad input

@pytest.mark.parametrize("bad", [-1e-15, np.nan, np.inf])
def test_a_garbled_spectrum_raises(bad):
    psd = budget.reference_input(F)
    psd[10] = bad
    with pytest.raises(NoiseError):
        budget.budget(LOOP, F, {"reference": psd})


def test_missing_input_raises():
    with pytest.raises(NoiseError):
        budget.budget(LOOP, F, {})
    with pytest.raises(NoiseError):
        budget.budget(LOOP, F, {"reference": budget.reference_input(F)[:-1]})
    with pytest.raises(NoiseError):
        budget.budget(LOOP, F, {"output_buffer": budget.reference_input(F)})
    with pytest.raises(NoiseError):
        budget.oscillator_free(F, -1e-3, 0.0)
    with pytest.raises(NoiseError):
        budget.oscillator_free(F, 0.0, 0.0)
    with pytest.raises(NoiseError):
        budget.edge_input(F, edge_grid(), np.full(801, 1e-23), 0.0, REFERENCE, 50e-12)
    with pytest.raises(NoiseError):
        budget.pump_input(F, edge_grid(), np.full(801, 1e-23), 160e-6, 2 * PERIOD, PERIOD)
    with pytest.raises(NoiseError):
        budget.integrate(budget.grid(1e5, 1e7), np.ones(401))


# Table and plot

def made_up_spectra(f):
    return {name: (index + 1) * 1e-14 / (1 + (f / 2e6) ** 2) for index, name in enumerate(budget.SOURCES)}


def test_plot_command_draws_from_a_table(tmp_path):
    f = budget.grid(1e3, 1e8, 20)
    table = tmp_path / "phase_noise.csv"
    budget.write_table(table, f, made_up_spectra(f))
    out = tmp_path / "phase_noise.png"
    assert budget.main(["plot", str(table), str(out), "--commit", "0123abc", "--corner", "tt"]) == 0
    assert out.stat().st_size > 1000
    read_f, spectra = budget.read_table(table)
    assert np.allclose(read_f, f, rtol=1e-6)
    assert np.allclose(spectra["total"], sum(made_up_spectra(f).values()), rtol=1e-5)


def test_plot_command_fails_on_a_missing_column(tmp_path):
    f = budget.grid(1e3, 1e8, 20)
    table = tmp_path / "phase_noise.csv"
    budget.write_table(table, f, made_up_spectra(f))
    rows = [line.split(",") for line in table.read_text().splitlines()]
    dropped = rows[0].index("pump_rad2_hz")
    table.write_text("\n".join(",".join(row[:dropped] + row[dropped + 1:]) for row in rows) + "\n")
    out = tmp_path / "phase_noise.png"
    assert budget.main(["plot", str(table), str(out), "--commit", "0123abc", "--corner", "tt"]) == 1
    assert not out.exists()


def test_empty_or_garbled_table_fails(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(NoiseError):
        budget.read_table(empty)
    with pytest.raises(NoiseError):
        budget.read_table(tmp_path / "absent.csv")
    f = budget.grid(1e3, 1e8, 20)
    table = tmp_path / "garbled.csv"
    budget.write_table(table, f, made_up_spectra(f))
    lines = table.read_text().splitlines()
    lines[3] = lines[3].replace(lines[3].split(",")[2], "-1e-14")
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(NoiseError):
        budget.read_table(table)
    with pytest.raises(NoiseError):
        budget.write_table(tmp_path / "short.csv", f, {"reference": budget.reference_input(f)})

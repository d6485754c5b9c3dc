#!/usr/bin/env python3
"""Phase-noise budget of the ALRIC loop, and its plot: noise.py plot TABLE.csv OUT.png."""

import argparse
import csv
import importlib.util
import math
import pathlib
import sys

import numpy as np


def _linear_loop():
    """loop.py beside this file, loaded under its own name, because the loop bench is also a module called loop."""
    if "linear_loop" not in sys.modules:
        spec = importlib.util.spec_from_file_location("linear_loop", pathlib.Path(__file__).resolve().with_name("loop.py"))
        module = importlib.util.module_from_spec(spec)
        sys.modules["linear_loop"] = module
        spec.loader.exec_module(module)
    return sys.modules["linear_loop"]


linear = _linear_loop()

CARRIER = 2.56e9
BAND = (10e3, 40e6)
PLOT_BAND = (1e3, 100e6)
REFERENCE_FLOOR_DBC = -150.0

# Each source is an input-referred PSD, shaped by its own transfer to the output phase:
# the oscillator by the error transfer, the loop resistor through the filter and Kvco with the
# loop closed, the output buffer not at all, and the rest at the detector by N^2 |H|^2.
SOURCES = ("oscillator", "reference", "pump", "resistor", "detector", "divider", "buffer")
SHAPING = {"oscillator": "error", "resistor": "resistor", "reference": "detector", "pump": "detector",
           "detector": "detector", "divider": "detector", "buffer": "output"}


class NoiseError(ValueError):
    pass


# Checks

def _frequencies(f, minimum=2):
    try:
        f = np.asarray(f, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"frequencies are not numeric ({error})") from None
    if f.ndim != 1 or f.size < minimum:
        raise NoiseError(f"need a 1-D grid of at least {minimum} frequencies, got shape {f.shape}")
    if not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError("frequencies must be positive, finite and rising")
    return f


def _spectrum(name, f, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name}: not numeric ({error})") from None
    if values.shape != f.shape:
        raise NoiseError(f"{name}: {values.size} values on a grid of {f.size} frequencies")
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{name}: contains NaN or infinity")
    if np.any(values < 0):
        raise NoiseError(f"{name}: a power spectral density cannot be negative")
    return values


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise NoiseError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} must be positive and finite, got {value!r}")
    return float(value)


def grid(low=PLOT_BAND[0], high=PLOT_BAND[1], per_decade=200):
    """Log frequency grid (Hz)."""
    if not 0 < low < high:
        raise NoiseError(f"grid from {low} to {high} Hz")
    return np.logspace(math.log10(low), math.log10(high), int(round(per_decade * math.log10(high / low))) + 1)


def resample(f, source_f, source_psd, name="spectrum"):
    """A PSD given on its own grid, interpolated in log-log onto f. f must lie inside that grid."""
    f = _frequencies(f, 1)
    source_f = _frequencies(source_f)
    source_psd = _spectrum(name, source_f, source_psd)
    if f[0] < source_f[0] * (1 - 1e-9) or f[-1] > source_f[-1] * (1 + 1e-9):
        raise NoiseError(f"{name}: given from {source_f[0]:.3g} to {source_f[-1]:.3g} Hz, "
                         f"needed from {f[0]:.3g} to {f[-1]:.3g} Hz")
    if np.any(source_psd == 0):
        return np.interp(np.log(f), np.log(source_f), source_psd)
    return np.exp(np.interp(np.log(f), np.log(source_f), np.log(source_psd)))


# Input-referred sources

def reference_input(f, floor_dbc=REFERENCE_FLOOR_DBC):
    """Reference phase PSD (rad^2/Hz, single-sided) of a flat L(f) floor."""
    f = _frequencies(f, 1)
    return np.full(f.shape, 2 * 10 ** (floor_dbc / 10))


def oscillator_free(f, white, flicker):
    """Free-running oscillator phase PSD a2/f^2 + a3/f^3 (rad^2/Hz)."""
    f = _frequencies(f, 1)
    for name, value in (("white", white), ("flicker", flicker)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
                or not math.isfinite(value) or value < 0:
            raise NoiseError(f"oscillator {name} coefficient must be finite and not negative, got {value!r}")
    if white == 0 and flicker == 0:
        raise NoiseError("a noiseless oscillator is not a measurement")
    return white / f ** 2 + flicker / f ** 3


def pump_input(f, noise_f, current_psd, icp, on_time, period):
    """Pump current noise in its on state (A^2/Hz) as detector phase noise (rad^2/Hz).

    In lock both currents reach the filter only for the reset pulse, so each cycle takes the
    noise charge of one pulse. Noise much faster than the pulse is scaled by the pulse's share
    of the period, and slower noise (mirror gates, bias) by the square of that share. The
    charge is divided by Icp, the detector gain in A per 2 pi.
    """
    on_time = _positive("on time", on_time)
    period = _positive("reference period", period)
    if on_time > period:
        raise NoiseError(f"on time {on_time:.3g} s is longer than the period {period:.3g} s")
    return edge_input(f, noise_f, current_psd, _positive("pump current", icp), 1 / period, window=on_time)


def edge_input(f, noise_f, noise_psd, gain, reference, window=None):
    """Detector phase PSD (rad^2/Hz) of one edge whose time is sampled once a reference period.

    With a window the noise is a current (A^2/Hz) that moves the edge by the charge it leaves
    on the node during the last `window` seconds before the crossing, and `gain` is the
    charging current (A). Without one it is a voltage (V^2/Hz) read at the crossing, and
    `gain` is the slope (V/s). The sampled sequence keeps the noise below half the reference
    frequency and folds all the rest flat into that band.
    """
    f = _frequencies(f, 1)
    noise_f = _frequencies(noise_f)
    noise_psd = _spectrum("edge noise", noise_f, noise_psd)
    gain = abs(float(gain))
    if not math.isfinite(gain) or gain == 0:
        raise NoiseError(f"edge gain must be finite and nonzero, got {gain!r}")
    reference = _positive("reference frequency", reference)
    if window is not None:
        window = _positive("window", window)
        weighted = noise_psd * (window * np.sinc(noise_f * window)) ** 2
    else:
        weighted = noise_psd
    half = reference / 2
    if noise_f[0] > f[0] or noise_f[-1] < 20 * reference:
        raise NoiseError(f"edge noise from {noise_f[0]:.3g} to {noise_f[-1]:.3g} Hz does not cover "
                         f"{f[0]:.3g} Hz to 20 times the reference")
    above = noise_f >= half
    folded = np.trapezoid(weighted[above], noise_f[above])
    if window is not None:
        # flat current noise past the top of the grid, under the window's mean 1 / (2 pi^2 f^2)
        folded += noise_psd[-1] / (2 * math.pi ** 2 * noise_f[-1])
    direct = resample(f, noise_f, weighted, "edge noise")
    sequence = (direct + 2 * folded / reference) / gain ** 2
    return (2 * math.pi * reference) ** 2 * sequence


def edge_rms(noise_f, noise_psd, gain, window=None):
    """RMS time of one edge (s) from the same noise, over the whole grid."""
    noise_f = _frequencies(noise_f)
    noise_psd = _spectrum("edge noise", noise_f, noise_psd)
    weighted = noise_psd * (window * np.sinc(noise_f * window)) ** 2 if window else noise_psd
    total = np.trapezoid(weighted, noise_f)
    if window:
        total += noise_psd[-1] / (2 * math.pi ** 2 * noise_f[-1])
    return math.sqrt(total) / abs(gain)


# Shaping by the loop

def resistor_transfer(loop, s):
    """vctrl per volt in series with the loop resistor, pump open: Z(s) s C1 / (1 + s R C1)."""
    s = np.asarray(s, dtype=complex)
    return linear.filter_impedance(loop, s) * s * loop.c1 / (1 + s * loop.r * loop.c1)


def shape(loop, f, kind):
    """|transfer|^2 from an input-referred PSD to the output phase."""
    s = 2j * math.pi * _frequencies(f, 1)
    if kind == "error":
        return np.abs(linear.error_transfer(loop, s)) ** 2
    if kind == "detector":
        return loop.n ** 2 * np.abs(linear.closed_loop(loop, s)) ** 2
    if kind == "output":
        return np.ones(s.shape)
    if kind == "resistor":
        to_phase = resistor_transfer(loop, s) * linear.oscillator_gain(loop, s)
        return np.abs(to_phase * linear.error_transfer(loop, s)) ** 2
    raise NoiseError(f"unknown shaping {kind!r}")


def output_spectra(loop, f, inputs):
    """Output phase PSD (rad^2/Hz) of each source, from its input-referred PSD on the grid f."""
    f = _frequencies(f)
    if not inputs:
        raise NoiseError("no noise sources")
    unknown = sorted(set(inputs) - set(SHAPING))
    if unknown:
        raise NoiseError(f"unknown noise sources {unknown}")
    return {name: _spectrum(name, f, psd) * shape(loop, f, SHAPING[name]) for name, psd in inputs.items()}


# Integration

def integrate(f, psd, band=BAND):
    """Integral of a PSD over the band (Hz), trapezoids in log f between log-log interpolated ends."""
    f = _frequencies(f)
    psd = _spectrum("spectrum", f, psd)
    low, high = band
    if not (f[0] <= low * (1 + 1e-9) and f[-1] >= high * (1 - 1e-9)) or not low < high:
        raise NoiseError(f"the grid from {f[0]:.3g} to {f[-1]:.3g} Hz does not cover {low:.3g} to {high:.3g} Hz")
    inside = (f > low) & (f < high)
    points = np.concatenate(([low], f[inside], [high]))
    values = resample(points, f, psd)
    return float(np.trapezoid(values * points, np.log(points)))


def jitter(f, spectra, band=BAND, carrier=CARRIER):
    """RMS jitter (s) of each output spectrum over the band, and `total`, their root sum of squares."""
    if not spectra:
        raise NoiseError("no spectra to integrate")
    carrier = _positive("carrier", carrier)
    result = {name: math.sqrt(integrate(f, psd, band)) / (2 * math.pi * carrier) for name, psd in spectra.items()}
    if "total" in result:
        raise NoiseError("`total` is not a source name")
    result["total"] = math.sqrt(sum(value ** 2 for value in result.values()))
    return result


def budget(loop, f, inputs, band=BAND, carrier=CARRIER):
    """Output spectra and jitter of every source with this loop."""
    spectra = output_spectra(loop, f, inputs)
    return {"loop": loop, "f": np.asarray(f, dtype=float), "spectra": spectra,
            "jitter": jitter(f, spectra, band, carrier)}


def worst(budgets):
    """Name and budget of the one with the largest total jitter, from a dict of budgets."""
    if not budgets:
        raise NoiseError("no budgets to compare")
    name = max(budgets, key=lambda key: budgets[key]["jitter"]["total"])
    return name, budgets[name]


def l_dbc(psd):
    """Single-sideband L(f) in dBc/Hz of a phase PSD in rad^2/Hz."""
    psd = np.asarray(psd, dtype=float)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(psd / 2)


# Table and plot

def write_table(path, f, spectra):
    """f_hz and the output phase PSD of each source and their total, in rad^2/Hz."""
    f = _frequencies(f)
    missing = [name for name in SOURCES if name not in spectra]
    if missing:
        raise NoiseError(f"no spectrum for {missing}")
    columns = {name: _spectrum(name, f, spectra[name]) for name in SOURCES}
    columns["total"] = sum(columns.values())
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["f_hz"] + [f"{name}_rad2_hz" for name in columns])
        for index, frequency in enumerate(f):
            writer.writerow([f"{frequency:.6e}"] + [f"{columns[name][index]:.6e}" for name in columns])


def read_table(path):
    """The table that write_table leaves: frequencies and a dict of spectra with `total`."""
    path = pathlib.Path(path)
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error})") from None
    wanted = ["f_hz"] + [f"{name}_rad2_hz" for name in SOURCES + ("total",)]
    if not rows:
        raise NoiseError(f"{path}: empty")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise NoiseError(f"{path}: no column {', '.join(missing)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise NoiseError(f"{path}:{number}: {len(row)} fields under {len(header)} columns")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise NoiseError(f"{path}:{number}: not numeric") from None
    if len(values) < 2:
        raise NoiseError(f"{path}: {len(values)} rows, need at least 2")
    data = np.array(values)
    f = _frequencies(data[:, header.index("f_hz")])
    spectra = {name: _spectrum(f"{path}: {name}", f, data[:, header.index(f"{name}_rad2_hz")])
               for name in SOURCES + ("total",)}
    return f, spectra


def plot(table, out, run):
    table = pathlib.Path(table)
    f, spectra = read_table(table)

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figures = jitter(f, {name: spectra[name] for name in SOURCES})
    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=110)
    for name in SOURCES:
        axes.semilogx(f, l_dbc(spectra[name]), lw=1.2, label=f"{name}, {figures[name] * 1e12:.3f} ps")
    axes.semilogx(f, l_dbc(spectra["total"]), "k", lw=2, label=f"total, {figures['total'] * 1e12:.3f} ps")
    for edge in BAND:
        axes.axvline(edge, color="grey", ls=":", lw=0.8)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="major", lw=0.3)
    axes.legend(fontsize=7, loc="lower left", title="rms jitter 10 kHz to 40 MHz", title_fontsize=7)
    axes.set_title("ALRIC output phase noise, an estimate from the model and the noise budget", fontsize=9)
    figure.text(0.01, 0.005, f"{run} (make phase-noise)", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    plt.close(figure)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase-noise plot from the model bench's table.")
    commands = parser.add_subparsers(dest="command", required=True)
    drawing = commands.add_parser("plot", help="draw L(f) by source from phase_noise.csv")
    drawing.add_argument("table")
    drawing.add_argument("out")
    drawing.add_argument("--commit", required=True, help="commit that the model bench ran")
    drawing.add_argument("--corner", required=True, help="corner of the model bench's run")
    options = parser.parse_args(argv)
    try:
        figures = plot(options.table, options.out, f"model bench at {options.corner}, commit {options.commit}")
    except NoiseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"jitter_ps = {figures['total'] * 1e12:.4f} in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

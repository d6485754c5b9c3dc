"""Oscillator phase noise from charge kicks in one transient and from .noise at bias points through its cycle."""

import concurrent.futures
import math
import re

import numpy as np

from decks import stiff_oscillator_lines
from measure import MeasurementError, _increasing, _series, crossings, read_raw, read_wrdata
from simulation import SimulationError

FREQUENCY = 2.56e9
STEP = 2e-12
KICKS = 20
KICK_CHARGE = 5e-15
KICK_WIDTH = 4e-12
KICK_CYCLES = 6
# the swing from the deck's initial condition has settled to a few ps of period by then
FIRST_KICK = 8.5e-9
HARMONICS = 4
BIAS_POINTS = 12
NOISE_START = 1e3
# up to past f0, where the white level is read
NOISE_STOP = 10e9
# the node currents' flicker is fitted below the tail gate filter's corner
FLICKER_STOP = 1e6
# offsets of the jitter integral, and the one where a3 is set
OFFSET_START = 10e3
OFFSET_STOP = 40e6
SPECTRUM_START = 1e3
SPECTRUM_STOP = 100e6
ANCHOR = 1e6
NOISE_PER_DECADE = 5
WORKERS = 3
# largest stretch of the cycle that no kick may leave uncovered
LARGEST_GAP = 0.25
# candidates for the decay per cycle of the phase transient that a kick leaves
RATIOS = np.round(np.arange(0.20, 0.91, 0.01), 2)

# Noise sources of the oscillator deck, by instance path, first match wins. The oscillator's
# own devices are named one by one, so a device added to the oscillator fails the bench until
# it is placed here. The drawn core's netlist is flat, so a bank unit's or slice's device is
# xvco.xb1_0_xsw there and xvco.xb1_0.xsw in the schematic.
SOURCES = (
    ("tail device", r"xvco\.xpt"),
    ("tail mirror diode", r"xvco\.xpb"),
    ("gate filter resistor", r"xvco\.xrt"),
    ("tail gate capacitor", r"xvco\.xct[^.]*(\..+)?"),
    ("bias cell", r"xbias\..+"),
    ("cross-coupled pair", r"xvco\.xm[12]"),
    ("varactor bias resistors", r"xvco\.(xv\d+[._]xr[pn]|xrs\d+)"),
    ("varactors", r"xvco\.xv\d+[._]xv[pn]"),
    ("bank switches", r"xvco\.xb\d+_\d+[._]xsw"),
    ("bank plate resistors", r"xvco\.xb\d+_\d+[._]xr[pn]"),
    ("coil", r"xcoil\.r[pn]"),
    ("tail filter bypass", r"xvco\.xnb"),
    ("band inverters", r"xvco\.xi[np]\d+"),
    ("dividers and buffer", r"(xdiv4|xdiv8|xout)\..+"),
    ("bench", r"rcontrol|xcp_mirror|xfb_load\..+|xtie_(hi|lo)\..+"),
)
# ngspice's noise generators inside a device, beside the device's own total
MOSFET_GENERATORS = ("id", "1overf", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")
RESISTOR_GENERATORS = ("thermal", "1overf")
# vectors of a noise plot that belong to no device
PLOT_VECTORS = ("frequency", "inoise_spectrum", "onoise_spectrum")


# Kick schedule

def van_der_corput(count):
    """Base-2 van der Corput fractions, which stay spread when a frequency error adds a drift per kick."""
    values = []
    for index in range(count):
        value, weight = 0.0, 0.5
        while index:
            value += weight * (index & 1)
            index >>= 1
            weight /= 2
        values.append(value)
    return np.array(values)


def kick_times(count, period, cycles=KICK_CYCLES, first=FIRST_KICK):
    """Centres of the kicks, `cycles` apart with their phase stepped through the cycle."""
    return first + period * (cycles * np.arange(count) + van_der_corput(count))


def kick_source(node, times, charge, width=KICK_WIDTH):
    """Triangular current pulses of `charge` each into `node`."""
    peak = 2 * charge / width
    points = ["0 0"]
    for centre in times:
        points += [f"{centre - width / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + width / 2:.6e} 0"]
    return f"Ikick 0 {node} PWL({' '.join(points)})"


# Phase steps from zero crossings

def crossing_cycles(t, v):
    """Zero crossings of v and their cycle numbers, counted from the first rising crossing.

    Rising crossings get whole numbers and falling ones the halves between, by order, so a
    period that differs from any guess cannot slip a count.
    """
    t = _increasing("time", t, 2)
    v = _series("value", v, 2)
    if v.size != t.size:
        raise MeasurementError(f"time has {t.size} samples but value has {v.size}")
    rises = crossings(t, v, 0.0, "rise")
    falls = crossings(t, v, 0.0, "fall")
    if rises.size < 2:
        raise MeasurementError(f"{rises.size} rising crossings, need at least 2")
    falls = falls[falls > rises[0]]
    numbers = np.r_[np.arange(rises.size, dtype=float), np.searchsorted(rises, falls) - 0.5]
    times = np.r_[rises, falls]
    order = np.argsort(times)
    if np.any(np.diff(numbers[order]) != 0.5):
        raise MeasurementError("rising and falling crossings do not alternate")
    return times[order], numbers[order]


def kick_fit(numbers, residues, kick, previous, ratio):
    """Least-squares fit around one kick, in cycles: the offsets before and after it, and the rest.

    The columns are the offsets before and after the kick, a local slope and curvature for the
    slow drift, the falling edges' offset, and the decaying transients r^m of this kick and of
    the previous one, which the tank's amplitude leaves in the phase for a few cycles.
    """
    local = numbers - kick
    after = local > 0
    columns = [
        (~after).astype(float), after.astype(float), local, local ** 2,
        (numbers % 1.0 != 0).astype(float),
        np.where(after, ratio ** np.clip(local, 0, None), 0.0),
        np.where(numbers > previous, ratio ** np.clip(numbers - previous, 0, None), 0.0),
    ]
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, residues, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasurementError(f"the crossings around the kick at cycle {kick:.2f} do not fix its step")
    misfit = residues - matrix @ solution
    return solution, float(misfit @ misfit)


def phase_steps(t, v, kicks, ratios=RATIOS):
    """Phase of each kick in the cycle and the phase step that it leaves, both in rad.

    The zero crossings of v from one kick spacing before the first kick to the next kick after
    each are fitted around every kick, by kick_fit(), with the ratio per cycle of the amplitude
    transient picked from `ratios` as the one that fits all kicks best. The step is the change
    of offset once the transient has gone, positive when the crossings come earlier. The
    kick's phase is 0 at a rising crossing of v. Returns the phases, the steps, the mean
    period and the ratio.
    """
    times, numbers = crossing_cycles(t, v)
    kicks = _increasing("kick times", kicks, 1)
    if kicks[0] < t[0] or kicks[-1] > t[-1]:
        raise MeasurementError("a kick lies outside the record")
    rises = times[numbers % 1.0 == 0]
    period = float(np.median(np.diff(rises)))
    origin = rises[0]
    residues = (times - origin) / period - numbers
    positions = np.interp(kicks, rises, np.arange(rises.size, dtype=float))
    spacing = np.r_[positions[1:] - positions[:-1], np.inf]
    # The first kick's window starts one spacing before it, and the transient term there takes
    # up what is left of the start-up from the deck's initial condition.
    limits = np.r_[positions[0] - min(spacing[0], positions[0]), positions[:-1]]
    ends = np.r_[positions[1:], np.inf]
    if np.any(np.diff(positions) < 3):
        raise MeasurementError("kicks less than three cycles apart")

    windows = []
    for index, kick in enumerate(positions):
        # the crossings a kick pulse overlaps and the first half cycle after each kick are left out
        chosen = ((numbers > limits[index] + 0.5) & (numbers < ends[index] - 0.05)
                  & ((numbers < kick - 0.05) | (numbers > kick + 0.5)))
        before = np.count_nonzero(chosen & (numbers < kick))
        after = np.count_nonzero(chosen & (numbers > kick))
        if before < 4 or after < 6:
            raise MeasurementError(f"kick {index} has {before} crossings before it and {after} after it, "
                                   "need 4 and 6")
        windows.append(chosen)

    best = None
    for ratio in ratios:
        fits = [kick_fit(numbers[chosen], residues[chosen], kick, previous, ratio)
                for chosen, kick, previous in zip(windows, positions, limits)]
        total = sum(misfit for _, misfit in fits)
        if best is None or total < best[0]:
            best = (total, ratio, fits)
    _, ratio, fits = best

    steps, phases = [], []
    for (solution, _), kick in zip(fits, positions):
        steps.append(-2 * math.pi * (solution[1] - solution[0]))
        phases.append(2 * math.pi * (kick % 1.0))
    return np.array(phases), np.array(steps), period, float(ratio)


# Impulse sensitivity function

def fourier_fit(phases, values, harmonics=HARMONICS):
    """Cosine and sine coefficients [c0, a1, b1, a2, b2, ...] of values sampled at phases."""
    phases = _series("phases", phases, 1)
    values = _series("values", values, 1)
    if phases.size != values.size:
        raise MeasurementError(f"{phases.size} phases for {values.size} values")
    if phases.size < 2 * harmonics + 3:
        raise MeasurementError(f"{phases.size} samples for {harmonics} harmonics, need {2 * harmonics + 3}")
    ordered = np.sort(np.mod(phases, 2 * math.pi))
    gap = np.max(np.diff(np.r_[ordered, ordered[0] + 2 * math.pi])) / (2 * math.pi)
    if gap > LARGEST_GAP:
        raise MeasurementError(f"the samples leave {gap:.2f} of the cycle uncovered")
    matrix = fourier_matrix(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def fourier_matrix(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    harmonics = (len(coefficients) - 1) // 2
    return fourier_matrix(np.atleast_1d(phases), harmonics) @ coefficients


# Device noise

def white_flicker(frequencies, psd):
    """White level w and flicker coefficient k of psd = w + k / f, fitted in relative error."""
    frequencies = _series("frequencies", frequencies, 3)
    psd = _series("spectrum", psd, 3)
    if frequencies.size != psd.size:
        raise MeasurementError(f"{frequencies.size} frequencies for {psd.size} spectrum points")
    if np.any(frequencies <= 0) or np.any(psd <= 0):
        raise MeasurementError("frequencies and spectrum must be positive")
    matrix = np.column_stack([1 / psd, 1 / (frequencies * psd)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(psd), rcond=None)
    return float(white), float(flicker)


def spectrum_at(frequencies, psd, frequency):
    """psd at one frequency inside the sweep, interpolated on log scales."""
    frequencies = _increasing("frequencies", frequencies, 2)
    psd = _series("spectrum", psd, 2)
    if frequencies.size != psd.size or np.any(frequencies <= 0) or np.any(psd <= 0):
        raise MeasurementError("need one positive spectrum point per positive frequency")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasurementError(f"{frequency:.4g} Hz is outside the sweep")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(psd))))


def rate_density(h_first, h_second, first, second, total):
    """Density of h_first i_first + h_second i_second, from the densities of each current and of their sum."""
    values = [np.asarray(value, dtype=float) for value in (h_first, h_second, first, second, total)]
    if not all(np.all(np.isfinite(value)) for value in values):
        raise MeasurementError("sensitivities or densities contain NaN or infinity")
    h_first, h_second, first, second, total = values
    return h_first ** 2 * first + h_second ** 2 * second + h_first * h_second * (total - first - second)


def baseband_rate(h_first, h_second, first, second, total):
    """Density of the cycle's mean rate of phase that noise far below f0 drives, per frequency.

    h_first and h_second are the two tank nodes' impulse sensitivities (rad/C) at bias points
    spread evenly over the cycle, and first, second and total the densities (A^2/Hz, one row
    per bias point) of the noise current into each node and of their sum. At an offset far
    below f0 the phase only sees the cycle's mean of h(theta) i(t), where each node's current
    is taken as one slow source sqrt(S) modulated by the cycle. The correlated share
    rho = |S12| / sqrt(S1 S2) of the real cross spectrum S12 is one source for both nodes and
    the rest is independent per node, so with s the sign of S12

        rate = [mean h1 sqrt(rho S1) + s h2 sqrt(rho S2)]^2
               + [mean h1 sqrt((1 - rho) S1)]^2 + [mean h2 sqrt((1 - rho) S2)]^2

    Without correlation this is the sum over nodes of (mean h sqrt(S))^2.
    """
    h_first = _series("first sensitivity", h_first, 1)
    h_second = _series("second sensitivity", h_second, 1)
    arrays = [np.asarray(value, dtype=float) for value in (first, second, total)]
    if h_second.size != h_first.size or any(array.ndim != 2 or array.shape[0] != h_first.size
                                           or array.shape != arrays[0].shape for array in arrays):
        raise MeasurementError("need both sensitivities and three spectra of equal length at every bias point")
    if arrays[0].shape[1] == 0 or not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("the spectra are empty or contain NaN or infinity")
    if any(np.any(array < 0) for array in arrays):
        raise MeasurementError("a noise density is negative")
    first, second, total = arrays
    cross = (total - first - second) / 2
    product = first * second
    rho = np.clip(np.divide(np.abs(cross), np.sqrt(product), out=np.zeros_like(cross), where=product > 0), 0, 1)
    sign = np.sign(cross)
    h_first, h_second = h_first[:, None], h_second[:, None]
    shared = np.mean(h_first * np.sqrt(rho * first) + sign * h_second * np.sqrt(rho * second), axis=0)
    own_first = np.mean(h_first * np.sqrt((1 - rho) * first), axis=0)
    own_second = np.mean(h_second * np.sqrt((1 - rho) * second), axis=0)
    return shared ** 2 + own_first ** 2 + own_second ** 2


def phase_coefficients(frequencies, baseband, carrier, offset=ANCHOR):
    """a2 (rad^2 Hz) and a3 (rad^2 Hz^2) of S_phi(f) = a2 / f^2 + a3 / f^3, single sided.

    The rate of phase (rad^2/s^2/Hz) has a white part `carrier` from noise around f0 and a
    part `baseband` at each offset, and integrating the rate divides it by (2 pi f)^2. So
    a2 = carrier / (2 pi)^2, and a3 = offset baseband(offset) / (2 pi)^2 makes the form meet
    the simulated density at `offset`. Where the slow noise is not 1/f, as above the tail gate
    filter's corner, the form leaves the density away from `offset`, and the bench's
    form_error_db says by how much.
    """
    if not (np.isfinite(carrier) and carrier > 0):
        raise MeasurementError(f"the white rate density {carrier!r} must be positive")
    rate = spectrum_at(frequencies, baseband, offset)
    return carrier / (2 * math.pi) ** 2, offset * rate / (2 * math.pi) ** 2


def read_spectrum(path):
    """Frequencies and noise PSD from a wrdata file of onoise_spectrum, which ngspice gives per root hertz."""
    frequencies, wave = read_wrdata(path, ["onoise"])
    density = wave["onoise"]
    if np.any(density <= 0):
        raise MeasurementError(f"{path}: the noise density is not positive everywhere")
    return frequencies, density ** 2


# Noise by source

def device_of(name):
    """The device whose total a noise vector is, or None for one of its generators and for the plot's own vectors.

    MOSFET totals are onoise.m.<path>.msky130_fd_pr__<model>, kit resistors give one total for
    each of their rbody and rhead, and a plain resistor gives onoise_r.<path> inside a
    subcircuit and onoise_<name> at the top. Any other name raises.
    """
    name = name.strip()
    if name in PLOT_VECTORS:
        return None
    found = re.fullmatch(r"onoise\.m\.(.+)\.(msky130_fd_pr__\w+)(\.(\w+))?", name)
    if found:
        if found.group(4) is None:
            return found.group(1)
        if found.group(4) in MOSFET_GENERATORS:
            return None
        raise MeasurementError(f"noise vector {name!r}: unknown MOSFET generator {found.group(4)!r}")
    found = (re.fullmatch(r"onoise_r\.((\w+\.)*r\w*?)(_(thermal|1overf))?", name)
             or re.fullmatch(r"onoise_(r\w*?)(_(thermal|1overf))?", name))
    if found:
        if found.group(found.re.groups) is not None:
            return None
        path = found.group(1)
        parent, _, last = path.rpartition(".")
        return parent if last in ("rbody", "rhead") and parent else path
    raise MeasurementError(f"noise vector {name!r} is neither a device total nor a known generator")


def source_of(device, sources=SOURCES):
    """The named source of a device, by the first pattern that its instance path matches."""
    for source, pattern in sources:
        if re.fullmatch(pattern, device):
            return source
    raise MeasurementError(f"device {device!r} belongs to no noise source of the oscillator")


def device_densities(names, values):
    """Frequencies and each device's noise density (the square of ngspice's per root hertz) from a noise plot.

    The devices' densities must add up to the plot's total, so a total counted twice or left
    out raises.
    """
    if len(names) != values.shape[1] or names[0] != "frequency" or "onoise_spectrum" not in names:
        raise MeasurementError("the noise plot has no frequency or onoise_spectrum vector")
    totals, generators = {}, []
    for index, name in enumerate(names):
        device = device_of(name)
        if device is not None:
            totals.setdefault(device, []).append(index)
        elif name not in PLOT_VECTORS:
            generators.append(name)
    if not totals:
        raise MeasurementError("the noise plot holds no device totals")
    densities = {device: np.sum(values[:, columns] ** 2, axis=1) for device, columns in totals.items()}
    total = values[:, names.index("onoise_spectrum")] ** 2
    summed = np.sum(list(densities.values()), axis=0)
    if not np.allclose(summed, total, rtol=1e-6, atol=0):
        worst = float(np.max(np.abs(summed / np.where(total > 0, total, np.nan) - 1)))
        raise MeasurementError(f"the devices' densities differ from the total by up to {worst:.3g} of it")
    return values[:, 0], densities


def density_at(frequencies, psd, frequency):
    """A density that may be zero, at one frequency, on log scales where both neighbours are positive."""
    index = int(np.searchsorted(frequencies, frequency))
    if index == 0 or index >= frequencies.size:
        if np.isclose(frequency, frequencies[min(index, frequencies.size - 1)], rtol=1e-9, atol=0):
            return float(psd[min(index, frequencies.size - 1)])
        raise MeasurementError(f"{frequency:.4g} Hz is outside the sweep")
    low, high = psd[index - 1], psd[index]
    share = ((math.log(frequency) - math.log(frequencies[index - 1]))
             / (math.log(frequencies[index]) - math.log(frequencies[index - 1])))
    if low > 0 and high > 0:
        return float(math.exp(math.log(low) + share * (math.log(high) - math.log(low))))
    return float(low + share * (high - low))


def device_rates(kicked, frequencies, points, offset=ANCHOR):
    """Rate-of-phase densities (rad^2/s^2/Hz) of every device at `offset`: from noise at the offset and from noise around f0.

    `points` holds, for each bias point of `kicked` in order, the devices' densities of the
    noise into lp, into ln and into their sum ({"p": {device: psd}, ...}). Every device is one
    source with its own correlation between lp and ln and goes through the same arithmetic as
    estimate(), and devices are independent, so their rates add.
    """
    coefficients = kicked["coefficients"]
    h_first = fourier_value(coefficients, kicked["angles"])
    h_second = fourier_value(coefficients, kicked["angles"] + math.pi)
    frequencies = _increasing("frequencies", frequencies, 2)
    if len(points) != h_first.size or not points:
        raise MeasurementError(f"{len(points)} bias points of device noise for {h_first.size} sensitivities")
    devices = set(points[0]["p"])
    for found in points:
        if set(found) != {"p", "n", "sum"} or any(set(found[output]) != devices for output in found):
            raise MeasurementError("the bias points' outputs hold different devices")
    near = np.flatnonzero(np.isclose(frequencies, offset, rtol=1e-6, atol=0))
    if near.size != 1:
        raise MeasurementError(f"the noise sweep has no point at {offset:.4g} Hz")
    carrier_frequency = 1 / kicked["period"]
    rates = {}
    for device in sorted(devices):
        spectra = {output: np.array([found[output][device] for found in points]) for output in ("p", "n", "sum")}
        if any(array.shape != (len(points), frequencies.size) for array in spectra.values()):
            raise MeasurementError(f"device {device}: a spectrum has another length than the sweep")
        baseband = baseband_rate(h_first, h_second, *[spectra[output][:, near] for output in ("p", "n", "sum")])[0]
        carrier = np.mean([rate_density(h_first[index] - coefficients[0], h_second[index] - coefficients[0],
                                        *[density_at(frequencies, spectra[output][index], carrier_frequency)
                                          for output in ("p", "n", "sum")])
                           for index in range(len(points))])
        rates[device] = (float(baseband), float(carrier))
    return rates


def phase_noise_dbc(rate, offset=ANCHOR):
    """L in dBc/Hz at `offset` from a rate-of-phase density."""
    if not rate > 0:
        raise MeasurementError(f"a rate-of-phase density of {rate!r} has no phase noise in dB")
    return 10 * math.log10(rate / (2 * math.pi * offset) ** 2 / 2)


def source_shares(rates, sources=SOURCES):
    """Each source's share of the phase noise at 1 MHz, ranked, and L(1 MHz) of the sum over devices.

    A row gives the source, its share in percent of the sum over devices, its own L(1 MHz)
    (None when no device of it has noise), the share of it from noise at the offset, its
    device count and its largest device with that device's share. Sources without devices are
    listed with a share of 0.
    """
    if not rates:
        raise MeasurementError("no device rates")
    grouped = {source: [] for source, _ in sources}
    for device, (baseband, carrier) in rates.items():
        grouped[source_of(device, sources)].append((device, baseband, carrier))
    whole = sum(baseband + carrier for baseband, carrier in rates.values())
    if not whole > 0:
        raise MeasurementError("the devices give no phase noise")
    rows = []
    for source, members in grouped.items():
        baseband = sum(member[1] for member in members)
        total = baseband + sum(member[2] for member in members)
        largest = max(members, key=lambda member: member[1] + member[2], default=None)
        rows.append({
            "source": source,
            "share_pct": 100 * total / whole,
            "l_1mhz_dbc": phase_noise_dbc(total) if total > 0 else None,
            "baseband_share": baseband / total if total > 0 else None,
            "devices": len(members),
            "largest_device": largest[0] if largest else None,
            "largest_share_pct": 100 * (largest[1] + largest[2]) / whole if largest else None,
        })
    rows.sort(key=lambda row: -row["share_pct"])
    return rows, phase_noise_dbc(whole)


def write_sources(path, rows):
    with open(path, "w") as stream:
        stream.write("source,share_pct,l_1mhz_dbchz,baseband_share,devices,largest_device,largest_device_share_pct\n")
        for row in rows:
            values = [row["source"], f"{row['share_pct']:.4f}",
                      "" if row["l_1mhz_dbc"] is None else f"{row['l_1mhz_dbc']:.2f}",
                      "" if row["baseband_share"] is None else f"{row['baseband_share']:.4f}",
                      str(row["devices"]), row["largest_device"] or "",
                      "" if row["largest_share_pct"] is None else f"{row['largest_share_pct']:.4f}"]
            stream.write(",".join(values) + "\n")


# Decks

def transient_deck(corner, band, control, times, charge, stop):
    """The oscillator deck at a fine fixed step with the kicks into lp.

    The divide-by-8 and its load are left out, since they cost a third of the run and sit
    behind the CML divider, which stays on the tank.
    """
    lines = [line for line in stiff_oscillator_lines(corner, band, control, stop, kick=(0.9, 0.3))
             if not line.startswith(("Xdiv8 ", "Xfb_load "))]
    tran = [index for index, line in enumerate(lines) if line.startswith(".tran")]
    if len(tran) != 1:
        raise SimulationError("the oscillator deck has no single .tran line to replace")
    lines[tran[0]] = f".tran {STEP} {stop:.6e} 0 {STEP}"
    return lines + [kick_source("lp", times, charge)]


def noise_deck(corner, band, control, label, points):
    """The oscillator with lp and ln held at each bias point in turn, and three noise runs there.

    The holding sources' currents are sensed by unit CCVS, and the noise of lp, of ln and of
    their sum is written for every point, as a wrdata file of the total and as a rawfile of
    the whole noise plot with every device's contribution beside it.
    """
    lines = [line for line in stiff_oscillator_lines(corner, band, control, 1e-9, kick=(0.9, 0.3))
             if not line.startswith((".tran", ".ic", ".save"))]
    first = points[0]
    lines += [
        f"Vhold_p lp 0 {first[0]:.6f}",
        f"Vhold_n ln 0 {first[1]:.6f}",
        "Hsense_p sense_p 0 Vhold_p 1",
        "Hsense_n sense_n 0 Vhold_n 1",
        "Hsense_m sense_m 0 Vhold_n -1",
        "* .noise needs an input source with an AC value, and the input noise is not used",
        "Vnoise_input noise_input 0 DC 0 AC 1",
        ".control",
        "set wr_singlescale",
        "set numdgt=12",
    ]
    # one point per summary, so that ngspice keeps each device's output density
    sweep = f"dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1"
    files = []
    for index, (p, n) in enumerate(points):
        lines += [f"alter Vhold_p dc = {p:.6f}", f"alter Vhold_n dc = {n:.6f}"]
        names = {}
        for output, probe in (("p", "v(sense_p)"), ("n", "v(sense_n)"), ("sum", "v(sense_p,sense_m)")):
            data = corner.folder / f"{label}_{index}_{output}.txt"
            lines += [f"noise {probe} Vnoise_input {sweep}", f"wrdata {data.name} noise1.onoise_spectrum",
                      "setplot noise1", "set filetype=binary", f"write {data.with_suffix('.raw').name}",
                      "destroy all"]
            names[output] = data
        files.append(names)
    lines.append(".endc")
    return lines, files


# Bench

def bias_points(t, lp, ln, count=BIAS_POINTS):
    """lp and ln at `count` phases of the last whole cycle, phase 0 at a rising crossing of lp - ln."""
    rises = crossings(t, lp - ln, 0.0, "rise")
    if rises.size < 2:
        raise MeasurementError("no whole cycle to take the bias points from")
    start = rises[-2]
    when = start + (rises[-1] - start) * np.arange(count) / count
    return 2 * math.pi * np.arange(count) / count, np.interp(when, t, lp), np.interp(when, t, ln)


def sensitivity_run(corner, band, control, charge=KICK_CHARGE, kicks=KICKS):
    """Impulse sensitivity of lp from one kicked transient, and lp and ln at the bias points."""
    period = 1 / FREQUENCY
    times = kick_times(kicks, period)
    stop = times[-1] + (KICK_CYCLES + 0.5) * period
    label = f"isf_b{band}_{control:.3f}_{charge * 1e15:.1f}fc"
    data = corner.folder / f"{label}.txt"
    lines = transient_deck(corner, band, control, times, charge, stop)
    lines += [".control", "set wr_singlescale", "set numdgt=12", "run", f"wrdata {data.name} v(lp) v(ln)", ".endc"]
    seconds = corner.simulate(label, lines)
    t, wave = read_wrdata(data, ["lp", "ln"])
    return {**sensitivity(t, wave["lp"], wave["ln"], times, charge), "cpu_s": seconds}


def sensitivity(t, lp, ln, times, charge):
    """The kicked transient's impulse sensitivity of lp (rad/C) and the tank's bias points."""
    phases, steps, period, ratio = phase_steps(t, lp - ln, times)
    values = steps / charge
    coefficients = fourier_fit(phases, values)
    before = t < times[0] - KICK_WIDTH
    angles, held_p, held_n = bias_points(t[before], lp[before], ln[before])
    return {"phases": phases, "sensitivity": values, "coefficients": coefficients, "period": period,
            "ratio": ratio, "angles": angles, "held": list(zip(held_p, held_n)), "charge": charge}


def noise_runs(corner, band, control, held, pool=None):
    """Noise spectra of lp, ln and their sum with the tank held at each point, in WORKERS decks.

    Returns the total spectra at each point, each device's spectra there
    ({"p": {device: psd}, "n": ..., "sum": ...}) and the CPU time.
    """
    chunks = [list(range(start, len(held), WORKERS)) for start in range(WORKERS)]

    def run_chunk(number):
        label = f"noise{number}_b{band}_{control:.3f}"
        deck, files = noise_deck(corner, band, control, label, [held[index] for index in chunks[number]])
        for names in files:
            for path in names.values():
                path.unlink(missing_ok=True)
                path.with_suffix(".raw").unlink(missing_ok=True)
        return corner.simulate(label, deck), files

    if pool is None:
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as own:
            results = list(own.map(run_chunk, range(WORKERS)))
    else:
        results = list(pool.map(run_chunk, range(WORKERS)))

    spectra = [None] * len(held)
    devices = [None] * len(held)
    seconds = 0.0
    for indices, (used, files) in zip(chunks, results):
        seconds += used
        for index, names in zip(indices, files):
            found, split = {}, {}
            for output, path in names.items():
                frequencies, found[output] = read_spectrum(path)
                grid, split[output] = device_densities(*read_raw(path.with_suffix(".raw")))
                if grid.size != frequencies.size or not np.allclose(grid, frequencies, rtol=1e-9, atol=0):
                    raise MeasurementError(f"{path.with_suffix('.raw')}: another frequency grid than {path.name}")
            spectra[index] = (frequencies, found)
            devices[index] = split
    return spectra, devices, seconds


def oscillator(corner, band, control, pool=None, charge=KICK_CHARGE, kicks=KICKS):
    """Free-running phase noise of the oscillator at one band and control voltage.

    The keys are the simulated single-sided density S_phi ("s_phi_rad2_hz", rad^2/Hz) at the
    offsets "offset_hz" from 1 kHz to 100 MHz, a2 ("white_rad2_hz") and a3 ("flicker_rad2_hz2")
    of the form S_phi(f) = a2 / f^2 + a3 / f^3 (see phase_coefficients()), L at 1 MHz in
    dBc/Hz (with its white and flicker parts, and straight from the simulated density), the
    largest gap in dB between the form and the simulated density from 10 kHz to 40 MHz, the
    rms and mean of the impulse sensitivity of lp in rad/fC, the kicks used and the CPU time
    of the ngspice runs. The noise current into lp, averaged over the bias points, is given
    as its density at f0 and its flicker coefficient k of k / f below 1 MHz. The offsets with
    the simulated density and the form go into oscillator_phase_noise.csv in the corner's
    folder. "sources" ranks the noise sources by their share of L at 1 MHz (see
    source_shares()), which also go into oscillator_noise_sources.csv, and "l_1mhz_sum_dbc"
    is L at 1 MHz summed over the devices.

    ln's sensitivity is taken as lp's half a cycle on, since the tank is symmetric. Noise
    around f0 and its harmonics is read at f0, where the coil's series loss is filtered by its
    inductance as in the running tank, and noise at the offset itself reaches the phase
    through the cycle's mean sensitivity (baseband_rate()). A pool of at most three workers
    may be passed, which must not be the one that this call runs in.
    """
    kicked = sensitivity_run(corner, band, control, charge, kicks)
    spectra, devices, seconds = noise_runs(corner, band, control, kicked["held"], pool)
    figures, table = estimate(kicked, spectra)
    with open(corner.folder / "oscillator_phase_noise.csv", "w") as stream:
        stream.write("offset_hz,s_phi_rad2_hz,form_rad2_hz\n")
        for row in zip(*table):
            stream.write(",".join(f"{value:.6e}" for value in row) + "\n")
    sources, summed = source_shares(device_rates(kicked, spectra[0][0], devices))
    write_sources(corner.folder / "oscillator_noise_sources.csv", sources)
    return {**figures, "sources": sources, "l_1mhz_sum_dbc": summed, "cpu_s": kicked["cpu_s"] + seconds}


def estimate(kicked, spectra):
    """Phase noise figures from a sensitivity() result and the noise_runs() spectra at its bias points.

    Also returns the offsets with the phase density that the simulations give there and the
    form a2 / f^2 + a3 / f^3.
    """
    if not spectra:
        raise MeasurementError("no bias point has a spectrum")
    coefficients = kicked["coefficients"]
    h_first = fourier_value(coefficients, kicked["angles"])
    h_second = fourier_value(coefficients, kicked["angles"] + math.pi)
    frequencies = spectra[0][0]
    if any(other.size != frequencies.size or np.any(other != frequencies) for other, _ in spectra):
        raise MeasurementError("the bias points' sweeps differ")

    # White noise around f0 and its harmonics, read at f0, through the sensitivity less its
    # mean, since the mean takes the noise at the offset itself below.
    carrier = np.mean([rate_density(h_first[index] - coefficients[0], h_second[index] - coefficients[0],
                                    *[spectrum_at(frequencies, found[output], 1 / kicked["period"])
                                      for output in ("p", "n", "sum")])
                       for index, (_, found) in enumerate(spectra)])

    # noise at the offset itself, through the cycle's mean sensitivity
    offsets = (frequencies >= OFFSET_START) & (frequencies <= OFFSET_STOP)
    densities = [np.array([found[output][offsets] for _, found in spectra]) for output in ("p", "n", "sum")]
    baseband = baseband_rate(h_first, h_second, *densities)
    a2, a3 = phase_coefficients(frequencies[offsets], baseband, carrier)

    # the lp current's own levels, for reference
    node_white = np.mean([spectrum_at(frequencies, found["p"], 1 / kicked["period"]) for _, found in spectra])
    low = frequencies <= FLICKER_STOP
    node_flicker = np.mean([white_flicker(frequencies[low], found["p"][low])[1] for _, found in spectra])

    offset = 1e6
    values = fourier_value(coefficients, np.linspace(0, 2 * math.pi, 256, endpoint=False))
    residual = kicked["sensitivity"] - fourier_value(coefficients, kicked["phases"])
    direct = (baseband + carrier) / (2 * math.pi * frequencies[offsets]) ** 2
    form = a2 / frequencies[offsets] ** 2 + a3 / frequencies[offsets] ** 3

    # the simulated density over the budget's whole grid, which the budget uses in place of the form
    span = (frequencies >= SPECTRUM_START * (1 - 1e-9)) & (frequencies <= SPECTRUM_STOP * (1 + 1e-9))
    if frequencies[span][0] > SPECTRUM_START * (1 + 1e-9) or frequencies[span][-1] < SPECTRUM_STOP * (1 - 1e-9):
        raise MeasurementError(f"the noise sweep does not reach from {SPECTRUM_START:.0e} to {SPECTRUM_STOP:.0e} Hz")
    wide = baseband_rate(h_first, h_second, *[np.array([found[output][span] for _, found in spectra])
                                              for output in ("p", "n", "sum")])
    density = (wide + carrier) / (2 * math.pi * frequencies[span]) ** 2
    result = {
        "offset_hz": frequencies[span],
        "s_phi_rad2_hz": density,
        "white_rad2_hz": a2,
        "flicker_rad2_hz2": a3,
        "l_1mhz_dbc": 10 * math.log10((a2 / offset ** 2 + a3 / offset ** 3) / 2),
        "l_1mhz_white_dbc": 10 * math.log10(a2 / offset ** 2 / 2),
        "l_1mhz_flicker_dbc": 10 * math.log10(a3 / offset ** 3 / 2),
        "l_1mhz_direct_dbc": 10 * math.log10(spectrum_at(frequencies[offsets], direct, offset) / 2),
        "form_error_db": float(np.max(np.abs(10 * np.log10(form / direct)))),
        "isf_rms": float(np.sqrt(np.mean(values ** 2))) * 1e-15,
        "isf_dc": float(coefficients[0]) * 1e-15,
        "isf_residual": float(np.std(residual)) * 1e-15,
        "node_white_a2_hz": float(node_white),
        "node_flicker_a2": float(node_flicker),
        "flicker_corner_hz": a3 / a2,
        "kicks": len(kicked["phases"]),
        "kick_fc": kicked["charge"] * 1e15,
        "bias_points": len(spectra),
        "oscillator_ghz": 1e-9 / kicked["period"],
        "amplitude_ratio_per_cycle": kicked["ratio"],
    }
    return result, (frequencies[span], density, a2 / frequencies[span] ** 2 + a3 / frequencies[span] ** 3)

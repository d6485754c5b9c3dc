"""Settled bench: static phase error at the low end of the searched band's pull range, vctrl free on the filter."""

import concurrent.futures

import numpy as np

from decks import PERIOD, RESOLUTION, TARGET, pfd_ports
from measure import MeasurementError, _curve, crossings, phase_errors, sampled_charge, zero_crossing
from runs import GUESSED_GAIN, SENSE, detector_run, held_start, operating_point, search_frequency
from simulation import Corner
from tuning import search_band

BANDS = 16
# The ripple that each cycle leaves on vctrl relaxes through R into C2 and the oscillator's input
# over about 60 ns, and the pump's charge per cycle follows it for about 15 cycles, by several fC
# at offsets far from the zero. The zero itself moved by under 0.1 ps between cycles 4 to 13, 14
# to 23 and 24 to 33 in 34-cycle runs of six samples at ss, -40 C and 1.71 V, and between cycles
# 4 to 9, 10 to 15 and 14 to 23 in the 24-cycle runs of the 8 samples there.
CYCLES = 16
READ = 6
# the first two offsets at the pins, each side of zero
FIRST = (-30e-12, 30e-12)
SKEW_CYCLES = 3
# a further offset goes this far past the zero that the last two predict
BEYOND = 10e-12
ROUNDS = 4
# the zero from the window before the last may differ by this much
SETTLED = 1.0e-12
# At reltol 1e-3 the zero came 2.5 to 3.8 ps lower at ss, -40 C and 1.71 V than at 1e-4, where the
# trapezoid rule and Gear agree within 0.2 ps.
OPTIONS = ("reltol=1e-4",)


# Measurements

def band_step(at_vcal):
    """Mean spacing of the bank at vcal, from the frequencies of bands 0 and 15 there."""
    try:
        low, high = float(at_vcal[BANDS - 1]), float(at_vcal[0])
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"bands 0 and {BANDS - 1} at vcal are needed, got {at_vcal!r}") from None
    step = (high - low) / (BANDS - 1)
    if not np.isfinite(step) or step <= 0:
        raise MeasurementError(f"band 0 at {high / 1e9:.4f} GHz is not above band {BANDS - 1} at {low / 1e9:.4f} GHz")
    return step


def pull_low_target(at_vcal, step, resolution=RESOLUTION):
    """Frequency of the searched band at the lock voltage of a part at the low end of its pull range.

    The search leaves the band at vcal between `resolution` above the target and one band step
    plus `resolution` below it. A part at that end locks where this part's band runs `step` +
    `resolution` below its frequency at vcal.
    """
    values = [float(value) for value in (at_vcal, step, resolution)]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise MeasurementError(f"frequency, step and resolution must be positive, got {values}")
    return values[0] - values[1] - values[2]


def window_figures(t, wave, vdd, cycles=CYCLES, read=READ):
    """fb - ref at the detector's pins over the last `read` cycles, and the pump's charge per cycle
    over those cycles and the `read` before them."""
    ref_edges = crossings(t, wave["ref"], vdd / 2, "rise")
    if ref_edges.size != cycles + 1:
        raise MeasurementError(f"{ref_edges.size} reference edges, expected {cycles + 1}")
    if not 0 < 2 * read <= cycles:
        raise MeasurementError(f"two windows of {read} cycles do not fit in {cycles}")
    errors = phase_errors(ref_edges, crossings(t, wave["fb"], vdd / 2, "rise"))
    if errors.size != ref_edges.size:
        raise MeasurementError("a reference edge has no fb edge")
    last = ref_edges[cycles - read] - PERIOD / 2
    return {"offset": float(np.mean(errors[cycles - read:cycles])),
            "charge": sampled_charge(t, wave[SENSE], last, PERIOD, read),
            "before": sampled_charge(t, wave[SENSE], last - read * PERIOD, PERIOD, read)}


def bracket_zero(charge_at, first=FIRST, beyond=BEYOND, rounds=ROUNDS, workers=2):
    """Offsets and charges until two neighbours hold a sign change, and the zero between them.

    charge_at(offset) gives the charge per cycle, rising with the offset. After the first
    offsets, each round runs one offset `beyond` past the zero that the straight line through
    the two nearest points predicts.
    """
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        points = dict(zip(first, pool.map(charge_at, first)))
    for round_index in range(rounds + 1):
        offsets, charges = _curve(list(points), list(points.values()))
        if np.any(np.diff(charges) <= 0):
            raise MeasurementError(f"the charge does not rise with the offset: {np.round(charges * 1e15, 2).tolist()} fC")
        if charges[0] <= 0 <= charges[-1]:
            return offsets, charges, zero_crossing(offsets, charges)
        if round_index == rounds:
            break
        near = slice(0, 2) if charges[0] > 0 else slice(-2, None)
        slope = (charges[near][1] - charges[near][0]) / (offsets[near][1] - offsets[near][0])
        guess = offsets[near][0] - charges[near][0] / slope
        offset = float(guess - beyond if charges[0] > 0 else guess + beyond)
        points[offset] = charge_at(offset)
    raise MeasurementError(f"no sign change of the charge from {offsets[0] * 1e12:.1f} to {offsets[-1] * 1e12:.1f} ps "
                           f"after {rounds} more offsets")


# Runs

def pull_low_point(corner):
    """Searched band, vcal, band step and, at the low end of the pull range, vctrl, Kvco and the load."""
    found = {}

    def measured(code):
        found[code] = search_frequency(corner, code)
        return found[code][0]

    band, _ = search_band(measured, TARGET)
    missing = [code for code in (band, 0, BANDS - 1) if code not in found]
    with concurrent.futures.ThreadPoolExecutor(len(missing) or 1) as pool:
        for code, result in zip(missing, pool.map(lambda code: search_frequency(corner, code), missing)):
            found[code] = result
    at_vcal, vcal = found[band]
    step = band_step({code: value[0] for code, value in found.items()})
    target = pull_low_target(at_vcal, step)
    point = operating_point(corner, band, vcal - (at_vcal - target) / GUESSED_GAIN, target=target)
    return {"band": band, "vcal": vcal, "at_vcal": at_vcal, "step": step, "target": target, **point}


def pin_skew(corner, point, ports):
    """fb - ref at the detector's pins less the offset at the sources, from a few cycles at zero offset.

    fb comes through more stages than ref, so the first offsets are set from this to fall either
    side of zero at the pins.
    """
    t, wave, _ = detector_run(corner, "settled_skew", [0.0], point["lock"], point["load"], ports,
                              per_offset=SKEW_CYCLES, top=True)
    return window_figures(t, wave, corner.vdd, cycles=SKEW_CYCLES, read=1)["offset"]


def settled_run(corner, offset, point, ports):
    """Pin offset and charge per cycle of one run at a fixed offset, from the pull range's low end."""
    label = f"settled_{'m' if offset < 0 else 'p'}{abs(offset) * 1e12:.1f}ps"
    t, wave, _ = detector_run(corner, label, [offset], point["lock"], point["load"], ports, per_offset=CYCLES,
                              top=True, options=OPTIONS)
    held_start(wave, point["lock"], label)
    return window_figures(t, wave, corner.vdd)


def run():
    corner = Corner()
    ports = pfd_ports(corner.netlist)
    point = pull_low_point(corner)
    oscillator_cpu = corner.cpu
    runs = {}

    def charge_at(offset):
        runs[offset] = settled_run(corner, offset, point, ports)
        return runs[offset]["charge"]

    skew = pin_skew(corner, point, ports)
    nominal, _, _ = bracket_zero(charge_at, first=tuple(offset - skew for offset in FIRST))
    offsets = np.array([runs[offset]["offset"] for offset in nominal])
    charges = np.array([runs[offset]["charge"] for offset in nominal])
    static = zero_crossing(offsets, charges)
    before = zero_crossing(offsets, [runs[offset]["before"] for offset in nominal])
    if abs(static - before) > SETTLED:
        raise MeasurementError(f"the zero moved {(static - before) * 1e12:+.2f} ps between the last two windows "
                               f"of {READ} cycles, so the charge has not settled")

    figures = {
        "static_error_ps": abs(static) * 1e12,
        "static_offset_ps": static * 1e12,
        "settling_ps": (static - before) * 1e12,
        "lock_band": point["band"],
        "vcal_v": point["vcal"],
        "band_step_mhz": point["step"] / 1e6,
        "pull_low_mhz": (point["target"] - point["at_vcal"]) / 1e6,
        "pull_low_vctrl_v": point["lock"],
        "kvco_mhz_per_v": point["gain"] / 1e6,
        "vco_input_pf": point["load"] * 1e12,
        "pin_skew_ps": skew * 1e12,
        "pump_gain_fc_per_ps": float(np.polyfit(offsets, charges, 1)[0]) * 1e-12 / 1e-15,
        "tuning_drift_mhz": corner.worst_drift() / 1e6,
        "oscillator_cpu_s": oscillator_cpu,
        "bench_cpu_s": corner.cpu,
    }
    for index, (offset, charge) in enumerate(zip(offsets, charges), 1):
        figures[f"offset_{index}_ps"] = offset * 1e12
        figures[f"charge_{index}_fc"] = charge * 1e15
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"note: static_error_ps is fb - ref at zero net charge per cycle, in magnitude, from open-loop runs of the "
          f"detector, pump and filter on transistors that start with vctrl and vc1 at the low end of the searched "
          f"band's pull range and leave them free on the filter and the oscillator's input for {CYCLES} reference "
          f"cycles at one offset each. The charge is the pump's own over the last {READ} cycles, and settling_ps is how "
          f"far the zero moves from the {READ} cycles before them, which must stay within {SETTLED * 1e12:g} ps")
    print(f"note: the low end of the pull range is where the searched band runs one band step (the bank's mean spacing "
          f"at vcal) plus the counted race's {RESOLUTION / 1e6:g} MHz below its frequency at vcal, on the oscillator's "
          "transistors at this corner")


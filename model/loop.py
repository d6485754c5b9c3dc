#!/usr/bin/env python3
"""Linear model of the ALRIC charge-pump loop."""

import argparse
import dataclasses
import math
import sys

import numpy as np


class LoopError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Loop:
    icp: float                # pump current (A)
    r: float                  # loop resistor (ohm)
    c1: float                 # series capacitor (F)
    c2: float                 # shunt capacitor (F)
    kvco: float               # oscillator gain (Hz/V)
    n: int = 32               # divide ratio
    delay: float = 0.0        # loop delay (s)
    reference: float = 80e6   # reference frequency (Hz)
    lag_share: float = 0.0    # share of a control step that reaches the frequency late
    lag_tau: float = 0.0      # time constant of that share (s)

    def __post_init__(self):
        for name in ("icp", "r", "c1", "c2", "kvco", "reference"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise LoopError(f"{name} must be a number, got {value!r}")
            if not math.isfinite(value) or value <= 0:
                raise LoopError(f"{name} must be positive and finite, got {value!r}")
        if isinstance(self.n, bool) or not isinstance(self.n, (int, np.integer)) or self.n < 1:
            raise LoopError(f"n must be a positive integer, got {self.n!r}")
        if not isinstance(self.delay, (int, float, np.floating)) or not math.isfinite(self.delay) or self.delay < 0:
            raise LoopError(f"delay must be zero or positive, got {self.delay!r}")
        for name in ("lag_share", "lag_tau"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
                raise LoopError(f"{name} must be a number, got {value!r}")
        if not 0 <= self.lag_share < 1 or self.lag_tau < 0 or (self.lag_share > 0 and self.lag_tau == 0):
            raise LoopError(f"a lag needs a share in [0, 1) and a positive time constant, got "
                            f"{self.lag_share!r} and {self.lag_tau!r}")

    @property
    def period(self):
        return 1.0 / self.reference

    @property
    def tau(self):
        """Time constant of the charge shared between C2 and C1 through R."""
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)


# Transfer functions, s in rad/s

def detector_gain(loop):
    """Average pump current per radian of phase error (A/rad)."""
    return loop.icp / (2 * math.pi)


def filter_impedance(loop, s):
    """R in series with C1, both across C2 (ohm)."""
    s = np.asarray(s, dtype=complex)
    series = loop.r + 1 / (s * loop.c1)
    shunt = 1 / (s * loop.c2)
    return series * shunt / (series + shunt)


def oscillator_gain(loop, s):
    """Output phase per volt of control (rad/V), with lag_share of Kvco arriving through lag_tau."""
    s = np.asarray(s, dtype=complex)
    lag = 1 - loop.lag_share + loop.lag_share / (1 + s * loop.lag_tau)
    return 2 * math.pi * loop.kvco * lag / s


def open_loop(loop, s):
    s = np.asarray(s, dtype=complex)
    forward = detector_gain(loop) * filter_impedance(loop, s) * oscillator_gain(loop, s)
    return forward * np.exp(-s * loop.delay) / loop.n


def closed_loop(loop, s):
    """Output phase over reference phase, divided by N so that it is 1 at DC."""
    gain = open_loop(loop, s)
    return gain / (1 + gain)


def error_transfer(loop, s):
    """Phase error over reference phase."""
    return 1 / (1 + open_loop(loop, s))


# Frequency-domain figures, f in Hz

def _magnitude_db(loop, f):
    return 20 * np.log10(np.abs(closed_loop(loop, 2j * math.pi * np.asarray(f, dtype=float))))


def _grid(loop):
    """Log grid from far below the loop's zero to the reference frequency."""
    zero = 1 / (2 * math.pi * loop.r * loop.c1)
    return np.logspace(math.log10(zero / 100), math.log10(loop.reference), 4000)


def peaking_db(loop):
    f = _grid(loop)
    magnitude = _magnitude_db(loop, f)
    index = int(np.argmax(magnitude))
    if 0 < index < f.size - 1:
        # golden-section refinement around the grid's peak
        low, high = f[index - 1], f[index + 1]
        ratio = (math.sqrt(5) - 1) / 2
        for _ in range(60):
            a = high - ratio * (high - low)
            b = low + ratio * (high - low)
            if _magnitude_db(loop, a) > _magnitude_db(loop, b):
                high = b
            else:
                low = a
        return max(float(_magnitude_db(loop, (low + high) / 2)), 0.0)
    return max(float(magnitude[index]), 0.0)


def bandwidth(loop):
    """Frequency (Hz) where the closed-loop gain last falls through -3 dB."""
    f = _grid(loop)
    above = _magnitude_db(loop, f) > -20 * math.log10(math.sqrt(2)) - 1e-12
    if above[-1]:
        raise LoopError("the closed loop does not fall to -3 dB below the reference frequency")
    if not above[0]:
        raise LoopError("the closed loop is below -3 dB at the bottom of the grid")
    index = int(np.flatnonzero(above)[-1])
    low, high = f[index], f[index + 1]
    target = -20 * math.log10(math.sqrt(2))
    for _ in range(80):
        middle = math.sqrt(low * high)
        if _magnitude_db(loop, middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def crossover(loop):
    """Unity-gain frequency of the open loop (Hz) and its phase margin (degrees)."""
    f = _grid(loop)
    gain = np.abs(open_loop(loop, 2j * math.pi * f))
    index = np.flatnonzero((gain[:-1] >= 1) & (gain[1:] < 1))
    if index.size != 1:
        raise LoopError(f"the open loop crosses unity gain {index.size} times")
    low, high = f[index[0]], f[index[0] + 1]
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(open_loop(loop, 2j * math.pi * middle)) >= 1:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    phase = math.degrees(np.angle(open_loop(loop, 2j * math.pi * unity)))
    return unity, 180 + phase


# Phase-step response in the time domain

def step_response(loop, start_error, cycles):
    """Phase error t(fb) - t(ref) in seconds at each of `cycles` reference edges, the first
    being `start_error`, with the loop starting at rest otherwise.

    The pump is taken as a charge packet Icp * error delivered one loop delay after each
    reference edge, which is exact for a linear sampled loop whose pulses are short
    against the period. Between packets the filter and the oscillator are solved in
    closed form, so nothing is lost to a time step.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise LoopError(f"cycles must be a positive integer, got {cycles!r}")
    if not isinstance(start_error, (int, float, np.floating)) or not math.isfinite(start_error):
        raise LoopError(f"start error must be a finite number, got {start_error!r}")
    if loop.delay >= loop.period:
        raise LoopError(f"loop delay {loop.delay:g} s is not shorter than the reference period")

    total = loop.c1 + loop.c2
    share = loop.c1 / total

    # state: mean voltage on both capacitors, vctrl - vc1, fb phase lag (s)
    mean, split, error = 0.0, 0.0, float(start_error)
    errors = np.empty(int(cycles))

    def advance(mean, split, error, duration):
        decay = math.exp(-duration / loop.tau)
        area = mean * duration + share * split * loop.tau * (1 - decay)
        # a higher vctrl runs the oscillator fast, so fb comes earlier
        error -= loop.period * loop.kvco * area / loop.n
        return mean, split * decay, error

    for cycle in range(int(cycles)):
        errors[cycle] = error
        charge = loop.icp * error
        mean, split, error = advance(mean, split, error, loop.delay)
        mean += charge / total
        split += charge / loop.c2
        mean, split, error = advance(mean, split, error, loop.period - loop.delay)
    return errors


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Bandwidth, peaking and phase-step response of the linear loop.")
    parser.add_argument("--icp", type=float, required=True, help="pump current (A)")
    parser.add_argument("--r", type=float, required=True, help="loop resistor (ohm)")
    parser.add_argument("--c1", type=float, required=True, help="series capacitor (F)")
    parser.add_argument("--c2", type=float, required=True, help="shunt capacitor (F)")
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain (Hz/V)")
    parser.add_argument("--n", type=int, default=32, help="divide ratio")
    parser.add_argument("--delay", type=float, default=0.0, help="loop delay (s)")
    parser.add_argument("--reference", type=float, default=80e6, help="reference frequency (Hz)")
    parser.add_argument("--step", type=float, help="print the response to this phase step (s)")
    parser.add_argument("--cycles", type=int, default=320, help="reference cycles of the step response")
    options = parser.parse_args(argv)
    try:
        loop = Loop(options.icp, options.r, options.c1, options.c2, options.kvco, options.n,
                    options.delay, options.reference)
        unity, margin = crossover(loop)
        print(f"bandwidth_mhz = {bandwidth(loop) / 1e6:.4f}")
        print(f"peaking_db = {peaking_db(loop):.3f}")
        print(f"crossover_mhz = {unity / 1e6:.4f}")
        print(f"phase_margin_deg = {margin:.2f}")
        if options.step is not None:
            for cycle, value in enumerate(step_response(loop, options.step, options.cycles)):
                print(f"{cycle} {value:.6e}")
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

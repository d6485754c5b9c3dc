import dataclasses
import importlib.util
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# loaded by path under its own name, because the loop bench is also a module called loop
if "linear_loop" not in sys.modules:
    _spec = importlib.util.spec_from_file_location("linear_loop", ROOT / "model/loop.py")
    sys.modules["linear_loop"] = importlib.util.module_from_spec(_spec)
    _spec.loader.exec_module(sys.modules["linear_loop"])
model = sys.modules["linear_loop"]
Loop, LoopError = model.Loop, model.LoopError

# The plan's first loop budget
BUDGET = Loop(icp=133e-6, r=14.4e3, c1=50e-12, c2=1.3e-12, kvco=150e6, n=32, delay=2e-9)


def second_order(loop):
    """Natural frequency (rad/s) and damping of the loop with C2 and the delay left out."""
    omega = math.sqrt(loop.icp * loop.kvco / (loop.n * loop.c1))
    zeta = loop.r / 2 * math.sqrt(loop.icp * loop.kvco * loop.c1 / loop.n)
    return omega, zeta


# Only C1 and R: a type-II second-order loop with closed forms
IDEAL = Loop(icp=100e-6, r=10e3, c1=40e-12, c2=40e-18, kvco=120e6, n=32, delay=0.0)


# Budget

def test_budget_bandwidth_and_peaking():
    assert model.bandwidth(BUDGET) == pytest.approx(1.92e6, abs=0.02e6)
    assert model.peaking_db(BUDGET) == pytest.approx(1.0, abs=0.05)


def test_budget_crossover_and_margin():
    unity, margin = model.crossover(BUDGET)
    assert unity == pytest.approx(1.39e6, abs=0.01e6)
    assert margin == pytest.approx(71, abs=0.5)


@pytest.mark.parametrize("field", ["icp", "kvco"])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_moves_bandwidth(field, factor):
    moved = dataclasses.replace(BUDGET, **{field: getattr(BUDGET, field) * factor})
    assert abs(model.bandwidth(moved) - 1.92e6) > 0.4e6


def test_delay_adds_peaking():
    assert model.peaking_db(dataclasses.replace(BUDGET, delay=30e-9)) > model.peaking_db(BUDGET) + 0.2


# Closed forms of the second-order loop

def test_second_order_bandwidth():
    omega, zeta = second_order(IDEAL)
    a = 1 + 2 * zeta ** 2
    expected = omega * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    assert model.bandwidth(IDEAL) == pytest.approx(expected, rel=1e-3)


def test_second_order_peaking():
    omega, zeta = second_order(IDEAL)
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    power = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
    assert model.peaking_db(IDEAL) == pytest.approx(10 * math.log10(power), abs=0.005)


def test_second_order_step_response():
    # A fast reference makes the sampled loop continuous.
    fast = dataclasses.replace(IDEAL, reference=8e9)
    omega, zeta = second_order(fast)
    assert zeta < 1
    cycles = 16000
    errors = model.step_response(fast, 1e-9, cycles)
    t = np.arange(cycles) / fast.reference
    damped = omega * math.sqrt(1 - zeta ** 2)
    expected = 1e-9 * np.exp(-zeta * omega * t) * (np.cos(damped * t) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * t))
    assert np.max(np.abs(errors - expected)) < 0.005e-9


def test_sampled_step_response_near_continuous_at_80_mhz():
    # A packet at each edge stands for a whole period of current, about half a period
    # early, so the two differ by a few percent of the step.
    prompt = dataclasses.replace(BUDGET, delay=0.0)
    slow = model.step_response(prompt, 1e-9, 400)
    continuous = model.step_response(dataclasses.replace(prompt, reference=8e9), 1e-9, 40000)[::100]
    assert np.max(np.abs(slow - continuous)) < 0.06e-9


# Sign and scale of the step response

def test_step_response_corrects_the_error():
    errors = model.step_response(BUDGET, 1e-9, 400)
    assert errors[0] == 1e-9
    assert errors[1] < errors[0]
    assert abs(errors[-1]) < 0.01e-9
    negative = model.step_response(BUDGET, -1e-9, 400)
    assert np.allclose(negative, -errors)


@pytest.mark.parametrize("field", ["icp", "kvco"])
def test_step_response_sees_factor_of_two(field):
    errors = model.step_response(BUDGET, 1e-9, 200)
    moved = model.step_response(dataclasses.replace(BUDGET, **{field: getattr(BUDGET, field) * 2}), 1e-9, 200)
    assert np.max(np.abs(moved - errors)) > 0.1e-9


def test_step_response_first_cycles_by_hand():
    # With no delay the first packet Icp * e lands on C2 and the error falls by
    # T * Kvco / N times the area under vctrl over one period.
    loop = dataclasses.replace(BUDGET, delay=0.0)
    errors = model.step_response(loop, 1e-9, 2)
    charge = loop.icp * 1e-9
    total = loop.c1 + loop.c2
    split = charge / loop.c2
    area = charge / total * loop.period + loop.c1 / total * split * loop.tau * (1 - math.exp(-loop.period / loop.tau))
    assert errors[1] == pytest.approx(1e-9 - loop.period * loop.kvco * area / loop.n, rel=1e-9)


# Garbled input

@pytest.mark.parametrize("change", [
    {"c1": -50e-12}, {"c2": 0.0}, {"r": float("nan")}, {"icp": float("inf")}, {"n": 0},
    {"n": 32.0}, {"kvco": -150e6}, {"delay": -1e-9}, {"icp": "133u"}, {"reference": 0.0},
])
def test_garbled_parameters_raise(change):
    values = dataclasses.asdict(BUDGET)
    values.update(change)
    with pytest.raises(LoopError):
        Loop(**values)


@pytest.mark.parametrize("start, cycles", [(float("nan"), 10), (1e-9, 0), (1e-9, 2.5)])
def test_garbled_step_arguments_raise(start, cycles):
    with pytest.raises(LoopError):
        model.step_response(BUDGET, start, cycles)


def test_delay_beyond_period_raises():
    with pytest.raises(LoopError):
        model.step_response(dataclasses.replace(BUDGET, delay=20e-9), 1e-9, 10)


def test_command_line(capsys):
    assert model.main(["--icp", "133e-6", "--r", "14.4e3", "--c1", "50e-12", "--c2", "1.3e-12",
                       "--kvco", "150e6", "--delay", "2e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bandwidth_mhz"]) == pytest.approx(1.92, abs=0.02)
    assert model.main(["--icp", "-1", "--r", "14.4e3", "--c1", "50e-12", "--c2", "1.3e-12", "--kvco", "150e6"]) == 1


# Varactor lag

TT = dict(icp=161.5e-6, r=14.56e3, c1=50.1e-12, c2=2.92e-12, kvco=125e6, n=32, delay=2e-9)

def test_no_lag_leaves_the_loop_alone():
    plain = model.Loop(**TT)
    lagged = model.Loop(**TT, lag_share=0.0, lag_tau=259e-9)
    assert model.bandwidth(lagged) == pytest.approx(model.bandwidth(plain), rel=1e-12)


def test_lag_lowers_the_bandwidth_and_raises_the_peaking():
    plain = model.Loop(**TT)
    lagged = model.Loop(**TT, lag_share=0.17, lag_tau=259e-9)
    more = model.Loop(**TT, lag_share=0.34, lag_tau=259e-9)
    assert model.bandwidth(more) < model.bandwidth(lagged) < 0.95 * model.bandwidth(plain)
    assert model.peaking_db(more) > model.peaking_db(lagged) > model.peaking_db(plain) + 0.2


def test_lag_gain_known_answer():
    loop = model.Loop(**TT, lag_share=0.2, lag_tau=100e-9)
    s = 2j * math.pi * 1e9
    assert abs(model.oscillator_gain(loop, s) * s / (2 * math.pi * loop.kvco)) == pytest.approx(0.8, rel=1e-3)
    s = 2j * math.pi * 1e3
    assert abs(model.oscillator_gain(loop, s) * s / (2 * math.pi * loop.kvco)) == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("share, tau", [(1.0, 1e-7), (-0.1, 1e-7), (0.2, 0.0), (0.2, -1e-7), (float("nan"), 1e-7)])
def test_garbled_lag_fails(share, tau):
    with pytest.raises(model.LoopError):
        model.Loop(**TT, lag_share=share, lag_tau=tau)

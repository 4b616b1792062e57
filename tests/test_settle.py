#=====================================================================
# test_settle.py   settling finder
#=====================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from tsb import settle  # noqa: E402

TOL = 0.5e-3


def step(tau, start=0.5, final=2.5, t0=100e-9, end=480e-9, dt=0.05e-9):
    """Previous level until t0, then an exponential approach to final."""
    t = np.arange(0.0, end + dt / 2, dt)
    v = np.where(t < t0, start, final - (final - start) * np.exp(-(t - t0) / tau))
    return t, v


def expected(tau, swing=2.0):
    return tau * math.log(swing / TOL)


@pytest.mark.parametrize("start, final", [(0.5, 2.5), (2.5, 0.5)])
def test_known_exponential(start, final):
    t, v = step(20e-9, start, final)
    assert settle.settle_time(t, v, 100e-9, TOL, v_final=final) == pytest.approx(expected(20e-9), abs=0.05e-9)


def test_final_value_from_window_end():
    t, v = step(20e-9)
    found = settle.settle_time(t, v, 100e-9, TOL)
    assert found == pytest.approx(expected(20e-9), abs=0.3e-9)


def test_measured_from_t0_not_zero():
    t, v = step(20e-9, t0=200e-9)
    assert settle.settle_time(t, v, 200e-9, TOL, v_final=2.5) == pytest.approx(expected(20e-9), abs=0.05e-9)


def test_late_glitch_counts():
    t, v = step(10e-9)
    v = v.copy()
    v[(t > 300e-9) & (t < 301e-9)] += 2e-3
    found = settle.settle_time(t, v, 100e-9, TOL, v_final=2.5)
    assert 200e-9 < found < 201.1e-9


def test_already_settled_is_zero():
    t = np.linspace(0, 100e-9, 101)
    assert settle.settle_time(t, np.full(101, 1.5), 10e-9, TOL) == 0.0


def test_window_end_limits_trace():
    t, v = step(20e-9, end=900e-9)
    v = np.where(t > 600e-9, 0.5, v)
    assert settle.settle_time(t, v, 100e-9, TOL, end=580e-9) == pytest.approx(expected(20e-9), abs=0.3e-9)


def test_never_settles():
    t = np.linspace(0, 400e-9, 4001)
    with pytest.raises(settle.NotSettled):
        settle.settle_time(t, 1.0 + 1e5 * t, 0.0, TOL)
    t, v = step(200e-9)
    with pytest.raises(settle.NotSettled):
        settle.settle_time(t, v, 100e-9, TOL, v_final=2.5)


def test_worst_of_both_orders():
    slow, fast = step(30e-9, 0.5, 2.5), step(20e-9, 2.5, 0.5)
    for first, second, worst_name, tau in [(slow, fast, "rise", 30e-9), (fast, slow, "fall", 30e-9)]:
        directions = {"rise": (*first, 100e-9, 480e-9), "fall": (*second, 100e-9, 480e-9)}
        name, worst, times = settle.worst_settle(directions, TOL)
        assert name == worst_name
        assert worst == pytest.approx(expected(tau), abs=0.5e-9)
        assert min(times.values()) == pytest.approx(expected(20e-9), abs=0.3e-9)


@pytest.mark.parametrize("t, v, t0", [
    ([], [], 0.0),
    ([0.0, 1e-9], [0.0, 1.0], 0.0),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0], 0.0),
    ([0.0, 2e-9, 1e-9, 3e-9], [0.0, 1.0, 1.0, 1.0], 0.0),
    ([0.0, 1e-9, 1e-9, 3e-9], [0.0, 1.0, 1.0, 1.0], 0.0),
    ([0.0, 1e-9, 2e-9, 3e-9], [0.0, float("nan"), 1.0, 1.0], 0.0),
    ([0.0, 1e-9, 2e-9, 3e-9], [0.0, 1.0, 1.0, 1.0], 5e-9),
])
def test_garbled_input(t, v, t0):
    with pytest.raises(ValueError):
        settle.settle_time(t, v, t0, TOL)


def test_no_directions():
    with pytest.raises(ValueError):
        settle.worst_settle({}, TOL)

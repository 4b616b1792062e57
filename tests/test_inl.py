#=====================================================================
# test_inl.py   endpoint-fit INL
#=====================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from tsb import inl  # noqa: E402

RAMP = np.linspace(0.5, 2.5, 17)


def bowed(vin, peak_mv=2.0, gain=0.99, offset=0.01):
    return gain * vin + offset + 1e-3 * peak_mv * (vin - 0.5) * (2.5 - vin)


def test_known_bow():
    worst, errors = inl.endpoint_inl(RAMP, bowed(RAMP))
    assert worst == pytest.approx(2.0 * 0.99 / 0.99, abs=1e-9)
    assert errors[8] == pytest.approx(2.0, abs=1e-9)
    assert errors[0] == pytest.approx(0.0, abs=1e-12)
    assert errors[-1] == pytest.approx(0.0, abs=1e-12)


def test_sign_of_deviation():
    worst, errors = inl.endpoint_inl(RAMP, bowed(RAMP, peak_mv=-0.7))
    assert worst == pytest.approx(0.7, abs=1e-9)
    assert errors[8] == pytest.approx(-0.7, abs=1e-9)


def test_decreasing_order_same_answer():
    worst, errors = inl.endpoint_inl(RAMP[::-1], bowed(RAMP)[::-1])
    assert worst == pytest.approx(2.0, abs=1e-9)


def test_single_outlier_either_side():
    vout = RAMP.copy()
    vout[3] += 0.4e-3
    vout[12] -= 0.9e-3
    assert inl.endpoint_inl(RAMP, vout)[0] == pytest.approx(0.9, abs=1e-9)
    vout = RAMP.copy()
    vout[3] += 0.9e-3
    vout[12] -= 0.4e-3
    assert inl.endpoint_inl(RAMP, vout)[0] == pytest.approx(0.9, abs=1e-9)


def test_straight_line_is_zero():
    assert inl.endpoint_inl(RAMP, 1.02 * RAMP - 0.03)[0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("vin, vout", [
    ([0.5, 2.5], [0.5, 2.5]),
    ([0.5, 1.5, 2.5], [0.5, 2.5]),
    ([0.5, float("nan"), 2.5], [0.5, 1.5, 2.5]),
    ([0.5, 1.5, 2.5], [0.5, float("inf"), 2.5]),
    ([0.5, 2.0, 1.5, 2.5], [0.5, 2.0, 1.5, 2.5]),
    ([0.5, 1.5, 1.5, 2.5], [0.5, 1.5, 1.5, 2.5]),
    ([0.5, 1.5, 2.5], [1.0, 1.2, 1.0]),
    ([1.0, 1.0, 1.0], [0.5, 1.5, 2.5]),
])
def test_rejects(vin, vout):
    with pytest.raises(ValueError):
        inl.endpoint_inl(vin, vout)

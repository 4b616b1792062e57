#=====================================================================
# test_trim.py   trim search and trim pin codes
#=====================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import trim  # noqa: E402

LSB_MV = 0.45


def linear_part(offset_mv):
    reads = []

    def read(code):
        reads.append(code)
        return offset_mv + code * LSB_MV
    return read, reads


def best_residual(offset_mv):
    return min(abs(offset_mv + code * LSB_MV) for code in range(-15, 16))


# ---------------------------------------------------------------------
# pins
# ---------------------------------------------------------------------
def test_pin_levels_known():
    assert trim.pin_levels(0) == (0, 0, 0, 0, 0)
    assert trim.pin_levels(-5) == (1, 0, 1, 0, 1)
    assert trim.pin_levels(6) == (0, 0, 1, 1, 0)
    assert trim.pin_levels(15) == (0, 1, 1, 1, 1)
    assert trim.pin_levels(-8) == (1, 1, 0, 0, 0)


def test_pin_round_trip():
    for code in range(-15, 16):
        assert trim.code_from_pins(trim.pin_levels(code)) == code
    assert trim.code_from_pins((1, 0, 0, 0, 0)) == 0


@pytest.mark.parametrize("code", [16, -16, 1.5, True, "3"])
def test_pin_levels_reject(code):
    with pytest.raises(ValueError):
        trim.pin_levels(code)


@pytest.mark.parametrize("levels", [(0, 0, 0, 0), (0, 0, 2, 0, 0), (0, 0, 0, 0, 0, 0)])
def test_code_from_pins_reject(levels):
    with pytest.raises(ValueError):
        trim.code_from_pins(levels)


# ---------------------------------------------------------------------
# search
# ---------------------------------------------------------------------
def test_positive_offset_takes_negative_code():
    read, reads = linear_part(2.0)
    found = trim.search(read)
    assert found.code == -4
    assert found.residual_mv == pytest.approx(0.2)
    assert reads[0] == 0 and len(reads) <= 6


def test_negative_offset_takes_positive_code():
    read, reads = linear_part(-2.0)
    found = trim.search(read)
    assert found.code == 4
    assert found.residual_mv == pytest.approx(-0.2)


def test_bits_from_the_top():
    read, reads = linear_part(3.0)
    found = trim.search(read)
    assert reads[:5] == [0, -8, -4, -6, -7]
    assert found.code == -7
    assert found.tried == [(code, 3.0 + code * LSB_MV) for code in reads]


OFFSETS = sorted(set(np.round(np.arange(-6.0, 6.0001, 0.05), 4))
                 | {k * LSB_MV for k in range(-13, 14)}
                 | {(k + 0.5) * LSB_MV for k in range(-13, 13)}
                 | {-8.0, -7.0, 6.9, 7.5, 12.0})


@pytest.mark.parametrize("offset_mv", OFFSETS)
def test_best_code_within_six_reads(offset_mv):
    read, reads = linear_part(offset_mv)
    found = trim.search(read)
    assert len(reads) <= 6
    assert len(set(reads)) == len(reads)
    assert -15 <= found.code <= 15
    assert found.residual_mv == pytest.approx(offset_mv + found.code * LSB_MV, abs=1e-12)
    assert abs(found.residual_mv) <= best_residual(offset_mv) + 1e-9


def test_exact_tie_keeps_smaller_magnitude():
    read, reads = linear_part(LSB_MV / 2)
    assert trim.search(read).code == 0
    read, reads = linear_part(-2.5 * LSB_MV)
    assert trim.search(read).code == 2


def test_out_of_range_stops_at_full_scale():
    read, reads = linear_part(9.0)
    found = trim.search(read)
    assert found.code == -15
    assert found.residual_mv == pytest.approx(9.0 - 15 * LSB_MV)
    read, reads = linear_part(-9.0)
    assert trim.search(read).code == 15


def test_zero_offset_needs_one_read():
    read, reads = linear_part(0.0)
    assert trim.search(read).code == 0
    assert reads == [0]


def test_failed_read_raises():
    with pytest.raises(ValueError):
        trim.search(lambda code: float("nan"))

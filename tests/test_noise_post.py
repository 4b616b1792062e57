# =====================================================================
# test_noise_post.py   spectrum integration of the noise bench
# =====================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES / "post"))
import noise_post  # noqa: E402
from tsb import noise  # noqa: E402

BOLTZMANN = 1.380649e-23


def one_pole(resistance, capacitance, temperature=300.0, start=1e3, stop=1e12):
    """White resistor noise filtered by RC: integrates to kT/C."""
    frequency = np.logspace(math.log10(start), math.log10(stop), 4001)
    pole = 1 / (2 * math.pi * resistance * capacitance)
    density = np.sqrt(4 * BOLTZMANN * temperature * resistance / (1 + (frequency / pole) ** 2))
    return frequency, density


def test_rc_integrates_to_kt_over_c():
    frequency, density = one_pole(10e3, 2e-12)
    expected = math.sqrt(BOLTZMANN * 300.0 / 2e-12)
    assert noise.integrated_rms(frequency, density) == pytest.approx(expected, rel=0.01)


def test_scales_with_capacitance_not_resistance():
    small = noise.integrated_rms(*one_pole(10e3, 0.5e-12))
    large = noise.integrated_rms(*one_pole(1e3, 2e-12))
    assert small / large == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("bad", [
    ([1.0], [1e-9]),
    ([1.0, 2.0], [1e-9]),
    ([2.0, 1.0], [1e-9, 1e-9]),
    ([1.0, 2.0], [1e-9, float("nan")]),
    ([1.0, 2.0], [1e-9, -1e-9]),
])
def test_bad_spectra_fail(bad):
    with pytest.raises(ValueError):
        noise.integrated_rms(*bad)


def write_spectra(folder, sampling, reset, read, c_sum=0.6e-12, c_cell=2e-12):
    (folder / "noise_caps.txt").write_text(f"c_sum_f {c_sum:g}\nc_cell_f {c_cell:g}\n")
    for name, (frequency, density) in (("noise_sampling.txt", sampling),
                                       ("noise_reset.txt", reset),
                                       ("noise_read.txt", read)):
        np.savetxt(folder / name, np.column_stack([frequency, density]))


def test_terms_scale_reset_and_add_in_quadrature(tmp_path):
    flat = (np.array([1e3, 1e6 + 1e3]), np.array([30e-9, 30e-9]))   # 30 uV rms
    wide = (np.array([1e3, 4e6 + 1e3]), np.array([20e-9, 20e-9]))   # 40 uV rms
    write_spectra(tmp_path, flat, wide, flat)
    values = noise.terms(tmp_path)
    assert values["ktc_uv"] == pytest.approx(30.0, rel=1e-6)
    assert values["reset_sum_uv"] == pytest.approx(40.0, rel=1e-6)
    assert values["reset_uv"] == pytest.approx(12.0, rel=1e-6)
    assert values["total_uv"] == pytest.approx(math.sqrt(30 ** 2 + 12 ** 2 + 30 ** 2), rel=1e-6)


def test_missing_or_garbled_file_fails(tmp_path):
    flat = (np.array([1e3, 2e3]), np.array([1e-9, 1e-9]))
    write_spectra(tmp_path, flat, flat, flat)
    (tmp_path / "noise_read.txt").write_text("1e3 abc\n")
    assert noise_post.main([str(tmp_path)]) == 1
    (tmp_path / "noise_read.txt").unlink()
    assert noise_post.main([str(tmp_path)]) == 1


def test_doubled_c_sum_doubles_the_reset_term(tmp_path):
    flat = (np.array([1e3, 1e6 + 1e3]), np.array([30e-9, 30e-9]))
    write_spectra(tmp_path, flat, flat, flat, c_sum=0.6e-12)
    single = noise.terms(tmp_path)
    write_spectra(tmp_path, flat, flat, flat, c_sum=1.2e-12)
    double = noise.terms(tmp_path)
    assert single["reset_uv"] == pytest.approx(9.0, rel=1e-6)
    assert double["reset_uv"] == pytest.approx(18.0, rel=1e-6)
    assert double["total_uv"] > single["total_uv"]


def test_larger_cell_lowers_the_reset_term(tmp_path):
    flat = (np.array([1e3, 1e6 + 1e3]), np.array([30e-9, 30e-9]))
    write_spectra(tmp_path, flat, flat, flat, c_sum=0.6e-12, c_cell=4e-12)
    assert noise.terms(tmp_path)["reset_uv"] == pytest.approx(4.5, rel=1e-6)


@pytest.mark.parametrize("text", ["", "c_sum_f 6e-13\n", "c_sum_f 6e-13\nc_cell_f abc\n",
                                  "c_sum_f 6e-13\nc_cell_f 2e-12 x\n", "c_sum_f 0\nc_cell_f 2e-12\n",
                                  "c_sum_f 6e-13\nc_cell_f nan\n"])
def test_missing_or_garbled_capacitances_fail(tmp_path, text):
    flat = (np.array([1e3, 2e3]), np.array([1e-9, 1e-9]))
    write_spectra(tmp_path, flat, flat, flat)
    (tmp_path / "noise_caps.txt").write_text(text)
    assert noise_post.main([str(tmp_path)]) == 1

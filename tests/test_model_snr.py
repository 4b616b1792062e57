#=====================================================================
# test_model_snr.py   SNR of stored sine bursts on the model
#=====================================================================
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import ModelError  # noqa: E402
from model.snr import burst_phases  # noqa: E402


def params(gain_db=300.0, **changes):
    data = json.loads((CASES / "model_ss.json").read_text())
    data.update(gain={"vout": [0.5, 2.5], "db": [gain_db, gain_db]}, sum_f=0.0)
    data.update(changes)
    return model.parse_parameters(data)


def test_phases_cover_the_period_once():
    phases = burst_phases(64)
    assert phases.shape == (64, 4, 4)
    steps = np.diff(np.sort(phases.ravel()))
    assert np.allclose(steps, 2 * math.pi / 1024)
    with pytest.raises(ModelError):
        burst_phases(48)


def test_no_noise_no_gain_error():
    assert model.snr_db(params(), read_noise_uv=0.0) > 200


def test_offset_is_not_noise():
    assert model.snr_db(params(vos_mv=50.0, pedestal_mv=-3.0), read_noise_uv=0.0) > 200


def test_noise_known():
    expected = 20 * math.log10(math.sqrt(0.5) / 130e-6)
    assert expected == pytest.approx(74.7, abs=0.05)
    assert model.snr_db(params(), read_noise_uv=130.0) == pytest.approx(expected, abs=0.3)


def test_noise_of_the_model_by_default():
    ktc = model.ktc_uv(2e-12, 125)
    quiet = params(noise_uv={"ktc": 53.0, "reset": 0.0, "read": math.sqrt(130.0 ** 2 - ktc ** 2)})
    assert model.snr_db(quiet, seed=3) == pytest.approx(model.snr_db(quiet, seed=3, read_noise_uv=130.0))
    assert model.snr_db(quiet, seed=3) == pytest.approx(74.7, abs=0.3)


def test_flat_gain_error_is_no_noise():
    # a flat gain error of 1e-4 is a straight line, which the fit takes out
    assert model.snr_db(params(gain_db=80.0), read_noise_uv=0.0) > 200


def test_distortion_counts():
    # a gain error from 2e-4 at the ends to 5e-5 at mid-scale bows the transfer by about
    # 30 uV, well below 80 dB of the 1 V sine
    bowed = params(gain={"vout": [0.5, 1.5, 2.5], "db": [74.0, 86.0, 74.0]})
    assert 70 < model.snr_db(bowed, read_noise_uv=0.0) < 120


def test_same_seed_same_snr():
    assert model.snr_db(params(), seed=5) == model.snr_db(params(), seed=5)
    assert model.snr_db(params(), seed=5) != model.snr_db(params(), seed=6)

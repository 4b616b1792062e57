#=====================================================================
# test_model_montecarlo.py   trim of Monte Carlo parts on the model
#=====================================================================
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import ModelError  # noqa: E402
from model.montecarlo import PAIRS  # noqa: E402


def case():
    return json.loads((CASES / "model_tt.json").read_text())


def without_spread(vos_mv, lsb_mv, pedestal_mv=0.0, gain_db=300.0):
    """Every pair and every mismatch sample at one offset and LSB, no gain error."""
    data = case()
    data.update(vos_mv=vos_mv, pedestal_mv=pedestal_mv, lsb_mv=lsb_mv, gain={"vout": [0.5, 2.5], "db": [gain_db] * 2})
    for entry in data["grid"]:
        entry.update(vos_mv=vos_mv, pedestal_mv=pedestal_mv, lsb_mv=lsb_mv)
    for sample in data["mismatch"]:
        for entry in sample:
            entry.update(vos_mv=vos_mv, lsb_mv=lsb_mv)
    return model.parse_parameters(data)


# ---------------------------------------------------------------------
# worst of a part
# ---------------------------------------------------------------------
def test_worst_first_and_last():
    assert list(model.worst_mv([[-0.9, 0.1, 0.3], [0.2, 0.1, 0.7]])) == [0.9, 0.7]
    assert list(model.worst_mv([[0.3, 0.1, -0.9], [0.7, 0.1, 0.2]])) == [0.9, 0.7]


@pytest.mark.parametrize("offsets", [[], [[0.1, np.nan]]])
def test_worst_rejects(offsets):
    with pytest.raises(ModelError):
        model.worst_mv(offsets)


# ---------------------------------------------------------------------
# Monte Carlo
# ---------------------------------------------------------------------
def test_same_seed_same_parts():
    params = model.parse_parameters(case())
    first = model.monte_carlo(params, parts=40, seed=7)
    second = model.monte_carlo(params, parts=40, seed=7)
    other = model.monte_carlo(params, parts=40, seed=8)
    assert np.array_equal(first.trimmed_mv, second.trimmed_mv)
    assert np.array_equal(first.codes, second.codes)
    assert not np.array_equal(first.untrimmed_mv, other.untrimmed_mv)


def test_result_shapes_and_worst():
    params = model.parse_parameters(case())
    result = model.monte_carlo(params, parts=30, seed=3)
    assert result.trimmed_mv.shape == (30, 9) and result.codes.shape == (30,)
    assert np.array_equal(result.worst_trimmed_mv, np.max(np.abs(result.trimmed_mv), axis=1))
    assert np.array_equal(result.worst_untrimmed_mv, np.max(np.abs(result.untrimmed_all_mv), axis=1))
    column = PAIRS.index((27.0, 3.3))
    assert np.array_equal(result.untrimmed_mv, result.untrimmed_all_mv[:, column])
    assert result.within_share == np.mean(result.worst_trimmed_mv <= 1.5)
    assert all(line.startswith("# ") for line in result.summary())


def test_parts_follow_the_samples():
    # the samples' amplifier offsets at 27 C, 3.3 V, with the pedestal added
    params = model.parse_parameters(case())
    result = model.monte_carlo(params, parts=400, seed=5)
    samples = [1.06, -1.11, 0.52, -0.26, 1.79]
    mean = np.mean(samples) - 0.35
    spread = np.std(samples, ddof=1)
    assert np.mean(result.untrimmed_mv) == pytest.approx(mean, abs=0.15)
    assert np.std(result.untrimmed_mv) == pytest.approx(spread, rel=0.15)


def test_zero_spread_trims_within_half_an_lsb():
    params = without_spread(vos_mv=2.3, lsb_mv=0.47)
    column = PAIRS.index((27.0, 3.3))
    quiet = model.monte_carlo(params, parts=20, seed=2, read_noise_uv=0.0)
    assert np.all(np.abs(quiet.trimmed_mv[:, column]) <= 0.47 / 2 + 1e-9)
    assert np.all(quiet.codes == quiet.codes[0])
    noisy = model.monte_carlo(params, parts=200, seed=2)
    assert noisy.read_noise_uv == pytest.approx(model.noise_uv(params, 27))
    assert np.all(np.abs(noisy.trimmed_mv[:, column]) <= 0.47 / 2 + 3 * noisy.read_noise_uv * 1e-3)


def test_known_offset_takes_known_code():
    params = without_spread(vos_mv=5.0, lsb_mv=0.5)
    result = model.monte_carlo(params, parts=10, seed=4, read_noise_uv=0.0)
    assert np.all(result.codes == -10)
    assert np.allclose(result.trimmed_mv, 0.0, atol=1e-9)
    params = without_spread(vos_mv=-5.0, lsb_mv=0.5)
    assert np.all(model.monte_carlo(params, parts=10, seed=4, read_noise_uv=0.0).codes == 10)


def test_needs_grid_and_mismatch():
    params = model.load_parameters(CASES / "model_ss.json")
    with pytest.raises(ModelError, match="grid and mismatch"):
        model.monte_carlo(params, parts=5)
    data = case()
    del data["mismatch"]
    with pytest.raises(ModelError, match="no mismatch"):
        model.monte_carlo(model.parse_parameters(data), parts=5)


# ---------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------
def run(*arguments):
    return subprocess.run([sys.executable, "-m", "model", *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True)


def figures(stdout):
    """Figures of the report; every line is a figure or a '# ' line, and a figure follows a model line."""
    found, previous = {}, ""
    for line in stdout.splitlines():
        if not line.startswith("# "):
            match = re.fullmatch(r"(\w+) = (-?[0-9.]+|inf)", line)
            assert match, line
            assert previous.startswith("# from the model"), line
            found[match[1]] = float(match[2])
        previous = line
    return found


def test_command_at_typical():
    done = run(CASES / "model_tt.json", "--parts", 50)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"untrimmed_worst_mv", "trimmed_worst_mv", "within_1p5mv_share", "snr_db"}
    assert found["trimmed_worst_mv"] < found["untrimmed_worst_mv"]
    assert 0 <= found["within_1p5mv_share"] <= 1
    assert 60 < found["snr_db"] < 90


def test_command_without_grid():
    done = run(CASES / "model_ss.json")
    assert done.returncode == 0, done.stderr
    assert set(figures(done.stdout)) == {"snr_db"}
    assert "no Monte Carlo" in done.stdout


@pytest.mark.parametrize("name, message", [("model_garbled.json", "not readable JSON"),
                                           ("model_incomplete.json", "no key lsb_mv"),
                                           ("none.json", "missing")])
def test_command_fails_on_a_bad_file(name, message):
    done = run(CASES / name)
    assert done.returncode != 0
    assert message in done.stderr
    assert not figures(done.stdout)


def test_command_fails_with_grid_only(tmp_path):
    data = case()
    del data["mismatch"]
    path = tmp_path / "grid_only.json"
    path.write_text(json.dumps(data))
    done = run(path)
    assert done.returncode != 0
    assert "no mismatch" in done.stderr

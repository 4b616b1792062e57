#=====================================================================
# test_model.py   error model, parameter file and agreement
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


def case(name="model_tt.json"):
    return json.loads((CASES / name).read_text())


def ideal(**changes):
    """The typical case with no offset, trim, leakage, read shift or gain error unless asked."""
    data = case()
    data.update(vos_mv=0.0, pedestal_mv=0.0, lsb_mv=0.5, leak_a=0.0, read_shift_mv=0.0, sum_f=0.0,
                gain={"vout": [0.5, 2.5], "db": [300.0, 300.0]})
    data.update(changes)
    return model.parse_parameters(data)


def flat_gain(error, sum_f=0.0, cell_f=2e-12):
    """A flat gain table that gives the gain error asked for."""
    db = 20 * math.log10((1 + sum_f / cell_f) / error)
    return {"vout": [0.3, 2.7], "db": [db, db]}


# ---------------------------------------------------------------------
# gain error
# ---------------------------------------------------------------------
def test_gain_error_is_referenced_to_vcm():
    params = ideal(gain=flat_gain(1e-4))
    assert float(model.read_vout(params, 1.2)) == pytest.approx(1.2, abs=1e-12)
    assert (float(model.read_vout(params, 2.5)) - 2.5) * 1e3 == pytest.approx(-0.13, abs=1e-6)
    assert (float(model.read_vout(params, 0.5)) - 0.5) * 1e3 == pytest.approx(+0.07, abs=1e-6)


def test_gain_error_counts_the_summing_node():
    params = ideal(sum_f=2e-13, gain=flat_gain(1e-4, sum_f=2e-13))
    assert float(model.gain_error(params, 1.5)) == pytest.approx(1e-4, rel=1e-9)
    params = ideal(sum_f=2e-13, gain=flat_gain(1e-4))
    assert float(model.gain_error(params, 1.5)) == pytest.approx(1.1e-4, rel=1e-9)


def test_feedback_capacitance_is_a_gain_error():
    # 2 fF from SUM to OUT beside 2 pF: 1e-3, so 2.5 V reads 1.3 mV low and 0.5 V 0.7 mV high
    params = ideal(feedback_f=2e-15, cell_f=2e-12)
    assert float(model.gain_error(params, 1.5)) == pytest.approx(1e-3, rel=1e-6)
    assert (float(model.read_vout(params, 2.5)) - 2.5) * 1e3 == pytest.approx(-1.3, rel=1e-3)
    assert (float(model.read_vout(params, 0.5)) - 0.5) * 1e3 == pytest.approx(+0.7, rel=1e-3)
    assert float(model.read_vout(params, 1.2)) == pytest.approx(1.2, abs=1e-12)


@pytest.mark.parametrize("vin, step_mv", [(2.5, -1.3), (0.5, +0.7), (1.2, 0.0)])
def test_feedback_capacitance_takes_charge_each_read(vin, step_mv):
    params = ideal(feedback_f=2e-15, cell_f=2e-12)
    first = float(model.read_vout(params, vin))
    sixteenth = float(model.read_vout(params, vin, reads_before=15))
    assert (sixteenth - first) * 1e3 / 15 == pytest.approx(step_mv, rel=2e-2, abs=1e-6)


def test_gain_is_linear_in_db_and_held_at_the_ends():
    params = ideal(gain={"vout": [0.5, 2.5], "db": [80.0, 60.0]})
    assert float(model.gain_error(params, 1.5)) == pytest.approx(10 ** (-70 / 20), rel=1e-9)
    assert float(model.gain_error(params, 0.1)) == pytest.approx(1e-4, rel=1e-9)
    assert float(model.gain_error(params, 3.0)) == pytest.approx(1e-3, rel=1e-9)


def test_gain_error_follows_vout_not_vin():
    # e is taken at the read's own VOUT, here moved 1 V up by the offset terms
    params = ideal(vos_mv=1000.0, gain={"vout": [0.5, 2.5], "db": [80.0, 60.0]})
    vout = float(model.read_vout(params, 1.5))
    assert vout == pytest.approx(2.5 - 0.3 * 1e-3, abs=1e-6)


# ---------------------------------------------------------------------
# offset terms
# ---------------------------------------------------------------------
@pytest.mark.parametrize("code, change_mv", [(3, 1.5), (-3, -1.5), (0, 0.0)])
def test_trim_code_raises_vout(code, change_mv):
    params = ideal()
    assert (float(model.read_vout(params, 1.5, code=code)) - 1.5) * 1e3 == pytest.approx(change_mv, abs=1e-9)


def test_trim_code_out_of_range():
    with pytest.raises(ModelError):
        model.read_vout(ideal(), 1.5, code=16)


@pytest.mark.parametrize("leak_a, droop_mv", [(1e-14, -0.5e-3), (1e-11, -0.5)])
def test_leakage_lowers_vout(leak_a, droop_mv):
    params = ideal(leak_a=leak_a, cell_f=2e-12)
    droop = float(model.read_vout(params, 1.5, hold_s=100e-6)) - 1.5
    assert droop * 1e3 == pytest.approx(droop_mv, rel=1e-6)


@pytest.mark.parametrize("reads", [0, 1, 15])
def test_earlier_reads_shift_vout(reads):
    params = ideal(read_shift_mv=0.012)
    shift = float(model.read_vout(params, 1.5, reads_before=reads)) - 1.5
    assert shift * 1e3 == pytest.approx(reads * 0.012, abs=1e-9)


def test_offset_and_pedestal_add():
    params = ideal(vos_mv=0.21, pedestal_mv=-0.35)
    assert model.offset_mv(params, model.terms_at(params)) == pytest.approx(-0.14, abs=1e-9)


def test_terms_from_the_grid():
    params = model.parse_parameters(case())
    assert model.terms_at(params) == model.Terms(0.21, -0.35, 0.468)
    assert model.terms_at(params, 125, 3.6) == model.Terms(0.33, -0.42, 0.478)
    with pytest.raises(ModelError, match="85 C"):
        model.terms_at(params, 85, 3.3)


def test_terms_without_grid():
    params = model.load_parameters(CASES / "model_ss.json")
    assert model.terms_at(params, 125, 3.0).lsb_mv == 0.476
    with pytest.raises(ModelError, match="no grid"):
        model.terms_at(params, 27, 3.3)


def test_predict_ramp():
    params = model.parse_parameters(case())
    vins = np.linspace(0.5, 2.5, 17)
    ramp = model.predict_ramp(params, vins)
    assert ramp.shape == (17,)
    assert np.all(np.diff(ramp) > 0)
    assert ramp[0] - vins[0] == pytest.approx((0.21 - 0.35) * 1e-3 + 0.7 * float(model.gain_error(params, ramp[0])),
                                              abs=1e-9)
    droop = model.predict_ramp(params, vins, hold_s=100e-6) - ramp
    assert np.allclose(droop, -1e-14 * 100e-6 / 2e-12)
    with pytest.raises(ModelError):
        model.predict_ramp(params, [])


# ---------------------------------------------------------------------
# noise
# ---------------------------------------------------------------------
def test_ktc_known():
    assert model.ktc_uv(2e-12, 125) == pytest.approx(52.0, abs=0.5)
    assert model.ktc_uv(2e-12, 27) == pytest.approx(45.5, abs=0.1)
    assert model.ktc_uv(1e-12, 27) == pytest.approx(45.5 * math.sqrt(2), abs=0.2)


def test_noise_is_root_sum_square():
    params = ideal(noise_uv={"ktc": 0.0, "reset": 30.0, "read": 40.0})
    terms = model.noise_terms_uv(params, 125)
    assert terms["ktc"] == pytest.approx(model.ktc_uv(2e-12, 125))
    assert model.noise_uv(params, 125) == pytest.approx(math.sqrt(terms["ktc"] ** 2 + 50.0 ** 2))
    assert model.noise_uv(params) == pytest.approx(math.sqrt(model.ktc_uv(2e-12, 27) ** 2 + 50.0 ** 2))


# ---------------------------------------------------------------------
# agreement
# ---------------------------------------------------------------------
def test_max_error_worst_first_and_last():
    measured = [1.0, 1.5, 2.0]
    assert model.max_error_mv([1.0003, 1.5001, 2.0], measured) == pytest.approx(0.3)
    assert model.max_error_mv([1.0, 1.5001, 1.9997], measured) == pytest.approx(0.3)
    assert model.max_error_mv([1.0001, 1.5, 2.0002], measured) == pytest.approx(0.2)


@pytest.mark.parametrize("predicted, measured", [([1.0, 2.0], [1.0]), ([], []), ([1.0, math.nan], [1.0, 2.0]),
                                                 ([1.0, 2.0], [1.0, math.inf])])
def test_max_error_rejects(predicted, measured):
    with pytest.raises(ModelError):
        model.max_error_mv(predicted, measured)


# ---------------------------------------------------------------------
# parameter file
# ---------------------------------------------------------------------
def write(folder, data, name="params.json"):
    path = folder / name
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_cases_load():
    params = model.load_parameters(CASES / "model_tt.json")
    assert params.corner == "tt" and len(params.grid) == 9 and len(params.mismatch) == 5
    assert params.gain_vout[0] == 0.3 and params.noise_read_uv == 98.0
    params = model.load_parameters(CASES / "model_ss.json")
    assert params.grid is None and params.mismatch is None


def test_missing_file(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.load_parameters(tmp_path / "none.json")


def test_garbled_file():
    with pytest.raises(ModelError, match="not readable JSON"):
        model.load_parameters(CASES / "model_garbled.json")


def test_incomplete_file():
    with pytest.raises(ModelError, match="no key lsb_mv"):
        model.load_parameters(CASES / "model_incomplete.json")


def changed(path, value):
    """The typical case with one entry, given by a key path, set or deleted (value None)."""
    data = case()
    table = data
    for key in path[:-1]:
        table = table[key]
    if value is None:
        del table[path[-1]]
    else:
        table[path[-1]] = value
    return data


@pytest.mark.parametrize("path, value, named", [
    (("vos_mv",), "0.21", "vos_mv"),
    (("temp",), True, "temp"),
    (("corner",), 1, "corner"),
    (("gain",), [1, 2], "gain"),
    (("noise_uv", "read"), None, "noise_uv.read"),
    (("noise_uv", "reset"), -1.0, "noise_uv.reset"),
    (("gain", "db"), [85.0, 89.0], "gain.vout has 7 points and gain.db 2"),
    (("gain", "vout"), [0.3, 0.5, 1.0, 1.0, 2.0, 2.5, 2.7], "gain.vout does not increase"),
    (("gain", "vout"), [0.3, 0.5, 1.0, "1.5", 2.0, 2.5, 2.7], r"gain.vout\[3\]"),
    (("cell_f",), 0.0, "cell_f"),
    (("lsb_mv",), -0.47, "lsb_mv"),
    (("grid", 4, "lsb_mv"), None, r"grid\[4\].lsb_mv"),
    (("grid", 8), {"temp": 85, "vdd": 3.6, "vos_mv": 0.3, "pedestal_mv": -0.4, "lsb_mv": 0.47}, "125 C, 3.6 V"),
    (("mismatch", 2, 5, "temp"), 85, r"mismatch\[2\]\[5\] is at 85 C"),
    (("mismatch", 1, 3, "vos_mv"), None, r"mismatch\[1\]\[3\].vos_mv"),
    (("mismatches",), [], "unknown key mismatches"),
])
def test_bad_entries_are_named(tmp_path, path, value, named):
    with pytest.raises(ModelError, match=named):
        model.load_parameters(write(tmp_path, changed(path, value)))


def test_short_mismatch_sample_is_named(tmp_path):
    data = case()
    data["mismatch"][3].pop()
    with pytest.raises(ModelError, match=r"mismatch\[3\] has 8 points"):
        model.load_parameters(write(tmp_path, data))


@pytest.mark.parametrize("literal", ["NaN", "Infinity", "-Infinity"])
def test_non_finite_numbers_are_named(tmp_path, literal):
    text = (CASES / "model_ss.json").read_text().replace('"leak_a": 5.0e-13', f'"leak_a": {literal}')
    with pytest.raises(ModelError, match="leak_a"):
        model.load_parameters(write(tmp_path, text))


def test_mismatch_without_grid(tmp_path):
    data = case()
    del data["grid"]
    with pytest.raises(ModelError, match="without grid"):
        model.load_parameters(write(tmp_path, data))

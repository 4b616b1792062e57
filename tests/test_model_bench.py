# =====================================================================
# test_model_bench.py   block-run measurements of the model bench
# =====================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES / "command"))
import model_bench  # noqa: E402
from tsb import spice  # noqa: E402

NETLIST = """\
* two drawn blocks and one other
.subckt tsb_array VCM SUM OUT L0
Cw0 SUM OUT 1.0f
Cw1 OUT xcell0_t 0.5f
Cw2 xcell0_t xcell0_b 3.2f
Cw3 SUM VSS 220f
Cw4 xcell1_t OUT 0.7f
X3 xcell0_t xcell0_b cap_cmim l=36.5u w=36.5u
.ends
.subckt tsb_readamp VCM SUM OUT ZR
Cw7 out sum 4e-16
.ends
.subckt tsb_other SUM OUT
C1 SUM OUT 9f
.ends
"""


# ---------------------------------------------------------------------
# feedback capacitance
# ---------------------------------------------------------------------
def test_feedback_capacitance_counts_sum_and_top_plate_to_out():
    total, parts = model_bench.feedback_capacitance(NETLIST)
    assert total == pytest.approx(1.9e-15, rel=1e-9)
    assert parts["tsb_array"] == pytest.approx(1.5e-15, rel=1e-9)
    assert parts["tsb_readamp"] == pytest.approx(0.4e-15, rel=1e-9)


def test_feedback_capacitance_of_a_schematic_is_zero():
    total, parts = model_bench.feedback_capacitance(".subckt tsb_array SUM OUT\nX1 a b cap_cmim\n.ends\n")
    assert total == 0 and parts == {"tsb_array": 0}


def test_garbled_capacitor_fails():
    with pytest.raises(spice.SpiceError, match="Cw0"):
        model_bench.feedback_capacitance(NETLIST.replace("1.0f", "one"))


# ---------------------------------------------------------------------
# gain table and trim step
# ---------------------------------------------------------------------
def test_gain_table_known_answer():
    vout = np.arange(0.3, 2.71, 0.05)
    gain = 10 ** (np.where(vout < 1.5, 90.0, 80.0) / 20)
    vin = np.cumsum(np.r_[0.0, -np.diff(vout) / gain[1:]])
    table_vout, table_db = model_bench.gain_table(vout, vin)
    assert table_db[2] == pytest.approx(90.0, abs=1e-6)
    assert table_db[-3] == pytest.approx(80.0, abs=1e-6)


def test_gain_table_refuses_a_non_inverting_sweep():
    vout = np.linspace(0.3, 2.7, 9)
    with pytest.raises(ValueError, match="inverting"):
        model_bench.gain_table(vout, (vout - 1.2) * 1e-4)


@pytest.mark.parametrize("vout, vin", [([0.3, 0.5], [0.0, -1e-5]), ([0.5, 0.3, 0.7], [0.0, -1e-5, -2e-5])])
def test_gain_table_refuses_short_or_unordered_sweeps(vout, vin):
    with pytest.raises(ValueError):
        model_bench.gain_table(vout, vin)


def test_lsb_from_end_codes_and_sign():
    assert model_bench.lsb_mv({-15: -7.0, 0: 0.1, 15: 7.0}) == pytest.approx(14.0 / 30)
    assert model_bench.lsb_mv({-15: 7.0, 0: 0.1, 15: -7.0}) == pytest.approx(-14.0 / 30)


def test_offsets_are_read_by_condition_and_code():
    log = "vos_0_0 = -7.1\nvos_0_15 = -0.45\nvos_0_30 = 6.2\nvos_1_0 = -7.0\nvos_1_15 = -0.4\nvos_1_30 = 6.1\n"
    found = model_bench.offsets(log, 2)
    assert found[1] == {-15: -7.0, 0: -0.4, 15: 6.1}
    with pytest.raises(spice.SpiceError):
        model_bench.offsets(log, 3)
    with pytest.raises(spice.SpiceError):
        model_bench.offsets(log.replace("-0.4", "nan"), 2)


# ---------------------------------------------------------------------
# mismatch header
# ---------------------------------------------------------------------
def test_mismatch_header_sections_and_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /k/cornerMOShv.lib mos_tt\n.lib /k/cornerRES.lib res_typ\n"
                      ".lib /k/cornerCAP.lib cap_typ\n.option seed=1 method=gear reltol=1e-4\n")
    text = model_bench.mismatch_header(header, 7)
    assert ".lib /k/cornerMOShv.lib mos_tt_mismatch" in text
    assert ".lib /k/cornerRES.lib res_typ_mismatch" in text
    assert ".lib /k/cornerCAP.lib cap_typ\n" in text
    assert "seed=7" in text and "seed=1" not in text


# ---------------------------------------------------------------------
# grid sweep
# ---------------------------------------------------------------------
def grid_log(shift=0.0):
    lines = []
    for index, (temp, supply) in enumerate(model_bench.grid_points()):
        for code in model_bench.CODES:
            lines.append(f"supply_{index}_{code + 15} = {supply + (shift if index == 4 else 0.0)}")
    return "\n".join(lines) + "\n"


def test_grid_points_in_temperature_then_supply_order():
    grid = model_bench.grid_points()
    assert len(grid) == 9
    assert grid[0] == (-40, 3.0) and grid[4] == (27, 3.3) and grid[8] == (125, 3.6)
    assert grid[1] == (-40, 3.3) and grid[3] == (27, 3.0)


def test_grid_supplies_checked():
    model_bench.check_supplies(grid_log(), model_bench.grid_points())
    with pytest.raises(spice.SpiceError, match="grid point 4"):
        model_bench.check_supplies(grid_log(0.3), model_bench.grid_points())
    with pytest.raises(spice.SpiceError):
        model_bench.check_supplies(grid_log().replace("supply_8_30", "supply_8_x"), model_bench.grid_points())


def test_grid_deck_pins_follow_the_code_source(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tsb_readamp a\n.ends\n")
    blocks = model_bench.Blocks(tmp_path, tmp_path / "header.spice", netlist, tmp_path)
    deck = model_bench.grid_deck(blocks, 3.3, 1.2)
    assert "BT4    t4    0     v = v(vdd) * (v(code) < -0.5 ? 1 : (v(code) > 0.5 ? 0 : 0))" in deck
    assert "BT0    t0    0     v = v(vdd) * (v(code) < -0.5 ? 1 : (v(code) > 0.5 ? 1 : 0))" in deck
    assert deck.count("dc vdd 3 3.75 0.3") == 9
    assert deck.count("alter vcode dc = -1") == 3
    assert "let vos_4_15 = vos[1]" in deck and "let vos_8_30 = vos[2]" in deck and "let vos_3_0 = vos[0]" in deck


def test_servo_decks_start_sum_and_out_at_vcm(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tsb_readamp a\n.ends\n")
    blocks = model_bench.Blocks(tmp_path, tmp_path / "header.spice", netlist, tmp_path)
    for deck in (model_bench.amplifier_deck(blocks, 3.6, 1.3), model_bench.grid_deck(blocks, 3.3, 1.3)):
        assert deck.count(".nodeset v(sum)=1.3 v(out)=1.3") == 1
        assert deck.index(".nodeset") < deck.index(".control")


def test_noise_deck_capacitances_above_the_sum_resistor(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tsb_readamp a\n.ends\n")
    root = BENCHES.parent
    blocks = model_bench.Blocks(tmp_path, tmp_path / "header.spice", netlist, root)
    deck = model_bench.noise_deck(blocks)
    assert deck.count("ac lin 1 10k 10k") == 2 and deck.count("2*pi*10e3") == 2
    assert "100k" not in deck and "100e3" not in deck
    rdc = float(next(line.split()[3] for line in deck.splitlines() if line.lower().startswith("rdc")))
    # the 2 pF cell's reactance at 10 kHz against the resistor that holds SUM
    assert 1 / (2 * math.pi * 1e4 * 2e-12) / rdc < 0.01

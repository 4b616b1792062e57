# =====================================================================
# test_feedback_cap.py   effective C_FB bench on stand-in netlists
# =====================================================================
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "command"))
import feedback_cap  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "feedback_cap"
ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def figures(capsys):
    out = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}


def run(tmp_path, block, netlist, capsys):
    code = feedback_cap.main([block, "--folder", str(tmp_path), "--header", str(CASES / "kit.spice"),
                              "--netlist", str(netlist), "--vdd", "3.3", "--vcm", "1.2"])
    return code, figures(capsys)


# ---------------------------------------------------------------------
# known answers
# ---------------------------------------------------------------------
@ngspice
def test_array_known_answer_within_1_af(tmp_path, capsys):
    code, values = run(tmp_path, "array", CASES / "array_57af.spice", capsys)
    assert code == 0
    assert values["cfb_ff"] == pytest.approx(0.057, abs=0.001)
    assert values["c_mim_ff"] == pytest.approx(2000, abs=1e-6)
    assert values["c_tb_wiring_ff"] == pytest.approx(3.2143, abs=1e-6)


@ngspice
def test_amplifier_counts_wiring_not_the_held_first_stage(tmp_path, capsys):
    code, values = run(tmp_path, "readamp", CASES / "readamp_7af.spice", capsys)
    assert code == 0
    assert values["cfb_ff"] == pytest.approx(0.007, abs=0.001)


def test_own_current_is_taken_out_with_its_sign():
    omega = feedback_cap.OMEGA
    c_tb, c_fb = 2e-12, 30e-18
    v_bt = 1 - 0.02j
    i_sum = 1j * omega * (c_tb * v_bt + c_fb)
    assert feedback_cap.feedback_ff(i_sum, v_bt, c_tb) == pytest.approx(0.030, abs=1e-9)
    assert feedback_cap.feedback_ff(i_sum, -v_bt, c_tb) == pytest.approx(4000.03, rel=1e-3)


# ---------------------------------------------------------------------
# netlist reading
# ---------------------------------------------------------------------
def test_plates_flat_and_hierarchical():
    flat = [["X3", "xcell0_t", "xcell0_b", "cap_cmim", "w=1u"]]
    assert feedback_cap.cell_plates(flat) == ("xcell0_t", "xcell0_b")
    schematic = [["Xcell0", "VCM", "SUM", "tsb_cell"]]
    assert feedback_cap.cell_plates(schematic) == ("xcell0.t", "xcell0.b")
    with pytest.raises(feedback_cap.BenchError):
        feedback_cap.cell_plates([["X1", "a", "b", "cap_cmim"]])


def test_plate_capacitors_in_both_orders():
    lines = [["C1", "xcell0_t", "xcell0_b", "3f"], ["C2", "xcell0_b", "xcell0_t", "1f"], ["C3", "xcell0_t", "SUM", "9f"]]
    assert feedback_cap.plate_capacitors(lines, ("xcell0_t", "xcell0_b")) == pytest.approx(4e-15)


def test_garbled_capacitor_fails():
    with pytest.raises(feedback_cap.BenchError, match="not a value"):
        feedback_cap.plate_capacitors([["C1", "xcell0_t", "xcell0_b", "three"]], ("xcell0_t", "xcell0_b"))


def test_missing_subcircuit_fails(tmp_path, capsys):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n")
    code, _ = run(tmp_path, "array", netlist, capsys)
    assert code == 1


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        feedback_cap.main(["array", "--folder", str(tmp_path), "--header", str(CASES / "kit.spice"),
                           "--netlist", str(tmp_path / "none.spice"), "--vdd", "3.3", "--vcm", "1.2"])


def test_printed_values_garbled_or_missing_fail():
    with pytest.raises(feedback_cap.BenchError, match="printed no"):
        feedback_cap.printed("c_mim = 2e-12\n", ["c_mim", "real(i_sum)"])
    with pytest.raises(feedback_cap.BenchError, match="not a number"):
        feedback_cap.printed("c_mim = two\n", ["c_mim"])


def test_amplifier_without_bias_takes_the_schematic(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tsb_readamp VCM SUM OUT VSS VBP TA TB VDD GND\n.ends\n")
    decks = []

    def stop(deck, folder, name):
        decks.append(deck)
        raise feedback_cap.BenchError("stopped before ngspice")

    monkeypatch.setattr(feedback_cap.spice, "run_deck", stop)
    with pytest.raises(feedback_cap.BenchError, match="stopped"):
        feedback_cap.run_amplifier(tmp_path, CASES / "kit.spice", netlist, 3.3, 1.2)
    included = [line.split()[1] for line in decks[0].splitlines() if line.lower().startswith(".include")]
    bias = [path for path in included if path.endswith("tsb_bias.spice")]
    assert len(bias) == 1 and Path(bias[0]).is_file()

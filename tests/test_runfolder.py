# =====================================================================
# test_runfolder.py   values, netlists and open items of a run folder
# =====================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from tsb import runfolder  # noqa: E402
from tsb.runfolder import RunError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
RUN = CASES / "run"


# ---------------------------------------------------------------------
# values.csv
# ---------------------------------------------------------------------
def test_values_known():
    values = runfolder.read_values(RUN / "tyresamplebank" / "spec" / "values.csv")
    assert len(values) == 12
    assert values[3] == runfolder.Value("inl", "ss", 0.5, "mV", "schematic")
    assert values[-2].where == "tt sample 1" and values[-2].value == -1.2 and values[-2].unit == ""


def test_values_garbled():
    with pytest.raises(RunError, match=r"values_garbled.csv:5: '0..5' is not a number"):
        runfolder.read_values(CASES / "values_garbled.csv")


def test_values_missing(tmp_path):
    with pytest.raises(RunError, match="missing"):
        runfolder.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("row,where,value\ninl,tt,0.1\n", "header"),
    ("row,where,value,unit,netlist\ninl,tt,0.1,mV\n", "4 fields"),
    ("row,where,value,unit,netlist\ninl,tt,nan,mV,schematic\n", "is nan"),
    ("row,where,value,unit,netlist\ninl,tt,0.1,mV,schematic\ninl,tt,0.2,mV,schematic\n", "given twice"),
    ("row,where,value,unit,netlist\n", "no values"),
])
def test_values_bad(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(RunError, match=message):
        runfolder.read_values(path)


def test_row_values():
    values = runfolder.read_values(RUN / "tyresamplebank" / "spec" / "values.csv")
    assert [value.where for value in runfolder.row_values(values, "settling")] == ["tt", "ss"]
    with pytest.raises(RunError, match="no values of row noise"):
        runfolder.row_values(values, "noise")


# ---------------------------------------------------------------------
# places and folders
# ---------------------------------------------------------------------
@pytest.mark.parametrize("where, folder, text", [
    ("tt", "tt", "tt"),
    ("ff temp=125", "ff_temp_125", "ff, 125 C"),
    ("fs temp=-40", "fs_temp_-40", "fs, -40 C"),
    ("tt vdd=3.3", "tt_vdd_3.3", "tt, 3.3 V"),
    ("tt sample 8", "tt_sample_8", "tt, sample 8"),
])
def test_where(where, folder, text):
    assert runfolder.where_folder(where) == folder
    assert runfolder.describe_where(where) == text


def test_bench_folder_missing():
    with pytest.raises(RunError, match="missing run folder"):
        runfolder.bench_folder(RUN, "tyresamplebank", "inl", "ff")


# ---------------------------------------------------------------------
# netlist source
# ---------------------------------------------------------------------
def test_source_extracted_and_schematic():
    spec = RUN / "tyresamplebank" / "spec"
    assert runfolder.extracted_blocks(spec / "inl" / "tt") == ["tsb_array", "tsb_readamp"]
    assert runfolder.source_of([spec / "inl" / "tt", spec / "inl" / "ss"]) == "extracted array and read amplifier"
    assert runfolder.source_of([spec / "loop" / "tt"]) == "extracted read amplifier"
    assert runfolder.source_of([RUN / "tsb_demo" / "spec" / "trim_lsb" / "ss"]) == "schematic"


def test_source_text_order():
    assert runfolder.source_text(["tsb_readamp", "tsb_array"]) == "extracted array and read amplifier"
    assert runfolder.source_text(["tsb_array", "tsb_readamp"]) == "extracted array and read amplifier"


def test_source_runs_differ():
    spec = RUN / "tyresamplebank" / "spec"
    with pytest.raises(RunError, match="differ"):
        runfolder.source_of([spec / "inl" / "tt", spec / "loop" / "tt"])


def test_cells_missing_or_foreign(tmp_path):
    with pytest.raises(RunError, match="missing"):
        runfolder.extracted_blocks(tmp_path)
    (tmp_path / "cells.spice").write_text("* some netlist\n.subckt a b\n.ends\n")
    with pytest.raises(RunError, match="not the cells file"):
        runfolder.extracted_blocks(tmp_path)
    (tmp_path / "cells.spice").write_text("* The cells of bench x\n* tsb_array, extracted by Magic\n")
    with pytest.raises(RunError, match="not defined"):
        runfolder.extracted_blocks(tmp_path)


# ---------------------------------------------------------------------
# printed figures
# ---------------------------------------------------------------------
def test_printed(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("# note\na_mv = 1.5\nb_ns = -2e-3\n")
    assert runfolder.read_printed(path, ["b_ns", "a_mv"]) == {"b_ns": -0.002, "a_mv": 1.5}
    path.write_text("a_mv = 1.5\nsettled after 3 tries\n")
    with pytest.raises(RunError, match="post.log:2: cannot read"):
        runfolder.read_printed(path, ["a_mv"])


# ---------------------------------------------------------------------
# open items
# ---------------------------------------------------------------------
def test_pending_known():
    items = runfolder.read_pending(CASES / "signoff" / "pending")
    assert list(items) == ["tyresamplebank:spec:function", "tyresamplebank:spec:model_agreement", "ci:cpu_minutes"]
    assert items["ci:cpu_minutes"] == "417 CPU-minutes a whole run"


def test_pending_garbled():
    with pytest.raises(RunError, match="pending_garbled:3: not 'key reason'"):
        runfolder.read_pending(CASES / "pending_garbled")


def test_pending_missing(tmp_path):
    with pytest.raises(RunError, match="missing"):
        runfolder.read_pending(tmp_path / "pending")


@pytest.mark.parametrize("reason, short", [
    ("2 errors at every corner: the two repeated cells move (note 3.10); three attempts", "2 errors at every corner"),
    ("53 ns at fs, 80 ns at sf (at most 30 ns) since RT falls; CLK low after a read is 15 cycles",
     "53 ns at fs, 80 ns at sf since RT falls"),
    ("the error model is not built yet", "the error model is not built yet"),
    ("0.143 mV at tt (at most 0.1) from a rerun (the run of abc1234 gave no value: its op failed); 0.137 before",
     "0.143 mV at tt from a rerun"),
    ("1 mV (a (nested) aside; still inside) at ss: cause", "1 mV at ss"),
])
def test_short_reason(reason, short):
    assert runfolder.short_reason(reason) == short


# ---------------------------------------------------------------------
# run label
# ---------------------------------------------------------------------
def test_run_label(tmp_path):
    assert runfolder.run_label(tmp_path, "75ce8bf") == "signoff run, commit 75ce8bf"
    assert runfolder.run_label(tmp_path) == f"signoff run in {tmp_path}"
    with pytest.raises(RunError, match="not a git hash"):
        runfolder.run_label(tmp_path, "main; rm")


def test_run_label_from_gone_clone(tmp_path):
    folder = tmp_path / "tyresamplebank" / "spec" / "inl" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text(f"cd {tmp_path / 'gone'} && ngspice -b run.sp\n")
    assert runfolder.run_label(tmp_path) == f"signoff run in {tmp_path}"

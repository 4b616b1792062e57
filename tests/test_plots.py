# =====================================================================
# test_plots.py   parsers and drawing of the datasheet curves
# =====================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402
from tsb.runfolder import RunError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "plots"


# ---------------------------------------------------------------------
# INL
# ---------------------------------------------------------------------
def test_inl_known():
    vin, errors = plots.inl_errors(CASES / "inl")
    assert len(vin) == 17
    assert vin[8] == pytest.approx(1.5)
    assert errors[8] == pytest.approx(0.3, abs=1e-6)
    assert errors[2] == pytest.approx(-0.1, abs=1e-6)
    assert np.max(np.abs(np.delete(errors, [2, 8]))) < 1e-6


def test_inl_point_count():
    with pytest.raises(RunError, match="17 points, 18 expected"):
        plots.inl_errors(CASES / "inl", points=18)


def test_inl_garbled():
    with pytest.raises(RunError, match="not a number"):
        plots.inl_errors(CASES / "inl_garbled")


def test_inl_missing(tmp_path):
    with pytest.raises(RunError, match="missing data file"):
        plots.inl_errors(tmp_path)


# ---------------------------------------------------------------------
# settling
# ---------------------------------------------------------------------
def test_settle_known():
    traces = plots.settle_traces(CASES / "settle")
    assert set(traces) == {"up", "down"}
    time, error, settled, final = traces["up"]
    assert settled == pytest.approx(100 + 50 * 0.5 / 1.2, abs=1e-6)
    assert final == pytest.approx(2.5)
    assert time[0] == pytest.approx(0.0)
    assert error[0] == pytest.approx(-1300.0)
    time, error, settled, final = traces["down"]
    assert settled == pytest.approx(100 + 50 * 0.3 / 0.8, abs=1e-6)
    assert final == pytest.approx(0.5)
    assert error[0] == pytest.approx(700.0)


def test_settle_garbled():
    with pytest.raises(RunError, match="direction start end"):
        plots.settle_traces(CASES / "settle_garbled")


def test_settle_missing(tmp_path):
    with pytest.raises(RunError, match="missing data file"):
        plots.settle_traces(tmp_path)


# ---------------------------------------------------------------------
# noise
# ---------------------------------------------------------------------
def test_noise_known():
    assert plots.noise_terms(CASES / "noise") == {"ktc_uv": 50.0, "reset_uv": 50.0, "read_uv": 100.0,
                                                  "total_uv": 122.5}


def test_noise_garbled():
    with pytest.raises(RunError, match="'1OO' is not a number"):
        plots.noise_terms(CASES / "noise_garbled")


def test_noise_missing(tmp_path):
    with pytest.raises(RunError, match="missing"):
        plots.noise_terms(tmp_path)


def test_noise_missing_term(tmp_path):
    (tmp_path / "post.log").write_text("ktc_uv = 50\ntotal_uv = 50\n")
    with pytest.raises(RunError, match="no reset_uv, read_uv"):
        plots.noise_terms(tmp_path)


# ---------------------------------------------------------------------
# trimmed offset
# ---------------------------------------------------------------------
def test_offset_known():
    points = plots.trimmed_points(CASES / "offset" / "command.log")
    assert len(points) == 9
    assert points[(-40, 3.0)] == pytest.approx(0.2568)
    assert points[(125, 3.6)] == pytest.approx(-0.3284)
    assert points[(27, 3.3)] == pytest.approx(0.1553)


@pytest.mark.parametrize("case, message", [
    ("offset_missing_point", "missing or unexpected"),
    ("offset_garbled", "cannot read"),
    ("offset_disagree", "the run recorded 0.2568"),
])
def test_offset_bad(case, message):
    with pytest.raises(RunError, match=message):
        plots.trimmed_points(CASES / case / "command.log")


def test_offset_missing(tmp_path):
    with pytest.raises(RunError, match="missing"):
        plots.trimmed_points(tmp_path / "command.log")


# ---------------------------------------------------------------------
# timing table
# ---------------------------------------------------------------------
def test_timing_known():
    cycles = plots.timing_cycles(CASES / "timing.md")
    assert cycles == {"write_high": 11, "read_high": 21, "write_low": 6, "read_low": 15, "setup": 1, "hold": 2,
                      "track_start": 1, "track_end": 1}


def test_timing_edges():
    edges = plots.access_edges(plots.timing_cycles(CASES / "timing.md"), lead=0, gap=0)
    assert (edges["write_rise"], edges["write_fall"], edges["write_release"]) == (1, 12, 14)
    assert (edges["read_set"], edges["read_rise"], edges["read_fall"]) == (17, 18, 39)
    assert (edges["track_on"], edges["track_off"], edges["read_next"]) == (19, 38, 54)


@pytest.mark.parametrize("case, message", [
    ("timing_garbled.md", "cannot read timing row"),
    ("timing_missing_row.md", "no row 'ADC holds before CLK falls'"),
])
def test_timing_bad(case, message):
    with pytest.raises(RunError, match=message):
        plots.timing_cycles(CASES / case)


def test_timing_missing(tmp_path):
    with pytest.raises(RunError, match="missing"):
        plots.timing_cycles(tmp_path / "README.md")
    (tmp_path / "README.md").write_text("# Title\n\nNo table.\n")
    with pytest.raises(RunError, match="no timing table"):
        plots.timing_cycles(tmp_path / "README.md")


# ---------------------------------------------------------------------
# whole generator on a small run
# ---------------------------------------------------------------------
CELLS = "* The cells of bench {bench}\n* tsb_array, extracted by Magic\n.subckt tsb_array A B\n.ends\n"


def burst_table(folder, awake_us=20.0, vdd_ua=450.0, vcm_ua=2.0):
    """0.1 us bins: the given currents until awake_us, then 1 nA, for 30 us."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["# supply current through one burst, 0.1 us averages from PD falling", "# time_us vdd_ua vcm_ua"]
    for step in range(300):
        awake = step < awake_us * 10
        lines.append(f"{step / 10:.2f} {vdd_ua if awake else 0.001:g} {vcm_ua if awake else 0:g}")
    (folder / "burst_current.txt").write_text("\n".join(lines) + "\n")


def small_run(root):
    spec = root / "tyresamplebank" / "spec"
    for bench, where, case in (("inl", "tt", "inl"), ("settle", "tt", "settle"),
                               ("noise", "ss_temp_125", "noise"), ("offset", "tt_sample_1", "offset")):
        shutil.copytree(CASES / case, spec / bench / where)
        (spec / bench / where / "cells.spice").write_text(CELLS.format(bench=bench))
    burst_table(spec / "sleep" / "tt")
    (spec / "sleep" / "tt" / "cells.spice").write_text(CELLS.format(bench="sleep"))
    # 3.3 V x 450 uA x 20 us + 1.2 V x 2 uA x 20 us
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "inl,tt,0.3,mV,schematic\n"
                                     "settling,tt,120.833,ns,schematic\n"
                                     "noise,ss temp=125,122.5,uV,schematic\n"
                                     "offset_trimmed,tt sample 1,0.3284,mV,configured\n"
                                     "burst_energy,tt,29.748,nJ,configured\n")
    return spec


def generate(run, doc):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "--run", str(run), "--doc", str(doc),
                           "--readme", str(CASES / "timing.md"), "--commit", "abc1234"],
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def test_generator_writes_every_plot(tmp_path):
    small_run(tmp_path / "run")
    doc = tmp_path / "doc"
    doc.mkdir()
    done = generate(tmp_path / "run", doc)
    assert done.returncode == 0, done.stderr
    for name in ("inl", "settle", "noise", "offset", "burst", "timing"):
        path = doc / f"plot_{name}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 5_000 < path.stat().st_size < 100_000


def test_generator_fails_on_missing_file(tmp_path):
    spec = small_run(tmp_path / "run")
    (spec / "noise" / "ss_temp_125" / "post.log").unlink()
    done = generate(tmp_path / "run", tmp_path)
    assert done.returncode == 1
    assert "plots failed" in done.stderr and "post.log" in done.stderr


def test_generator_fails_on_other_figure(tmp_path):
    spec = small_run(tmp_path / "run")
    values = spec / "values.csv"
    values.write_text(values.read_text().replace("inl,tt,0.3,", "inl,tt,0.6,"))
    done = generate(tmp_path / "run", tmp_path)
    assert done.returncode == 1
    assert "INL at tt" in done.stderr


# ---------------------------------------------------------------------
# burst current
# ---------------------------------------------------------------------
def test_burst_known(tmp_path):
    burst_table(tmp_path, awake_us=10.0, vdd_ua=300.0, vcm_ua=0.0)
    time, vdd, vcm = plots.burst_current(tmp_path)
    assert len(time) == 300 and time[1] == pytest.approx(0.1)
    assert vdd[99] == 300.0 and vdd[100] == pytest.approx(0.001) and not vcm.any()


def test_burst_garbled(tmp_path):
    (tmp_path / "burst_current.txt").write_text("# time_us vdd_ua vcm_ua\n0.0 1 0\n0.1 two 0\n")
    with pytest.raises(RunError):
        plots.burst_current(tmp_path)


def test_burst_time_must_rise(tmp_path):
    burst_table(tmp_path)
    path = tmp_path / "burst_current.txt"
    lines = path.read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RunError, match="rising"):
        plots.burst_current(tmp_path)


def test_burst_missing(tmp_path):
    with pytest.raises(RunError, match="missing"):
        plots.burst_current(tmp_path)


@pytest.mark.parametrize("recorded", ["59.496", "14.874"])
def test_generator_fails_on_other_burst_energy(tmp_path, recorded):
    spec = small_run(tmp_path / "run")
    values = spec / "values.csv"
    values.write_text(values.read_text().replace("burst_energy,tt,29.748,", f"burst_energy,tt,{recorded},"))
    done = generate(tmp_path / "run", tmp_path)
    assert done.returncode == 1
    assert "burst energy" in done.stderr

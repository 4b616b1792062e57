#=====================================================================
# test_spice.py   ngspice runs, logs and data files
#=====================================================================
import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from tsb import spice  # noqa: E402

RC_DECK = """* rc step
v1 a 0 pulse(0 1 10n 1n 1n 500n 1u)
r1 a b 1k
c1 b 0 10p
.save v(a) v(b)
.tran 0.1n 200n
.meas tran tau trig v(a) val=0.5 rise=1 targ v(b) val=0.632 rise=1
.meas tran vend find v(b) at=190n
.end
"""


# ---------------------------------------------------------------------
# printed values and log checks
# ---------------------------------------------------------------------
def test_parse_values():
    text = "Circuit: x\ntau                 =  1.0015e-08 targ=  1.1e-08 trig=  1e-09\nvend = 9.99e-01\nvend = 1.0\n"
    found = spice.parse_values(text, ["TAU", "vend"])
    assert found == {"tau": pytest.approx(1.0015e-8), "vend": 1.0}


@pytest.mark.parametrize("text", ["other = 1\n", "tau = failed\n", "tau = nan\n", "tau = inf\n", ""])
def test_parse_values_rejects(text):
    with pytest.raises(spice.SpiceError):
        spice.parse_values(text, ["tau"])


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1", "error: measure tau failed",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
                                  "tran simulation(s) aborted", "Fatal error in model", "  ERROR on line 3"])
def test_check_log_finds(line):
    with pytest.raises(spice.SpiceError):
        spice.check_log(f"Circuit: deck\n{line}\nTotal elapsed time\n")


def test_check_log_passes_clean():
    spice.check_log("Circuit: deck\nWarning: vdd is not a node\nNote: Starting dynamic gmin stepping\nerrors = 0\n")


@pytest.mark.parametrize("text, value", [("1.5n", 1.5e-9), ("2meg", 2e6), ("3ms", 3e-3), ("1E-08", 1e-8),
                                         ("-4u", -4e-6), ("7", 7.0)])
def test_spice_number(text, value):
    assert spice.spice_number(text) == pytest.approx(value)


# ---------------------------------------------------------------------
# data files
# ---------------------------------------------------------------------
def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(b)\n 0.0e+00  1.0e+00 \n 1.0e-09  2.5e+00 \n")
    data = spice.read_wrdata(path, columns=2)
    assert data.shape == (2, 2) and data[1, 1] == 2.5


@pytest.mark.parametrize("text", ["", "time v\n", " 0 1\n 1 2 3\n", " 0 1\nError\n 1 2\n", " 0 1\n 1 nan\n"])
def test_read_wrdata_rejects(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(path, columns=2)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "none.txt")


# ---------------------------------------------------------------------
# batch runs
# ---------------------------------------------------------------------
def test_run_deck_known_rc(tmp_path):
    log, found = spice.run_deck(RC_DECK, tmp_path, ["tau", "vend"])
    assert found["tau"] == pytest.approx(10e-9, rel=0.03)
    assert found["vend"] == pytest.approx(1 - math.exp(-179.5 / 10), abs=1e-3)
    assert (tmp_path / ".spiceinit").read_text().count("osdi ") == 4


def test_run_deck_step_limit(tmp_path):
    with pytest.raises(spice.StepLimit):
        spice.run_deck(RC_DECK, tmp_path, ["tau"], max_points=100)


def test_run_deck_error(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_deck(RC_DECK.replace("r1 a b 1k", "x1 a b nothing"), tmp_path, ["tau"])


def test_run_deck_missing_value(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_deck(RC_DECK, tmp_path, ["tau", "vmax"])


def test_run_deck_failed_measure(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_deck(RC_DECK.replace("val=0.632", "val=1.5"), tmp_path, ["tau"])


def test_run_deck_needs_saves(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_deck(RC_DECK.replace(".save v(a) v(b)\n", ""), tmp_path, ["tau"])


# ---------------------------------------------------------------------
# shared-library session, in a process of its own
# ---------------------------------------------------------------------
HELD = """
import sys
sys.path.insert(0, sys.argv[1])
from tsb import spice
session = spice.Session(sys.argv[2], max_points=int(sys.argv[3]))
session.load("* held rc\\nv1 a 0 pwl(0 0)\\nr1 a b 1k\\nc1 b 0 10p\\n.save v(a) v(b)\\n.end\\n")
try:
    session.transient("1n 400n 0 1n", pause=100e-9)
    print(f"held = {session.vector('time')[-1]:.6e}")
    session.command("alter @v1[pwl] = [ 0 0 1.5e-07 0 1.51e-07 1 ]")
    session.breakpoints([150e-9, 151e-9])
    session.resume()
    times = session.vector("time")
    print(f"landed = {min(abs(times - 150e-9)):.3e}")
    print(f"before = {session.value_at('v(b)', 149e-9):.6f}")
    print(f"after = {session.value_at('v(b)', 161e-9):.6f}")
    print(f"end = {times[-1]:.6e}")
except spice.StepLimit:
    print("limit = 1")
"""


def held_run(tmp_path, max_points):
    done = subprocess.run([sys.executable, "-c", HELD, str(Path(__file__).resolve().parents[1] / "benches"),
                           str(tmp_path / "held"), str(max_points)], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                          text=True)
    assert done.returncode == 0, done.stderr
    return spice.parse_values(done.stdout, [line.split("=")[0].strip() for line in done.stdout.splitlines()
                                            if "=" in line])


def test_session_holds_and_resumes(tmp_path):
    found = held_run(tmp_path, 200_000)
    assert 100e-9 < found["held"] < 102e-9
    assert found["landed"] < 1e-15
    assert found["before"] == pytest.approx(0, abs=1e-6)
    # 10 ns after a 1 ns edge at 150 ns
    assert found["after"] == pytest.approx(1 - math.exp(-10.5 / 10), abs=0.01)
    assert found["end"] == pytest.approx(400e-9)


def test_session_step_limit_counts_across_resume(tmp_path):
    found = held_run(tmp_path, 150)
    assert 100e-9 < found["held"] < 102e-9
    assert found["limit"] == 1 and "end" not in found

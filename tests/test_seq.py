#=====================================================================
# test_seq.py   sequencer bench, flow figures and cosimulation deck
#=====================================================================
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("seq_bench", ROOT / "tb" / "seq_bench.py")
flow = load("seq_flow", ROOT / "flow" / "run.py")
sys.path.insert(0, str(ROOT / "benches"))
import seqgen  # noqa: E402

SLOW = (CASES / "seq_sta_slow.log").read_text()
FAST = (CASES / "seq_sta_fast.log").read_text()


# ---------------------------------------------------------------------
# Testbench figures
# ---------------------------------------------------------------------
def test_bench_figures_known():
    text = "FAIL 1235 ns: pins changed while CLK high\naccesses = 228\nfailures = 3\nunknown_outputs = 12\n"
    assert bench.figures(text) == {"failures": 3, "unknown_outputs": 12}


@pytest.mark.parametrize("text, complaint", [
    ("failures = 0\n", "no 'unknown_outputs"),
    ("unknown_outputs = 0\n", "no 'failures"),
    ("failures = x\nunknown_outputs = 0\n", "not a count"),
    ("failures = -1\nunknown_outputs = 0\n", "not a count"),
    ("failures = 0\nfailures = 0\nunknown_outputs = 0\n", "2 times"),
    ("", "no 'failures"),
])
def test_bench_figures_refused(text, complaint):
    with pytest.raises(bench.BenchError, match=complaint):
        bench.figures(text)


def copy_project(folder):
    for part in ("rtl", "tb", "tests/faults"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def run_bench(root, folder):
    return subprocess.run([sys.executable, str(root / "tb" / "seq_bench.py")], cwd=root, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def test_bench_clean(tmp_path):
    done = run_bench(ROOT, tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_bench_catches_short_read_low(tmp_path):
    root = copy_project(tmp_path / "copy")
    patch = root / "tests" / "faults" / "seq_short_read_low.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=root, check=True, stdout=subprocess.PIPE)
    done = run_bench(root, tmp_path / "run")
    assert done.returncode == 0, done.stderr
    assert bench.figures(done.stdout)["failures"] > 0


# Sequencer slips in the power-down rules that the bench must catch. The
# reset slip leaves PD unknown, so it shows as unknown outputs.
@pytest.mark.parametrize("old, new, figure", [
    ("cmd_read && !busy && !pin_pd && !waking;", "cmd_read && !busy && !pin_pd;", "failures"),
    ("cmd_write && !busy && !pin_pd;", "cmd_write && !busy;", "failures"),
    ("busy  <= sleep_next;", "busy  <= sleep_pending;", "failures"),
    ("      pin_pd     <= 1'b0;\n", "", "unknown_outputs"),
], ids=["read_while_waking", "write_while_asleep", "sleep_at_busy_end", "pd_not_reset"])
def test_bench_catches_power_down_slips(tmp_path, old, new, figure):
    root = copy_project(tmp_path / "copy")
    source = root / "rtl" / "tsb_seq.sv"
    text = source.read_text()
    assert text.count(old) == 1
    source.write_text(text.replace(old, new))
    done = run_bench(root, tmp_path / "run")
    assert done.returncode == 0, done.stderr
    assert bench.figures(done.stdout)[figure] > 0


def test_bench_fails_on_broken_source(tmp_path):
    root = copy_project(tmp_path / "copy")
    source = root / "rtl" / "tsb_seq.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    done = run_bench(root, tmp_path / "run")
    assert done.returncode != 0
    assert "failures" not in done.stdout
    assert "iverilog exited" in done.stderr


# ---------------------------------------------------------------------
# Flow figures
# ---------------------------------------------------------------------
def test_corner_figures_known():
    found = flow.corner_figures(SLOW)
    assert found["period_ns"] == 20.0
    assert found["setup_slack_ns"] == pytest.approx(14.1011)
    assert found["hold_slack_ns"] == pytest.approx(0.5055)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners(order):
    parsed = {"slow": flow.corner_figures(SLOW), "fast": flow.corner_figures(FAST)}
    found = flow.combine({corner: parsed[corner] for corner in order}, 0)
    assert found["setup_slack_ns"] == pytest.approx(14.1011)
    assert found["hold_slack_ns"] == pytest.approx(0.0903)
    assert found["period_ns"] == 20.0
    assert found["violations"] == 0


def test_violations_add_up():
    slow = flow.corner_figures(SLOW.replace("max_slew 0", "max_slew 2"))
    fast = flow.corner_figures(FAST.replace("max_fanout 0", "max_fanout 1"))
    drc = flow.drc_count((CASES / "seq_route_metrics.json").read_text())
    assert drc == 3
    assert flow.combine({"slow": slow, "fast": fast}, drc)["violations"] == 6


def test_negative_slack_is_kept():
    fast = flow.corner_figures(FAST.replace("hold_slack_ns 0.0903", "hold_slack_ns -0.0420"))
    found = flow.combine({"slow": flow.corner_figures(SLOW), "fast": fast}, 0)
    assert found["hold_slack_ns"] == pytest.approx(-0.042)


@pytest.mark.parametrize("text, complaint", [
    (SLOW.replace("figure hold_slack_ns 0.5055\n", ""), "no figure hold_slack_ns"),
    (SLOW.replace("14.1011", "INF"), "not a number"),
    (SLOW.replace("14.1011", "nan"), "not a number"),
    (SLOW + "figure setup_slack_ns 3.0\n", "printed twice"),
    ("Signal 11 received\n", "no figure period_ns"),
])
def test_corner_figures_refused(text, complaint):
    with pytest.raises(flow.FlowError, match=complaint):
        flow.corner_figures(text)


def test_periods_must_agree():
    other = flow.corner_figures(FAST.replace("period_ns 20.000000", "period_ns 25.000000"))
    with pytest.raises(flow.FlowError, match="different periods"):
        flow.combine({"slow": flow.corner_figures(SLOW), "fast": other}, 0)


@pytest.mark.parametrize("text, complaint", [
    ('{"detailedroute__route__wirelength": 2174}', "no count"),
    ('{"detailedroute__route__drc_errors": "3"}', "no count"),
    ('{"detailedroute__route__drc_errors": -1}', "no count"),
    ('{"detailedroute__route__drc_errors": 3', "not JSON"),
    ("", "not JSON"),
])
def test_drc_count_refused(text, complaint):
    with pytest.raises(flow.FlowError, match=complaint):
        flow.drc_count(text)


def test_missing_final_database(tmp_path):
    with pytest.raises(flow.FlowError, match="left no"):
        flow.corner_timing(tmp_path, "slow")


# ---------------------------------------------------------------------
# Cosimulation deck
# ---------------------------------------------------------------------
def test_cosim_smoke(tmp_path):
    program = tmp_path / "build" / "cosim" / "tsb_seq.vvp"
    program.parent.mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "tsb_seq_cosim",
                    str(ROOT / "rtl" / "tsb_seq_cosim.sv"), str(ROOT / "rtl" / "tsb_seq.sv")], check=True)
    done = subprocess.run(["ngspice", "-b", str(ROOT / "tb" / "cosim_smoke.sp")], cwd=tmp_path, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    names = ("first_rise_ns", "write_high_ns", "pd_rise_ns", "sleep_ns", "wake_to_read_ns", "read_high_ns",
             "first_error_ns")
    found = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in names:
            found[name] = float(value)
    assert sorted(found) == sorted(names)
    # The synchroniser lets go at the edge of 50.5 ns. Fifteen busy cycles,
    # the command cycle and the setup cycle put the rise at 390.5 ns, plus
    # about 2.5 ns through the bridges.
    assert 390 < found["first_rise_ns"] < 395
    assert found["write_high_ns"] == pytest.approx(220, abs=0.5)
    # sleep taken at 710.5 ns, PD up one cycle later, wake taken at 910.5 ns
    assert 730 < found["pd_rise_ns"] < 735
    assert found["sleep_ns"] == pytest.approx(180, abs=0.5)
    # the read asked for from 1 us is refused until the wake count runs out
    assert 1010 < found["first_error_ns"] < 1015
    assert found["wake_to_read_ns"] == pytest.approx(20 * seqgen.wake_cycles(), abs=0.5)
    assert found["read_high_ns"] == pytest.approx(420, abs=0.5)

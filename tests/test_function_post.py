# =====================================================================
# test_function_post.py   error count of the pattern test
# =====================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))
import function_post  # noqa: E402


def reads_text(pattern, repeat, other=()):
    lines = ["# label kind written_v read_v"]
    for k, (written, measured) in enumerate(pattern):
        lines.append(f"r{k} pattern {written} {measured}")
    for k, measured in enumerate(repeat):
        lines.append(f"q{k} repeat 1.5 {measured}")
    for k, measured in enumerate(other):
        lines.append(f"p{k} repeat 0.5 {measured}")
    return "\n".join(lines) + "\n"


def test_clean_pattern_has_no_error():
    text = reads_text([(0.5, 0.5012), (2.5, 2.4970)], [1.5003, 1.5001, 1.5004])
    result = function_post.count_errors(function_post.parse(text))
    assert result["errors"] == 0
    assert result["worst_read_mv"] == pytest.approx(3.0, abs=1e-6)
    assert result["read_shift_mv"] == pytest.approx(0.3, abs=1e-6)


def test_read_off_by_more_than_5_mv_counts_either_sign():
    text = reads_text([(0.5, 0.5051), (2.5, 2.4949), (1.0, 1.0049)], [1.5, 1.5])
    assert function_post.count_errors(function_post.parse(text))["errors"] == 2


def test_tolerance_is_5_mv_not_10_or_2_5():
    # 4 mV passes and 6 mV fails: catches a factor of 2 either way
    ok = reads_text([(1.0, 1.004)], [1.5, 1.5])
    bad = reads_text([(1.0, 1.006)], [1.5, 1.5])
    assert function_post.count_errors(function_post.parse(ok))["errors"] == 0
    assert function_post.count_errors(function_post.parse(bad))["errors"] == 1


@pytest.mark.parametrize("repeat", [[1.5, 1.5015], [1.5015, 1.5]])
def test_repeat_shift_counted_once_in_both_orders(repeat):
    text = reads_text([(1.0, 1.0)], repeat + [1.5007])
    result = function_post.count_errors(function_post.parse(text))
    assert result["errors"] == 1
    assert result["read_shift_mv"] == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("first, second", [([1.5, 1.5013], [0.5, 0.5004]), ([1.5, 1.5004], [0.5, 0.5013])])
def test_each_repeated_cell_counts_and_worst_is_taken_in_both_orders(first, second):
    result = function_post.count_errors(function_post.parse(reads_text([(1.0, 1.0)], first, second)))
    assert result["errors"] == 1
    assert result["read_shift_mv"] == pytest.approx(1.3, abs=1e-6)


def test_two_repeated_cells_over_1_mv_count_twice():
    text = reads_text([(1.0, 1.0)], [1.5, 1.4985], [0.5, 0.5012])
    result = function_post.count_errors(function_post.parse(text))
    assert result["errors"] == 2
    assert result["read_shift_500mv_mv"] == pytest.approx(1.2, abs=1e-6)
    assert result["read_shift_1500mv_mv"] == pytest.approx(1.5, abs=1e-6)


def test_cell_report_pedestal_about_mean_and_signed_step():
    text = reads_text([(0.5, 0.5030), (2.5, 2.5010)], [1.5, 1.4996, 1.4992], [0.5, 0.5010, 0.5020])
    lines = function_post.cell_report(function_post.parse(text))
    assert lines[0] == "r0: +3.000 mV from 0.5 V, pedestal +1.000 mV about the cells' mean"
    assert lines[1] == "r1: +1.000 mV from 2.5 V, pedestal -1.000 mV about the cells' mean"
    assert lines[2] == "cell written at 0.5 V: +1.0000 mV a read over 3 reads"
    assert lines[3] == "cell written at 1.5 V: -0.4000 mV a read over 3 reads"


def test_a_cell_read_once_is_no_repeat_test():
    with pytest.raises(ValueError):
        function_post.count_errors(function_post.parse(reads_text([(1.0, 1.0)], [1.5, 1.5], [0.5])))


def test_repeat_shift_under_1_mv_passes():
    text = reads_text([(1.0, 1.0)], [1.5, 1.5009, 1.5004])
    assert function_post.count_errors(function_post.parse(text))["errors"] == 0


@pytest.mark.parametrize("text", [
    "r0 pattern 0.5\n",
    "r0 pattern 0.5 abc\nq0 repeat 1.5 1.5\nq1 repeat 1.5 1.5\n",
    "r0 other 0.5 0.5\n",
    "r0 pattern 0.5 nan\nq0 repeat 1.5 1.5\nq1 repeat 1.5 1.5\n",
])
def test_garbled_lines_fail(text):
    with pytest.raises(ValueError):
        function_post.count_errors(function_post.parse(text))


def test_missing_reads_fail():
    with pytest.raises(ValueError):
        function_post.count_errors(function_post.parse("# nothing\n"))
    with pytest.raises(ValueError):
        function_post.count_errors(function_post.parse("r0 pattern 1 1\n"))


def test_missing_file_fails(tmp_path):
    assert function_post.main([str(tmp_path)]) == 1


def test_file_prints_errors(tmp_path, capsys):
    (tmp_path / "function_reads.txt").write_text(reads_text([(0.5, 0.52)], [1.5, 1.5], [0.5, 0.5]))
    assert function_post.main(["--vcm", "1.2", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "errors = 1" in out
    assert "read_loss_ppm = " in out


# ---------------------------------------------------------------------
# read loss e and shift s0
# ---------------------------------------------------------------------
def drifting(written, loss, shift, vcm=1.2, count=16):
    step = shift - loss * (written - vcm)
    return [written + k * step for k in range(count)]


@pytest.mark.parametrize("order", [(0.5, 2.5), (2.5, 0.5)])
def test_read_loss_known_answer_in_both_orders(order):
    lines = []
    for written in order:
        lines += [f"c{written} repeat {written} {value:.9f}" for value in drifting(written, 1e-3, 80e-6)]
    loss, shift = function_post.read_loss(function_post.read_steps(function_post.parse("\n".join(lines))), 1.2)
    assert loss == pytest.approx(1e-3, abs=1e-6)
    assert shift == pytest.approx(80e-6, abs=0.5e-6)


def test_read_loss_signs_of_a_gain_and_a_negative_shift():
    # cells moving away from VCM: a gain, e below zero
    loss, shift = function_post.read_loss({0.5: -20e-6 - 50e-6 * 0.7, 2.5: -20e-6 + 50e-6 * 1.3}, 1.2)
    assert loss == pytest.approx(-50e-6, abs=1e-9)
    assert shift == pytest.approx(-20e-6, abs=1e-9)


def test_read_loss_needs_two_written_values():
    with pytest.raises(ValueError, match="two written values"):
        function_post.read_loss({0.5: 1e-4}, 1.2)


def test_read_loss_needs_vcm(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VCM", raising=False)
    (tmp_path / "function_reads.txt").write_text(reads_text([(0.5, 0.5)], [1.5, 1.5], [0.5, 0.5]))
    assert function_post.main([str(tmp_path)]) == 1


def test_printed_loss_and_shift(tmp_path, capsys):
    lines = [f"c{w} repeat {w} {value:.9f}" for w in (0.5, 2.5) for value in drifting(w, 1.1e-3, 78e-6)]
    lines.append("p0 pattern 1.0 1.0")
    (tmp_path / "function_reads.txt").write_text("\n".join(lines) + "\n")
    assert function_post.main(["--vcm", "1.2", str(tmp_path)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(values["read_loss_ppm"]) == pytest.approx(1100, abs=1)
    assert float(values["read_shift0_uv"]) == pytest.approx(78, abs=0.5)


def test_pattern_only_run_counts_pattern_reads():
    text = reads_text([(0.5, 0.5051), (2.5, 2.4980), (1.0, 0.9949)], [])
    result = function_post.count_errors(function_post.parse(text), repeats=False)
    assert result["errors"] == 2
    assert result["worst_read_mv"] == pytest.approx(5.1, abs=1e-6)
    assert "read_shift_mv" not in result


def test_pattern_only_run_refuses_repeats():
    text = reads_text([(0.5, 0.5)], [1.5, 1.5])
    with pytest.raises(ValueError, match="repeated"):
        function_post.count_errors(function_post.parse(text), repeats=False)


def test_pattern_only_flag(tmp_path, capsys):
    (tmp_path / "function_reads.txt").write_text(reads_text([(0.5, 0.501), (2.5, 2.4995)], []))
    assert function_post.main(["--pattern-only", str(tmp_path)]) == 0
    assert "errors = 0" in capsys.readouterr().out
    assert function_post.main(["--vcm", "1.2", str(tmp_path)]) == 1

#=====================================================================
# test_sleep.py   power-down figures and their post script
#=====================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from tsb import sleep  # noqa: E402

POST = ROOT / "benches" / "post" / "sleep_post.py"
TOL = 0.5e-3


# ---------------------------------------------------------------------
# wake-up time
# ---------------------------------------------------------------------
def wake_reads(errors_mv, delays=(1, 2, 3, 4, 5, 6, 8, 10)):
    return [(cell, delay, 1.5, 1.5 + error / 1e3) for cell, (delay, error) in enumerate(zip(delays, errors_mv))]


def test_wake_is_the_first_good_read_after_which_all_are_good():
    reads = wake_reads([-300, 40, 0.7, -0.2, 0.1, 0.0, 0.3, -0.1])
    assert sleep.wake_time(reads, TOL) == 4


def test_a_good_read_before_a_bad_one_does_not_count():
    reads = wake_reads([-300, 0.1, 0.9, 0.2, 0.1, 0.0, 0.3, -0.1])
    assert sleep.wake_time(reads, TOL) == 4


def test_wake_in_any_order_of_the_rows():
    reads = wake_reads([-300, 40, 0.7, -0.2, 0.1, 0.0, 0.3, -0.1])
    assert sleep.wake_time(list(reversed(reads)), TOL) == 4
    assert sleep.wake_time(reads[3:] + reads[:3], TOL) == 4


def test_all_good_gives_the_first_delay():
    assert sleep.wake_time(wake_reads([0.1] * 8), TOL) == 1


def test_none_good_is_over_the_limit():
    assert sleep.wake_time(wake_reads([5.0] * 8), TOL) > 10
    assert sleep.wake_time(wake_reads([0.1] * 7 + [0.6]), TOL) > 10


def test_wake_error_sign_does_not_matter():
    assert sleep.wake_time(wake_reads([0, 0, 0.6, 0, 0, 0, 0, 0]), TOL) == 4
    assert sleep.wake_time(wake_reads([0, 0, -0.6, 0, 0, 0, 0, 0]), TOL) == 4


def test_wake_refuses_a_repeated_delay_or_cell():
    reads = wake_reads([0.1] * 8, delays=(1, 2, 3, 3, 5, 6, 8, 10))
    with pytest.raises(ValueError):
        sleep.wake_time(reads, TOL)
    reads = wake_reads([0.1] * 8)
    reads[1] = (0,) + reads[1][1:]
    with pytest.raises(ValueError):
        sleep.wake_time(reads, TOL)


# ---------------------------------------------------------------------
# hold, net of one read
# ---------------------------------------------------------------------
def hold_values(low_mv, high_mv):
    """A read steps the low cell by +1.0 mV and the high one by -1.5 mV; the sleep adds the given change."""
    return {"low_read1": 0.5, "low_read2": 0.501, "high_read1": 2.5, "high_read2": 2.4985,
            "low_before": 0.5002, "low_after": 0.5012 + low_mv / 1e3,
            "high_before": 2.4991, "high_after": 2.4976 + high_mv / 1e3}


@pytest.mark.parametrize("low, high, worst", [(0.8, -0.3, 0.8), (-0.3, 0.8, 0.8), (-1.6, 0.2, 1.6)])
def test_hold_is_net_of_a_read_and_the_worse_in_both_orders(low, high, worst):
    figures = sleep.hold_change(hold_values(low, high))
    assert figures["read_step_low_mv"] == pytest.approx(1.0, abs=1e-9)
    assert figures["read_step_high_mv"] == pytest.approx(-1.5, abs=1e-9)
    assert figures["hold_low_mv"] == pytest.approx(abs(low), abs=1e-9)
    assert figures["hold_high_mv"] == pytest.approx(abs(high), abs=1e-9)
    assert figures["hold_mv"] == pytest.approx(worst, abs=1e-9)


def test_hold_needs_every_read():
    values = hold_values(0.1, 0.1)
    del values["high_after"]
    with pytest.raises(ValueError):
        sleep.hold_change(values)


# ---------------------------------------------------------------------
# currents and energy
# ---------------------------------------------------------------------
def supply_trace(sleep_a=20e-9, burst_a=500e-6, vcm_a=2e-9, tail_us=2.0, vdd=3.3, vcm=1.2):
    """Sleep until 10 us, a burst of burst_a from 10 to 20 us, then an exponential tail back to sleep."""
    t = np.linspace(0, 60e-6, 60001)
    current = np.full_like(t, sleep_a)
    inside = (t >= 10e-6) & (t < 20e-6)
    current[inside] = burst_a
    after = t >= 20e-6
    current[after] = sleep_a + burst_a * np.exp(-(t[after] - 20e-6) / (tail_us * 1e-6))
    # ngspice gives the current into a source's plus node
    return t, -current, np.full_like(t, -vcm_a), np.full_like(t, vdd), np.full_like(t, vcm)


def test_integral_of_a_known_ramp():
    t = np.linspace(0, 1, 11)
    assert sleep.integral(t, 2 * t, 0.25, 0.75) == pytest.approx(0.5, rel=1e-12)


def test_sleep_current_from_the_source_currents():
    t, i_vdd, i_vcm, _, _ = supply_trace()
    vdd, vcm, total = sleep.sleep_current(t, i_vdd, i_vcm, 1e-6, 9e-6)
    assert vdd == pytest.approx(20e-9, rel=1e-9)
    assert vcm == pytest.approx(2e-9, rel=1e-9)
    assert total == pytest.approx(22e-9, rel=1e-9)


def test_sleep_current_counts_a_vcm_current_of_either_sign():
    t, i_vdd, i_vcm, _, _ = supply_trace(vcm_a=-5e-9)
    assert sleep.sleep_current(t, i_vdd, i_vcm, 1e-6, 9e-6)[2] == pytest.approx(25e-9, rel=1e-9)


def test_burst_energy_and_end():
    t, i_vdd, i_vcm, v_vdd, v_vcm = supply_trace()
    energy, end = sleep.burst(t, i_vdd, i_vcm, v_vdd, v_vcm, 10e-6, 20e-6, 22e-9)
    # 500 uA for 10 us plus the tail's 500 uA x 2 us, at 3.3 V
    expected = 3.3 * 500e-6 * (10e-6 + 2e-6)
    assert energy == pytest.approx(expected, rel=2e-3)
    # the 1 us average of the tail falls to 2 x 22 nA + 10 nA about 2 us x ln(500 uA / 54 nA) after PD rises
    assert 20e-6 + 18e-6 < end < 20e-6 + 22e-6


def test_burst_energy_scales_with_the_supply():
    low = sleep.burst(*supply_trace(vdd=3.0), 10e-6, 20e-6, 22e-9)[0]
    high = sleep.burst(*supply_trace(vdd=3.6), 10e-6, 20e-6, 22e-9)[0]
    assert high / low == pytest.approx(3.6 / 3.0, rel=1e-3)


def test_burst_that_never_settles_fails():
    t, i_vdd, i_vcm, v_vdd, v_vcm = supply_trace(tail_us=50.0)
    with pytest.raises(ValueError):
        sleep.burst(t, i_vdd, i_vcm, v_vdd, v_vcm, 10e-6, 20e-6, 22e-9)


def test_current_table_keeps_the_charge():
    t, i_vdd, i_vcm, _, _ = supply_trace()
    rows = sleep.current_table(t, i_vdd, i_vcm, 10e-6, 30e-6)
    assert len(rows) == 200
    assert rows[0][0] == pytest.approx(0.0)
    assert rows[50][1] == pytest.approx(500.0, rel=1e-6)
    charge = sum(row[1] for row in rows) * 0.1e-6 * 1e-6
    assert charge == pytest.approx(-sleep.integral(t, i_vdd, 10e-6, 30e-6), rel=1e-6)


def test_traces_that_cannot_be_read_fail():
    t, i_vdd, i_vcm, v_vdd, v_vcm = supply_trace()
    with pytest.raises(ValueError):
        sleep.sleep_current(t, i_vdd, i_vcm, 50e-6, 70e-6)
    bad = i_vdd.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        sleep.sleep_current(t, bad, i_vcm, 1e-6, 9e-6)
    with pytest.raises(ValueError):
        sleep.burst(t[::-1], i_vdd, i_vcm, v_vdd, v_vcm, 10e-6, 20e-6, 22e-9)


# ---------------------------------------------------------------------
# tables and the post script
# ---------------------------------------------------------------------
def test_table_refuses_garbled_rows():
    with pytest.raises(ValueError):
        sleep.table("1 2.0 1.5\n", (int, float, float, float), "wake")
    with pytest.raises(ValueError):
        sleep.table("1 2.0 1.5 x\n", (int, float, float, float), "wake")
    with pytest.raises(ValueError):
        sleep.table("1 2.0 1.5 nan\n", (int, float, float, float), "wake")
    with pytest.raises(ValueError):
        sleep.table("# nothing\n", (int, float, float, float), "wake")
    with pytest.raises(ValueError):
        sleep.labelled([("a", 1.0), ("a", 2.0)], "reads")


def run_post(bench, folder):
    return subprocess.run([sys.executable, str(POST), bench, "--folder", str(folder)],
                          capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_wake_post_known_answer(tmp_path):
    lines = ["# cell delay_us written_v before_uv after_uv"]
    lines += [f"{cell} {delay:g} 1.5 35.5 {35.5 + error * 1e3:.2f}" for cell, (delay, error) in
              enumerate(zip((1, 2, 3, 4, 5, 6, 8, 10), (-300, 40, 0.7, -0.2, 0.1, 0.0, 0.3, -0.1)))]
    (tmp_path / "wake_reads.txt").write_text("\n".join(lines) + "\n")
    result = run_post("wake", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["wake_us"] == 4
    assert values["wake_error_2_mv"] == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("text", [None, "0 1 1.5 20\n", "0 1 1.5 20 30\n1 2 1.5 abc 30\n"])
def test_wake_post_fails_on_missing_or_garbled_input(text, tmp_path):
    if text is not None:
        (tmp_path / "wake_reads.txt").write_text(text)
    result = run_post("wake", tmp_path)
    assert result.returncode != 0
    assert "wake_us" not in result.stdout


def write_sleep_run(folder, drop=None):
    t, i_vdd, i_vcm, v_vdd, v_vcm = supply_trace()
    rows = np.column_stack([t, i_vdd, i_vcm, v_vdd, v_vcm])
    np.savetxt(folder / "sleep_supply.txt", rows)
    reads = dict(hold_values(0.8, -0.3))
    written = {"low_read1": 0.5, "low_read2": 0.5, "high_read1": 2.5, "high_read2": 2.5, "low_before": 0.5,
               "low_after": 0.5, "high_before": 2.5, "high_after": 2.5}
    for channel, value in enumerate((1.0, 2.0, 0.7, 2.3)):
        reads[f"burst{channel}"] = value + (0.002 if channel == 2 else 0.0005)
        written[f"burst{channel}"] = value
    lines = ["# label written_v error_uv"] + [f"{label} {written[label]!r} {(value - written[label]) * 1e6:.3f}"
                                             for label, value in reads.items() if label != drop]
    (folder / "sleep_reads.txt").write_text("\n".join(lines) + "\n")
    events = {"sleep_current_start": 1e-6, "sleep_current_stop": 9e-6, "burst_start": 10e-6, "burst_sleep": 20e-6}
    (folder / "sleep_events.txt").write_text("".join(f"{name} {time!r}\n" for name, time in events.items()
                                                     if name != drop))


def test_sleep_post_known_answer(tmp_path):
    write_sleep_run(tmp_path)
    result = run_post("sleep", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["sleep_na"] == pytest.approx(22.0, rel=1e-6)
    assert values["hold_mv"] == pytest.approx(0.8, abs=1e-6)
    assert values["burst_write_mv"] == pytest.approx(2.0, abs=1e-6)
    assert values["burst_energy_nj"] == pytest.approx(3.3 * 500e-6 * 12e-6 * 1e9, rel=2e-3)
    table = (tmp_path / "burst_current.txt").read_text().splitlines()
    assert table[2].split()[0] == "0.00"
    assert float(table[50].split()[1]) == pytest.approx(500.0, rel=1e-6)


@pytest.mark.parametrize("drop", ["high_after", "burst_sleep", "burst3", "sleep_supply.txt"])
def test_sleep_post_fails_on_missing_input(drop, tmp_path):
    write_sleep_run(tmp_path, drop=drop)
    if drop.endswith(".txt"):
        (tmp_path / drop).unlink()
    result = run_post("sleep", tmp_path)
    assert result.returncode != 0
    assert "sleep_na" not in result.stdout


def test_sleep_post_fails_on_a_garbled_trace(tmp_path):
    write_sleep_run(tmp_path)
    text = (tmp_path / "sleep_supply.txt").read_text().splitlines()
    text[500] = "4.99e-07 abc 0 3.3 1.2"
    (tmp_path / "sleep_supply.txt").write_text("\n".join(text) + "\n")
    result = run_post("sleep", tmp_path)
    assert result.returncode != 0

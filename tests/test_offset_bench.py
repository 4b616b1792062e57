#=====================================================================
# test_offset_bench.py   offset bench against the stand-in top
#=====================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SECTIONS = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ"}


def header(folder, seed=None):
    """A typical-corner header as signoff writes one, with the mismatch sections when seeded."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed else ""
    lines = [f".lib {models}/corner{name}.lib {section}{end}" for name, section in SECTIONS.items()]
    lines += [f".lib {models}/cornerDIO.lib dio_tt", f".include {models}/sg13g2_bondpad.lib",
              f".option seed={seed or 1}", ".temp 27", ".param vdd=3.3", ".param vcm=1.2"]
    path = folder / f"header_{seed or 0}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def standin(folder, offset_mv):
    """The stand-in at offset_mv, its reset also carrying the mismatch pair as an amplifier would."""
    path = folder / "standin_top.spice"
    text = (CASES / "standin_top.spice").read_text()
    text = text.replace(".param standin_offset_mv = 2.0", f".param standin_offset_mv = {offset_mv}")
    text = text.replace("Srest   VCM   VOUT IE VSS standin_switch",
                        "Breset  RESET VSS V = v(VCM,VSS) + 0.1*v(PA,PB)\nSrest   RESET VOUT IE VSS standin_switch")
    path.write_text(text)
    return path


def bench(folder, top, header_path, *extra):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "command" / "offset.py"), "--whole", "--top", str(top), "--folder",
                           str(folder / "run"), "--header", str(header_path), "--netlist",
                           str(CASES / "no_cells.spice"), *extra], cwd=ROOT, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return done, figures


def test_known_offset_without_mismatch(tmp_path):
    done, found = bench(tmp_path, standin(tmp_path, 2.5), header(tmp_path))
    assert done.returncode == 0, done.stderr
    assert found["untrimmed_mv"] == pytest.approx(2.5, abs=0.01)
    assert found["untrimmed_a_mv"] == pytest.approx(2.5, abs=0.01)
    assert found["trim_code"] == -6
    assert found["residual_mv"] == pytest.approx(0.2, abs=0.01)
    # worst point -40 C and 3.0 V: -0.2 - 0.004 * 67 - 0.3 * 0.3 mV
    assert found["trimmed_mv"] == pytest.approx(0.558, abs=0.01)


def test_mismatch_draw_repeats(tmp_path):
    done, found = bench(tmp_path, standin(tmp_path, 0.0), header(tmp_path, seed=5))
    assert done.returncode == 0, done.stderr
    assert found["draw_a_mv"] == pytest.approx(found["draw_b_mv"], abs=1e-4)
    assert abs(found["draw_a_mv"]) > 0.05
    assert abs(found["untrimmed_a_mv"]) > 0.05
    assert found["trim_code"] * found["untrimmed_a_mv"] < 0
    assert found["residual_mv"] <= 0.225 + 0.01


def test_failed_simulation_exits_nonzero(tmp_path):
    top = tmp_path / "broken_top.spice"
    top.write_text((CASES / "standin_top.spice").read_text().replace("sg13_hv_nmos", "no_such_device"))
    done, found = bench(tmp_path, top, header(tmp_path))
    assert done.returncode != 0
    assert "trimmed_mv" not in found


def test_reads_of_one_transient_match_their_own(tmp_path):
    done, found = bench(tmp_path, standin(tmp_path, 2.5), header(tmp_path), "--check-reads", "0,-6,3")
    assert done.returncode == 0, done.stderr
    for number, expected in enumerate((2.5, -0.2, 3.85)):
        assert found[f"shared_{number}_mv"] == pytest.approx(expected, abs=0.01)
        assert found[f"alone_{number}_mv"] == pytest.approx(found[f"shared_{number}_mv"], abs=0.001)

    # one write, three reads, trim pins moved only while the amplifier is in reset
    edges = {}
    for line in done.stdout.splitlines():
        if line.startswith("# ") and " edges at " in line:
            name, times = line[2:].split(" edges at ")
            edges[name] = [float(time) for time in times.split()[:-1]]
    clk = edges.pop("clk")
    assert len(clk) == 7      # the transient stops at the last strobe, before its CLK fall
    assert {name: len(times) for name, times in edges.items()} == {"trim4": 2, "trim3": 0, "trim2": 2, "trim1": 1,
                                                                  "trim0": 1}
    lows = list(zip(clk[3::2], clk[4::2]))
    for name, times in edges.items():
        for time in times:
            assert any(fall + 80 < time < rise - 100 for fall, rise in lows), f"{name} moves at {time} ns"


def test_missing_header_fails(tmp_path):
    done, found = bench(tmp_path, standin(tmp_path, 2.5), tmp_path / "no_header.spice")
    assert done.returncode != 0
    assert "trimmed_mv" not in found


def test_supply_split_known(tmp_path):
    # the stand-in's supply term acts at the read, 0.3 mV/V, and its reset sits at VCM
    done, found = bench(tmp_path, standin(tmp_path, 2.5), header(tmp_path), "--split", "125", "--code", "-6")
    assert done.returncode == 0, done.stderr
    assert found["offset_mv_per_v"] == pytest.approx(0.3, abs=0.01)
    assert found["read_mv_per_v"] == pytest.approx(0.3, abs=0.01)
    assert found["write_mv_per_v"] == pytest.approx(0.0, abs=0.01)
    assert found["amplifier_mv_per_v"] == pytest.approx(0.0, abs=0.01)


def test_supply_split_rejects_bad_code(tmp_path):
    done, found = bench(tmp_path, standin(tmp_path, 2.5), header(tmp_path), "--split", "125", "--code", "16")
    assert done.returncode != 0
    assert "offset_mv_per_v" not in found


# ---------------------------------------------------------------------
# settled read
# ---------------------------------------------------------------------
def readbench_module():
    sys.path.insert(0, str(ROOT))
    sys.path.insert(0, str(ROOT / "benches"))
    from tsb import readbench
    return readbench


def offset_module():
    sys.path.insert(0, str(ROOT / "benches" / "command"))
    import offset
    return offset


@pytest.mark.parametrize("before, at", [(1.5000, 1.5004), (1.5004, 1.5000), (1.2, 1.2)])
def test_read_settled_within_half_a_millivolt_passes(before, at):
    readbench_module().check_settled(before, at, 799)


@pytest.mark.parametrize("before, at", [(1.5000, 1.5006), (1.5006, 1.5000), (1.2680, 1.2756)])
def test_read_still_moving_fails_either_sign(before, at):
    readbench = readbench_module()
    with pytest.raises(readbench.spice.SpiceError, match="read not settled"):
        readbench.check_settled(before, at, 799)


# ---------------------------------------------------------------------
# mismatch draw
# ---------------------------------------------------------------------
@pytest.mark.parametrize("first, last", [(1.1346, 1.1346), (1.1346, 1.1500), (1.1500, 1.1346), (-1.555, -1.560)])
def test_draw_within_twenty_microvolts_passes(first, last):
    offset_module().check_draw(first, last)


@pytest.mark.parametrize("first, last", [(1.1346, -1.5550), (-1.5550, 1.1346), (1.1346, 1.1600), (1.1600, 1.1346)])
def test_changed_draw_fails_either_order(first, last):
    offset = offset_module()
    with pytest.raises(offset.spice.SpiceError, match="draw did not hold"):
        offset.check_draw(first, last)


def test_operating_point_skips_direct_newton(tmp_path):
    deck = readbench_module().testbench("header.spice", CASES / "no_cells.spice", ROOT, "top.spice", "tsb_top")
    options = [line for line in deck.splitlines() if line.startswith(".options")]
    assert len(options) == 1 and " noopiter " in f" {options[0]} "


@pytest.mark.parametrize("line, message", [("BWT0    WT0 VSS V =", "cell not written"),
                                           ("BRT0    RT0 VSS V =", "cell not read")])
def test_point_whose_cell_is_not_selected_fails(tmp_path, line, message):
    """A write or read that misses cell 0 fails at every setting, and the bench with it."""
    top = standin(tmp_path, 1.0)
    text = top.read_text()
    start = text.index(line)
    end = text.index("\n", start)
    top.write_text(text[:start] + line + " 0" + text[end:])
    done, found = bench(tmp_path, top, header(tmp_path))
    assert done.returncode != 0
    assert message in done.stderr
    assert "trimmed_mv" not in found

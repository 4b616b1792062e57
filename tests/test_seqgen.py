#=====================================================================
# test_seqgen.py   pin sequences and generated decks
#=====================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import seqgen  # noqa: E402


@pytest.mark.parametrize("name", sorted(seqgen.DECKS))
def test_decks_as_committed(name):
    assert seqgen.DECKS[name]() == (ROOT / name).read_text()


def test_trim_moves_after_the_read():
    sequence = seqgen.Sequence(start_ns=40, trim_code=3)
    sequence.write(0, [1.5] * 4)
    sequence.read(0, 0)
    change = sequence.trim(-6)
    fall = sequence.reads[-1][3]
    assert change == fall + 100
    assert sequence.levels["TRIM4"] == [(0.0, 0), (change, 0), (change + 1.0, 1)]
    assert sequence.levels["TRIM2"][-1] == (change + 1.0, 1)
    assert sequence.levels["TRIM0"][-1] == (change + 1.0, 0)
    assert sequence.levels["TRIM3"] == [(0.0, 0)]
    assert sequence.writes[0][2] == 60


def test_trim_needs_a_read_and_a_code():
    sequence = seqgen.Sequence(start_ns=40)
    sequence.write(0, [1.5] * 4)
    with pytest.raises(ValueError):
        sequence.trim(2)
    sequence.read(0, 0)
    with pytest.raises(ValueError):
        sequence.trim(16)


def test_empty_cells_name_the_extracted_or_the_schematic_nets():
    flat = seqgen.empty_cells("xdut.xarray")
    nested = seqgen.empty_cells("xdut.xarray", extracted=False)
    assert len(flat) == len(nested) == 17
    assert ".ic v(xdut.xarray.xcell15_t)=1.2 v(xdut.xarray.xcell15_b)=1.5" in flat
    assert ".ic v(xdut.xarray.xcell0.t)=1.2 v(xdut.xarray.xcell0.b)=1.5" in nested
    assert not any("xcell3.t" in line for line in flat)


# ---------------------------------------------------------------------
# droop and supply-step decks
# ---------------------------------------------------------------------
def control_arithmetic(deck, values, tmp_path):
    """Runs the deck's control lines after its measures on given read values."""
    import shutil
    import subprocess
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not on PATH")
    control = deck.split(".control", 1)[1].split(".endc", 1)[0].splitlines()
    kept = [line for line in control if line.strip() and not line.startswith(("save", "run", "meas"))]
    lets = [f"let {name} = {value!r}" for name, value in values.items()]
    text = "\n".join(["arithmetic", ".control", "set noaskquit", *lets, *kept, ".endc", ".end"]) + "\n"
    (tmp_path / "deck.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    return {line.split(" = ")[0].strip(): float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def droop_values(low_hold_mv, high_hold_mv):
    """Reads with a 1.0 mV and -1.5 mV step a read, and the given hold changes on top."""
    return {"low_read1": 0.5, "low_read2": 0.501, "high_read1": 2.5, "high_read2": 2.4985,
            "low_before": 0.5002, "low_after": 0.5012 + low_hold_mv / 1e3,
            "high_before": 2.4991, "high_after": 2.4976 + high_hold_mv / 1e3, "low_turn": 0.502}


@pytest.mark.parametrize("low, high", [(0.3, -0.1), (-0.1, 0.3)])
def test_droop_is_net_of_a_read_and_takes_the_worse_in_both_orders(low, high, tmp_path):
    values = control_arithmetic(seqgen.droop_deck(), droop_values(low, high), tmp_path)
    assert values["read_step_low_mv"] == pytest.approx(1.0, abs=1e-9)
    assert values["read_step_high_mv"] == pytest.approx(-1.5, abs=1e-9)
    assert values["droop_low_mv"] == pytest.approx(abs(low), abs=1e-9)
    assert values["droop_high_mv"] == pytest.approx(abs(high), abs=1e-9)
    assert values["droop_mv"] == pytest.approx(0.3, abs=1e-9)


def test_droop_pairs_start_from_the_same_adc_level():
    sequence_levels = {0: 0.5, 1: 2.5, 2: 0.5, 3: 2.5}
    order = [channel for _, channel in seqgen.DROOP_READS + seqgen.DROOP_AFTER]
    labels = [label for label, _ in seqgen.DROOP_READS + seqgen.DROOP_AFTER]
    previous = {}
    level = 2.5
    for label, channel in zip(labels, order):
        previous[label] = level
        level = sequence_levels[channel]
    for kind in ("low", "high"):
        assert previous[f"{kind}_read1"] == previous[f"{kind}_before"]
        assert previous[f"{kind}_read2"] == previous[f"{kind}_after"]


def test_supply_steps_sit_inside_their_reads():
    deck = seqgen.supply_step_deck()
    sequence = seqgen.Sequence(adc_start=2.5)
    sequence.write(0, [2.5, 0.5, 0.5, 0.5])
    for label, _ in seqgen.STEP_READS:
        sequence.read(0, 0, label=label)
    reads = {read[5]: read for read in sequence.reads}
    for supply, label in (("VSSSRC", "vss_read"), ("VDDSRC", "vdd_read")):
        line = next(line for line in deck.splitlines() if line.startswith(supply))
        times = [float(word[:-1]) for word in line.split("PWL(")[1].split() if word.endswith("n")]
        start, stop = times[2], times[4]
        _, _, rise, fall, strobe, _ = reads[label]
        assert rise + seqgen.ADC_START * seqgen.CYCLE_NS < start < strobe < fall < stop
        following = sequence.reads[sequence.reads.index(reads[label]) + 1]
        assert stop + seqgen.EDGE_NS < following[2]
    assert "XDUT vdd vss " in deck


@pytest.mark.parametrize("first, second", [(0.04, -0.07), (-0.07, 0.04)])
def test_supply_step_takes_the_largest_change_in_both_orders(first, second, tmp_path):
    deck = seqgen.supply_step_deck()
    base = {"vss_read": 2.4971, "vss_next": 2.4957, "vdd_read": 2.4944, "vdd_next": 2.4930}
    # the control code compares the second run with variables set from the first
    text = deck.replace("alterparam step=0.01", "").replace("reset", "")
    for name, value in base.items():
        text = text.replace(f'set base_{name} = "$&{name}"', f'set base_{name} = "{value!r}"')
    moved = dict(base, vss_read=base["vss_read"] + first / 1e3, vdd_next=base["vdd_next"] + second / 1e3)
    values = control_arithmetic(text, moved, tmp_path)
    assert values["vss_read_mv"] == pytest.approx(first, abs=1e-6)
    assert values["vdd_next_mv"] == pytest.approx(second, abs=1e-6)
    assert values["supply_step_mv"] == pytest.approx(0.07, abs=1e-6)


@pytest.mark.parametrize("left, own", [(-0.10, -0.03), (0.03, 0.10)])
def test_supply_step_vdd_rows_are_net_of_what_vss_left(left, own, tmp_path):
    deck = seqgen.supply_step_deck()
    base = {"vss_read": 2.4971, "vss_next": 2.4957, "vdd_read": 2.4944, "vdd_next": 2.4930}
    text = deck.replace("alterparam step=0.01", "").replace("reset", "")
    for name, value in base.items():
        text = text.replace(f'set base_{name} = "$&{name}"', f'set base_{name} = "{value!r}"')
    moved = {"vss_read": base["vss_read"] + left / 1e3, "vss_next": base["vss_next"] + left / 1e3,
             "vdd_read": base["vdd_read"] + (left + own) / 1e3, "vdd_next": base["vdd_next"] + left / 1e3}
    values = control_arithmetic(text, moved, tmp_path)
    assert values["vss_next_mv"] == pytest.approx(left, abs=1e-6)
    assert values["vdd_read_mv"] == pytest.approx(own, abs=1e-6)
    assert values["vdd_next_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["supply_step_mv"] == pytest.approx(max(abs(left), abs(own)), abs=1e-6)


# ---------------------------------------------------------------------
# function_cosim deck: commands, sleep and wake
# ---------------------------------------------------------------------
def test_wake_cycles_of_the_rtl():
    assert seqgen.wake_cycles() == 250
    assert seqgen.wake_cycles("  localparam int WAKE_CYCLES = 640;\n") == 640


@pytest.mark.parametrize("text, complaint", [
    ("  localparam int READ_LOW = 15;\n", "0 WAKE_CYCLES"),
    ("  localparam int WAKE_CYCLES = 500;\n  localparam int WAKE_CYCLES = 600;\n", "2 WAKE_CYCLES"),
    ("  localparam int WAKE_CYCLES = 5e2;\n", "not a count"),
    ("  localparam int WAKE_CYCLES = CYCLES;\n", "not a count"),
    ("  localparam int WAKE_CYCLES = 1;\n", "not a count"),
    ("", "0 WAKE_CYCLES"),
])
def test_wake_cycles_refused(text, complaint):
    with pytest.raises(ValueError, match=complaint):
        seqgen.wake_cycles(text)


def source_line(lines, name):
    return next(line for line in lines if line.split()[0] == f"VM{name.upper()}")


def test_command_sources_known():
    lines = seqgen.command_sources([(460, "read", 2, 3), (100, "write", 1, 0), (200, "sleep", 3, 3),
                                    (400, "wake", 0, 0)])
    assert source_line(lines, "cmd_wr").endswith("PWL(0n 0 90n 0 91n 3.3 110n 3.3 111n 0)")
    assert source_line(lines, "cmd_sleep").endswith("PWL(0n 0 190n 0 191n 3.3 210n 3.3 211n 0)")
    assert source_line(lines, "cmd_wake").endswith("PWL(0n 0 390n 0 391n 3.3 410n 3.3 411n 0)")
    assert source_line(lines, "cmd_rd").endswith("PWL(0n 0 450n 0 451n 3.3 470n 3.3 471n 0)")
    # sleep and wake leave the address alone
    assert source_line(lines, "row0").endswith("PWL(0n 0 90n 0 91n 3.3 450n 3.3 451n 0)")
    assert source_line(lines, "row1").endswith("PWL(0n 0 450n 0 451n 3.3)")
    assert source_line(lines, "chan0").endswith("PWL(0n 0 450n 0 451n 3.3)")


@pytest.mark.parametrize("commands, complaint", [
    ([(100, "nap", 0, 0)], "unknown command"),
    ([(110, "wake", 0, 0)], "off the 20 ns clock"),
])
def test_command_sources_refused(commands, complaint):
    with pytest.raises(ValueError, match=complaint):
        seqgen.command_sources(commands)


def pulses(deck, name):
    """Times of the clock edges that take the commands of one MCU source."""
    line = next(line for line in deck.splitlines() if line.startswith(f"VM{name.upper()} "))
    times = [float(word[:-1]) for word in line.split("PWL(")[1].split() if word.endswith("n")]
    return [round(start + seqgen.COMMAND_NS) for start in times[1::4]]


@pytest.mark.parametrize("wake", [500, 640])
def test_cosim_sleep_between_writes_and_reads(wake, monkeypatch):
    monkeypatch.setattr(seqgen, "wake_cycles", lambda: wake)
    deck = seqgen.cosim_deck()
    writes, reads = pulses(deck, "cmd_wr"), pulses(deck, "cmd_rd")
    sleep, = pulses(deck, "cmd_sleep")
    wake_at, = pulses(deck, "cmd_wake")
    assert writes == [3000, 3340, 3680, 4020]
    # sleep while the last write is busy, PD up 6 cycles after its CLK fall
    assert sleep == 4040
    pd_rise = 4020 + 20 + 220 + 120
    assert wake_at == pd_rise + 20 * seqgen.SLEEP_CYCLES
    assert reads[0] == wake_at + 20 * (wake - 1)
    assert [b - a for a, b in zip(reads, reads[1:])] == [720] * 15
    stop = float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[2][:-1])
    assert stop == reads[-1] + 20 + 420 + 300
    assert "RPD       pds pd 100" in deck


def test_cosim_deck_logic_takes_every_command(tmp_path):
    """The deck's MCU side, clock and sequencer alone: no command refused, PD where planned."""
    import shutil
    import subprocess
    if shutil.which("ngspice") is None or shutil.which("iverilog") is None:
        pytest.fail("ngspice and iverilog are needed for the sequencer in the loop")
    # ngspice lowercases the deck, so the program is named relative to its folder
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tsb_seq.vvp"), "-s", "tsb_seq_cosim",
                    str(ROOT / "rtl" / "tsb_seq_cosim.sv"), str(ROOT / "rtl" / "tsb_seq.sv")], check=True)
    deck = seqgen.cosim_deck()
    logic = deck[deck.index("* MCU side"):deck.index("* ADC input: track switch from the sequencer")]
    logic = logic.replace(seqgen.COSIM_PROGRAM, "tsb_seq.vvp")
    stop = next(line for line in deck.splitlines() if line.startswith(".tran")).split()[2]
    text = "\n".join(["cosim deck logic", ".param vdd=3.3", logic, f".tran 1n {stop}", ".control", "run",
                      "meas tran refused_v max v(error)",
                      "meas tran pd_s when v(pd)=1.65 rise=1",
                      "meas tran sleep_s trig v(pd) val=1.65 rise=1 targ v(pd) val=1.65 fall=1",
                      "meas tran wake_s trig v(pd) val=1.65 fall=1 targ v(clk) val=1.65 rise=5",
                      "meas tran last_s when v(clk)=1.65 rise=20",
                      "meas tran track_s when v(adcg)=1.65 fall=16",
                      ".endc", ".end"]) + "\n"
    (tmp_path / "logic.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0].endswith(("_s", "_v")):
            found[words[0]] = float(words[2])
    assert sorted(found) == ["last_s", "pd_s", "refused_v", "sleep_s", "track_s", "wake_s"], done.stdout[-2000:]
    assert found["refused_v"] < 0.1
    # PD rises 6 cycles after the last write's CLK fall, plus the bridges' delay
    assert 4380 < found["pd_s"] * 1e9 < 4384
    assert found["sleep_s"] * 1e9 == pytest.approx(20 * seqgen.SLEEP_CYCLES, abs=0.5)
    assert found["wake_s"] * 1e9 == pytest.approx(20 * seqgen.wake_cycles(), abs=0.5)
    assert found["track_s"] < found["last_s"] + 420e-9


# ---------------------------------------------------------------------
# power-down decks
# ---------------------------------------------------------------------
def test_sleep_sets_pd_and_the_next_access_starts_as_it_falls():
    sequence = seqgen.Sequence(start_ns=40)
    sequence.write(0, [1.5] * 4)
    start = sequence.t
    rise, fall = sequence.sleep(5000)
    assert (rise, fall) == (start, start + 5000)
    assert sequence.levels["PD"] == [(0.0, 0.0), (rise, 0.0), (rise + 1.0, 1), (fall, 1), (fall + 1.0, 0)]
    sequence.write(1, [1.5] * 4)
    assert sequence.writes[-1][2] == fall + seqgen.SETUP * seqgen.CYCLE_NS


def test_rise_at_refuses_a_time_inside_the_last_access():
    sequence = seqgen.Sequence(start_ns=40)
    sequence.read(0, 0)
    with pytest.raises(ValueError):
        sequence.rise_at(sequence.reads[-1][3])
    rise = sequence.reads[-1][3] + seqgen.READ_LOW * seqgen.CYCLE_NS + 500
    sequence.rise_at(rise)
    sequence.read(0, 1)
    assert sequence.reads[-1][2] == rise


def test_wake_reads_each_cell_once_at_its_delay():
    sequence = seqgen.wake_sequence()
    (rise, fall), = sequence.sleeps
    before = [read for read in sequence.reads if read[5].startswith("before")]
    after = [read for read in sequence.reads if read[5].startswith("after")]
    assert len(before) == len(after) == len(seqgen.WAKE_DELAYS_NS)
    assert all(read[3] < rise for read in before)
    cells = [4 * row + channel for row, channel, *_ in after]
    assert sorted(cells) == list(range(len(seqgen.WAKE_DELAYS_NS)))
    assert [read[2] - fall for read in after] == list(seqgen.WAKE_DELAYS_NS)
    assert max(seqgen.WAKE_DELAYS_NS) >= 10000


def test_sleep_holds_the_cells_for_the_whole_sleep_and_wakes_for_the_reads():
    sequence = seqgen.sleep_sequence()
    (hold_rise, hold_fall), (burst_rise, burst_fall), (tail_rise, tail_fall) = sequence.sleeps
    assert hold_fall - hold_rise == seqgen.SLEEP_NS
    reads = {read[5]: read for read in sequence.reads}
    assert reads["high_before"][3] < hold_rise
    assert reads["high_after"][2] == hold_fall + seqgen.WAKE_NS
    assert sequence.writes[-1][2] == burst_fall + seqgen.SETUP * seqgen.CYCLE_NS
    assert reads["burst0"][2] == burst_fall + seqgen.WAKE_NS
    assert reads["burst3"][3] < tail_rise
    assert tail_fall - tail_rise == seqgen.TAIL_NS


def test_every_deck_ties_pd_low_through_100_ohm():
    for name, build in seqgen.DECKS.items():
        deck = build()
        if "XDUT" not in deck:
            continue
        assert "trim0 pd " in deck, name
        if name != "benches/function_cosim.sp":
            assert "RPD     pds pd 100" in deck, name


def test_supply_step_starts_the_supplies_at_their_sources():
    deck = seqgen.DECKS["benches/supply_step.sp"]().splitlines()
    options = next(n for n, line in enumerate(deck) if line.startswith(".options"))
    assert " klu" not in deck[options]
    assert deck[options + 1] == ".nodeset v(vdd)={vdd} v(vss)=0"

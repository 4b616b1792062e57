#!/usr/bin/env python3
# =====================================================================
# seqgen.py   pin sequences and writer of every generated deck
# =====================================================================
"""Writes the whole-circuit benches (function, inl, settle, power, droop, supply_step, sleep,
wake) and the select timing bench of the clock generator and select.

Run `python3 benches/seqgen.py` from the project root after changing the
timing or the patterns; the decks it writes say that they are generated.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tsb import readpath  # noqa: E402
from model import trim  # noqa: E402

# ---------------------------------------------------------------------
# Datasheet timing, in 20 ns sequencer cycles
# ---------------------------------------------------------------------
CYCLE_NS = 20
WRITE_HIGH = 11
WRITE_LOW = 6
READ_HIGH = 21
READ_LOW = 15
SETUP = 1
HOLD = 2
CHANNEL_HOLD = 2       # channel inputs held after a write's CLK fall
ADC_START = 1          # ADC tracks one cycle after CLK rises, when ZR is open
ADC_STOP = 1           # and holds one cycle before CLK falls
EDGE_NS = 1.0
STARTUP_NS = 3000      # bias start-up and first amplifier reset
TRIM_AFTER = 5         # trim pins move this long after a read's CLK fall

LOGIC_PINS = ["CLK", "WR", "RD", "D1", "D0", "C1", "C0", "PD"]
TRIM_PINS = ["TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]


class Sequence:
    """Piecewise-linear pin waveforms built from access commands."""

    def __init__(self, vin_start=(1.5, 1.5, 1.5, 1.5), adc_start=2.5, start_ns=STARTUP_NS, trim_code=0):
        self.t = float(start_ns)
        self.levels = {pin: [(0.0, 0.0)] for pin in LOGIC_PINS + ["ADC"]}
        for pin, level in zip(TRIM_PINS, trim.pin_levels(trim_code)):
            self.levels[pin] = [(0.0, level)]
        self.vin = [[(0.0, v)] for v in vin_start]
        self.adc_start = adc_start
        self.reads = []
        self.writes = []
        self.sleeps = []

    # waveform edits
    def _set(self, pin, t, value):
        points = self.levels[pin]
        if points[-1][1] != value:
            points.append((t, points[-1][1]))
            points.append((t + EDGE_NS, value))

    def _set_vin(self, channel, t, value):
        points = self.vin[channel]
        if points[-1][1] != value:
            points.append((t, points[-1][1]))
            points.append((t + EDGE_NS, value))

    def _pins(self, t, wr, rd, row, channel):
        self._set("WR", t, wr)
        self._set("RD", t, rd)
        self._set("D1", t, (row >> 1) & 1)
        self._set("D0", t, row & 1)
        self._set("C1", t, (channel >> 1) & 1)
        self._set("C0", t, channel & 1)

    # accesses
    def write(self, row, values, release=None):
        """All four channels into row; pins and inputs change one setup before CLK.

        With release, the channels move to those levels once the channel hold
        after CLK falls has passed, as a sensor switched off after its sample.
        """
        start = self.t
        self._pins(start, 1, 0, row, 0)
        for channel, value in enumerate(values):
            self._set_vin(channel, start, value)
        rise = start + SETUP * CYCLE_NS
        fall = rise + WRITE_HIGH * CYCLE_NS
        self._set("CLK", rise, 1)
        self._set("CLK", fall, 0)
        for channel, value in enumerate(release or []):
            self._set_vin(channel, fall + CHANNEL_HOLD * CYCLE_NS, value)
        self.writes.append((row, list(values), rise, fall))
        self.t = fall + WRITE_LOW * CYCLE_NS - SETUP * CYCLE_NS

    def read(self, row, channel, label=None, high=READ_HIGH):
        start = self.t
        self._pins(start, 0, 1, row, channel)
        rise = start + SETUP * CYCLE_NS
        fall = rise + high * CYCLE_NS
        self._set("CLK", rise, 1)
        self._set("ADC", rise + ADC_START * CYCLE_NS, 1)
        self._set("ADC", fall - ADC_STOP * CYCLE_NS, 0)
        self._set("CLK", fall, 0)
        strobe = fall - ADC_STOP * CYCLE_NS - 1.0
        self.reads.append((row, channel, rise, fall, strobe, label))
        self.t = fall + READ_LOW * CYCLE_NS - SETUP * CYCLE_NS

    def trim(self, code):
        """New trim code while the amplifier sits in reset after the last read."""
        if not self.reads:
            raise ValueError("the trim code moves only after a read")
        change = self.reads[-1][3] + TRIM_AFTER * CYCLE_NS
        if change + EDGE_NS > self.t:
            raise ValueError("no room for a trim change before the next access")
        for pin, level in zip(TRIM_PINS, trim.pin_levels(code)):
            self._set(pin, change, level)
        return change

    def idle(self, cycles):
        self.t += cycles * CYCLE_NS

    def sleep(self, length_ns):
        """Pins idle and PD high from now for length_ns; the next access may start as PD falls.

        RD left high through a long sleep made RD's gate switch with PD's fall,
        and that step stopped with "timestep too small" at VCM.
        """
        rise = self.t
        fall = rise + length_ns
        self._pins(rise, 0, 0, 0, 0)
        self._set("PD", rise, 1)
        self._set("PD", fall, 0)
        self.sleeps.append((rise, fall))
        self.t = fall
        return rise, fall

    def rise_at(self, t):
        """The next access's CLK rises at t."""
        start = t - SETUP * CYCLE_NS
        if start < self.t:
            raise ValueError(f"CLK rise at {t:g} ns is before the last access has closed")
        self.t = start

    def end(self):
        return self.t + SETUP * CYCLE_NS

    # deck text
    @staticmethod
    def _pwl(points, scale):
        body = " ".join(f"{t:g}n {v * scale:g}" if scale != "vdd" else f"{t:g}n {{{v}*vdd}}"
                        for t, v in points)
        return body

    def sources(self):
        lines = ["* supplies and common mode",
                 "VDD       vdd   0     {vdd}",
                 "VCMSRC    vcms  0     {vcm}",
                 "RVCM      vcms  vcm   200",
                 "",
                 "* channel inputs through the sensor source resistance"]
        for channel, points in enumerate(self.vin):
            pwl = " ".join(f"{t:g}n {v:g}" for t, v in points)
            lines.append(f"VINSRC{channel}  vins{channel} 0 PWL({pwl})")
            lines.append(f"RVIN{channel}     vins{channel} vin{channel} 1k")
        lines += ["", "* logic pins, 1 ns edges through 100 Ohm"]
        for pin in LOGIC_PINS:
            pwl = " ".join(f"{t:g}n {{{v}*vdd}}" for t, v in self.levels[pin])
            net = pin.lower()
            lines.append(f"V{pin}SRC  {net}s 0 PWL({pwl})")
            lines.append(f"R{pin}     {net}s {net} 100")
        return lines

    def accesses(self):
        """(start, kind, row, channel) of every access in time order; start is its pin setup."""
        found = [(rise - SETUP * CYCLE_NS, "write", row, 0) for row, values, rise, fall in self.writes]
        found += [(rise - SETUP * CYCLE_NS, "read", row, channel) for row, channel, rise, fall, strobe, label
                  in self.reads]
        return sorted(found)

    def supplies_and_inputs(self):
        return self.sources()[:self.sources().index("* logic pins, 1 ns edges through 100 Ohm") - 1]

    def adc(self):
        pwl = " ".join(f"{t:g}n {{{v}*vdd}}" for t, v in self.levels["ADC"])
        pwln = " ".join(f"{t:g}n {{{1 - v}*vdd}}" for t, v in self.levels["ADC"])
        return ["* ADC input: track switch and 4 pF holding the previous sample",
                f"VADCG     adcg  0 PWL({pwl})",
                f"VADCGN    adcgn 0 PWL({pwln})",
                "XADCN     vout  adcg  adc 0   sg13_hv_nmos w=4u l=0.45u",
                "XADCP     vout  adcgn adc vdd sg13_hv_pmos w=8u l=0.4u",
                "CADC      adc   0     4p",
                f".ic v(adc)={self.adc_start:g}"]


# ---------------------------------------------------------------------
# Sequencer in the loop, through ngspice's d_cosim and Icarus
# ---------------------------------------------------------------------
COSIM_PROGRAM = "$ROOT/build/cosim/tsb_seq.vvp"
SEQUENCER_RTL = "rtl/tsb_seq.sv"
RESET_NS = 100         # sequencer reset released, well before the first access
COMMAND_NS = 10        # a command is held this long either side of the clock edge that takes it
SLEEP_CYCLES = 10      # PD high between the writes and the reads
COMMAND_PINS = {"write": "cmd_wr", "read": "cmd_rd", "sleep": "cmd_sleep", "wake": "cmd_wake"}


def wake_cycles(text=None):
    """WAKE_CYCLES of the sequencer RTL: cycles from PD falling to the first read's CLK rise."""
    if text is None:
        text = (Path(__file__).resolve().parents[1] / SEQUENCER_RTL).read_text()
    found = re.findall(r"(?m)^\s*localparam\s+int\s+WAKE_CYCLES\s*=\s*(\S+?)\s*;", text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} WAKE_CYCLES definitions in the sequencer RTL, expected one")
    if not re.fullmatch(r"\d+", found[0]) or int(found[0]) < 2:
        raise ValueError(f"WAKE_CYCLES = {found[0]} is not a count of at least 2")
    return int(found[0])


def command_sources(commands):
    """MCU side: reset and one command pulse for each (time, command, row, channel).

    Each command is taken by the clock edge at its time. For an access that is
    its pin setup in the sequence's own timing, so the sequencer repeats it.
    """
    levels = {name: [(0.0, 0)] for name in (*COMMAND_PINS.values(), "row1", "row0", "chan1", "chan0")}

    def put(name, t, value):
        points = levels[name]
        if points[-1][1] != value:
            points += [(t, points[-1][1]), (t + EDGE_NS, value)]

    for start, kind, row, channel in sorted(commands):
        if start % CYCLE_NS:
            raise ValueError(f"{kind} command at {start:g} ns is off the 20 ns clock")
        if kind not in COMMAND_PINS:
            raise ValueError(f"unknown command {kind!r}")
        begin, end = start - COMMAND_NS, start + COMMAND_NS
        put(COMMAND_PINS[kind], begin, 1)
        put(COMMAND_PINS[kind], end, 0)
        if kind in ("write", "read"):
            for name, bit in (("row1", row >> 1), ("row0", row & 1), ("chan1", channel >> 1), ("chan0", channel & 1)):
                put(name, begin, bit & 1)
    lines = ["* MCU side: reset and commands, logic levels at 3.3 V",
             f"VMRST     mrst_n 0 PWL(0n 0 {RESET_NS:g}n 0 {RESET_NS + EDGE_NS:g}n 3.3)"]
    for name, points in levels.items():
        pwl = " ".join(f"{t:g}n {3.3 * v:g}" for t, v in points)
        lines.append(f"VM{name.upper():<8s} m{name} 0 PWL({pwl})")
    return lines


def sequencer(adc_start):
    """tsb_seq through d_cosim; its pins reach the macro through 100 Ohm with 1 ns edges."""
    pins = ["clk", "wr", "rd", "d1", "d0", "c1", "c0", "pd"]
    return [
        "* 50 MHz clock, rising at every multiple of 20 ns. It stays digital: an analog",
        "* PULSE source put a breakpoint at each edge and took 2.6 times the time points.",
        "VMCTL mctl 0 0",
        "AMCLK mctl q_clk clock",
        f".model clock d_osc(cntl_array=[-1 1] freq_array=[{1e3 / CYCLE_NS:g}e6 {1e3 / CYCLE_NS:g}e6] "
        "duty_cycle=0.5 init_phase=180 rise_delay=10p fall_delay=10p)",
        "",
        "* sequencer, first node of each vector is its most significant bit",
        "AMIN  [mrst_n mcmd_wr mcmd_rd mcmd_sleep mcmd_wake mrow1 mrow0 mchan1 mchan0]",
        "+     [q_rst_n q_cmd_wr q_cmd_rd q_cmd_sleep q_cmd_wake q_row1 q_row0 q_chan1 q_chan0] to_logic",
        ".model to_logic adc_bridge(in_low=1.65 in_high=1.65)",
        "ASEQ  [q_clk q_rst_n q_cmd_wr q_cmd_rd q_cmd_sleep q_cmd_wake q_row1 q_row0 q_chan1 q_chan0]",
        "+     [q_pclk q_pwr q_prd q_pd1 q_pd0 q_pc1 q_pc0 q_ppd q_hold q_track q_strobe q_busy q_error] sequencer",
        f".model sequencer d_cosim simulation=\"ivlng\" sim_args=[\"{COSIM_PROGRAM}\"]",
        "ATRKN q_track q_track_n invert",
        ".model invert d_inverter(rise_delay=1p fall_delay=1p)",
        "AOUT  [q_pclk q_pwr q_prd q_pd1 q_pd0 q_pc1 q_pc0 q_ppd q_track q_track_n q_busy q_error]",
        "+     [" + " ".join(f"{pin}s" for pin in pins) + " adcg adcgn busy error] to_volts",
        ".model to_volts dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)",
        *[f"R{pin.upper():<8s} {pin}s {pin} 100" for pin in pins],
        "",
        "* ADC input: track switch from the sequencer and 4 pF holding the previous sample",
        "XADCN     vout  adcg  adc 0   sg13_hv_nmos w=4u l=0.45u",
        "XADCP     vout  adcgn adc vdd sg13_hv_pmos w=8u l=0.4u",
        "CADC      adc   0     4p",
        f".ic v(adc)={adc_start:g}",
    ]


def trim_sources(code=0):
    bits = trim.pin_levels(code)
    lines = ["* trim code, static"]
    for pin, bit in zip(TRIM_PINS, bits):
        lines.append(f"V{pin}  {pin.lower()} 0 {{{bit}*vdd}}")
    return lines


def dut(cell="tsb_top"):
    return ["* macro" if cell == "tsb_top" else "* read path of cell 0 in the macro",
            "XDUT vdd 0 vcm vin0 vin1 vin2 vin3 vout clk wr rd d1 d0 c1 c0",
            f"+    trim4 trim3 trim2 trim1 trim0 pd {cell}",
            ""] + empty_cells("xdut.xarray")


def empty_cells(array, extracted=True):
    """Cells start empty. With every switch open, T and B have no DC path,
    and the operating point diverges unless they start from a value.

    The extracted array is flat, so its nets are xcell0_t, not xcell0.t.
    """
    joint = "_" if extracted else "."
    lines = ["* cells start empty"]
    for n in range(16):
        lines.append(f".ic v({array}.xcell{n}{joint}t)=1.2 v({array}.xcell{n}{joint}b)=1.5")
    return lines


# solver settings of the access decks
# At reltol 5e-4 with a 0.1 fF cshunt the function deck stopped with "timestep
# too small" at VCM at ss and ff, and at 3e-4 or 1e-3 without it at tt, so these
# decks stay at 1e-4.
OPTIONS       = ".options method=gear reltol=1e-4 trtol=20 klu"
MAX_STEP_NS   = 20         # ngspice otherwise takes tstep as the largest step


def transient(step, stop, largest=MAX_STEP_NS):
    return f".tran {step}n {stop:g}n 0 {largest}n"


def header(title, name, about, top="cells/tsb_top.spice"):
    rule = "*" + "=" * 69
    lines = [title, rule, f"* {name:<12s} {about}", rule,
             "* Generated by benches/seqgen.py; edit the generator, not this deck."]
    lines += [".include cells/tsb_array.spice"]
    lines += [".include cells/tsb_select.spice"] if top == READ_PATH else []
    lines += [f".include {top}", OPTIONS, ""]
    return lines


# ---------------------------------------------------------------------
# Function bench
# ---------------------------------------------------------------------
def pattern_values():
    """16 distinct values; read order alternates a low and a high cell."""
    low = [round(0.50 + 0.04 * k, 3) for k in range(8)]
    high = [round(2.50 - 0.04 * k, 3) for k in range(8)]
    order = []
    for k in range(8):
        order += [low[k], high[k]]
    return order


def pattern_sequence(repeats=True):
    values = pattern_values()
    # cell n = 4 d + c is read n-th, so value n goes to row n // 4, channel n % 4
    seq = Sequence(adc_start=2.5)
    for row in range(4):
        written = [values[4 * row + c] for c in range(4)]
        # every channel steps to the opposite full scale at the channel hold time
        seq.write(row, written, release=[2.5 if value < 1.5 else 0.5 for value in written])
    for n in range(16):
        seq.read(n // 4, n % 4, label=f"r{n}")
    # cells 0 (0.5 V) and 1 (2.5 V) in turn, so the ADC holds the opposite value
    for k in range(16 if repeats else 0):
        seq.read(0, 0, label=f"q{k}")
        seq.read(0, 1, label=f"p{k}")
    return seq, values


def bus_minima():
    return ["", "* lowest SUM and VCM bus voltages",
            "meas tran sum_min_v min v(xdut.sum) from=100n",
            "meas tran vcm_min_v min v(vcm) from=100n",
            "echo \"sum_min_v = $&sum_min_v\"",
            "echo \"vcm_min_v = $&vcm_min_v\"",
            ".endc", ".end"]


def function_deck():
    seq, values = pattern_sequence()
    stop = seq.end()

    lines = header("tyresamplebank function: 16 writes, 16 reads, two cells read 16 times",
                   "function.sp", "whole-circuit pattern test")
    lines += seq.sources() + [""] + trim_sources(0) + [""] + dut() + [""] + seq.adc()
    lines += ["", transient(2, stop), "", ".control",
              "save v(adc) v(xdut.sum) v(vcm)",
              "run",
              "", "* ADC value of every read, one line each for the post script",
              "echo \"# label kind written_v read_v\" > function_reads.txt"]
    for row, channel, rise, fall, strobe, label in seq.reads:
        n = 4 * row + channel
        kind = "pattern" if label.startswith("r") else "repeat"
        lines.append(f"meas tran {label} find v(adc) at={strobe:g}n")
        lines.append(f"echo \"{label} {kind} {values[n]:g} $&{label}\" >> function_reads.txt")
    lines += bus_minima()
    return "\n".join(lines) + "\n"


def cosim_deck():
    """The pattern writes and reads with every pin, PD and the ADC window from tsb_seq.

    Only the 16 pattern reads are run. Each event of the sequencer's clock puts a
    time point in the analog run, which doubles the cost of a whole-circuit run, so
    the 32 repeated reads stay with the function bench.
    """
    seq, values = pattern_sequence(repeats=False)
    writes = [access for access in seq.accesses() if access[1] == "write"]
    reads = [access for access in seq.accesses() if access[1] == "read"]

    # The sleep is given while the last write is busy and PD rises as that
    # write's CLK-low time ends. The first read is taken at the first edge
    # that the wake count lets through, so no read is refused.
    sleep = writes[-1][0] + CYCLE_NS
    pd_rise = seq.writes[-1][3] + WRITE_LOW * CYCLE_NS
    wake = pd_rise + SLEEP_CYCLES * CYCLE_NS
    delay = wake + (wake_cycles() - 1) * CYCLE_NS - reads[0][0]
    commands = writes + [(sleep, "sleep", 0, 0), (wake, "wake", 0, 0)]
    commands += [(start + delay, kind, row, channel) for start, kind, row, channel in reads]
    stop = seq.end() + delay

    lines = header("tyresamplebank function_cosim: 16 writes, a sleep and 16 reads driven by the sequencer",
                   "function_cosim.sp", "pattern test, tsb_seq through d_cosim")
    lines += seq.supplies_and_inputs() + [""] + command_sources(commands) + [""] + sequencer(seq.adc_start)
    lines += [""] + trim_sources(0) + [""] + dut()
    # The sequencer's pin edges reach the analog side through bridges, which set no
    # breakpoint, so a step longer than 2 ns lands across an edge and stops the run.
    lines += ["", transient(2, stop, 2), "", ".control",
              "save v(adc) v(xdut.sum) v(vcm) v(adcg) v(error) v(busy) v(pd) v(clk)",
              "run",
              "", "* ADC value of every read, taken 1 ns before the sequencer's track window closes",
              "echo \"# label kind written_v read_v\" > function_reads.txt"]
    for number, (row, channel, rise, fall, strobe, label) in enumerate(seq.reads, start=1):
        n = 4 * row + channel
        lines.append(f"meas tran t_{label} when v(adcg)=1.5 fall={number}")
        lines.append(f"let s_{label} = t_{label} - 1.5e-9")
        lines.append(f"meas tran {label} find v(adc) at=$&s_{label}")
        lines.append(f"echo \"{label} pattern {values[n]:g} $&{label}\" >> function_reads.txt")
    lines += ["", "* sleep, and PD fall to the first read's CLK rise",
              "meas tran sleep_s trig v(pd) val=1.5 rise=1 targ v(pd) val=1.5 fall=1",
              f"meas tran wake_s trig v(pd) val=1.5 fall=1 targ v(clk) val=1.5 rise={len(writes) + 1}",
              "let sleep_ns = sleep_s * 1e9",
              "let wake_to_read_ns = wake_s * 1e9",
              "echo \"sleep_ns = $&sleep_ns\"",
              "echo \"wake_to_read_ns = $&wake_to_read_ns\""]
    lines += ["", "* commands the sequencer refused",
              "meas tran refused_v max v(error)",
              "echo \"refused_v = $&refused_v\""]
    lines += bus_minima()
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------
# INL bench
# ---------------------------------------------------------------------
INL_POINTS = 17


def inl_ramp():
    return [round(0.5 + 2.0 * k / (INL_POINTS - 1), 4) for k in range(INL_POINTS)]


def inl_deck():
    ramp = inl_ramp()
    seq = Sequence(adc_start=2.5)
    for k, value in enumerate(ramp):
        reverse = ramp[INL_POINTS - 1 - k]
        seq.write(0, [value, reverse, reverse, reverse])
        seq.read(0, 0, label=f"p{k}")
    stop = seq.end()

    lines = header("tyresamplebank inl: 17-point write-read ramp on channel 0",
                   "inl.sp", "write-read linearity", top=READ_PATH)
    lines += ["* Only cell 0's drivers are kept in the select, which halves the CPU time. The other",
              "* cells and every line stay as bus loads, and lines 1 to 3 carry the opposite ramp.", ""]
    lines += seq.sources() + [""] + trim_sources(0) + [""] + dut(readpath.NAME) + [""] + seq.adc()
    lines += ["", transient(2, stop), "", ".control",
              "save v(adc)",
              "run",
              "", "* ADC value of each point, written at full precision for the post script",
              f"let vin = vector({INL_POINTS})",
              f"let vout = vector({INL_POINTS})"]
    for k, (row, channel, rise, fall, strobe, label) in enumerate(seq.reads):
        lines.append(f"meas tran {label} find v(adc) at={strobe:g}n")
        lines.append(f"let vin[{k}] = {ramp[k]:g}")
        lines.append(f"let vout[{k}] = {label}")
    lines += ["setscale vout vin", "wrdata inl_points.txt vout"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------
# Settling bench
# ---------------------------------------------------------------------
SETTLE_HIGH = 50       # long read windows so that the final value is well defined


def settle_deck():
    seq = Sequence(adc_start=2.5)
    seq.write(0, [0.5, 2.5, 1.5, 1.5])
    # the 0.5 V read leaves 0.5 V on the ADC before the 2.5 V one, and back
    seq.read(0, 0, label="warm", high=SETTLE_HIGH)
    seq.read(0, 1, label="up", high=SETTLE_HIGH)
    seq.read(0, 0, label="down", high=SETTLE_HIGH)
    stop = seq.end()

    lines = header("tyresamplebank settle: full-scale reads after the opposite full scale",
                   "settle.sp", "read settling into the ADC")
    lines += seq.sources() + [""] + trim_sources(0) + [""] + dut() + [""] + seq.adc()
    lines += ["", f".tran 1n {stop:g}n", "", ".control",
              "save v(vout)",
              "run",
              "", "* read windows: direction, CLK rise, end of the ADC window",
              "echo \"# direction t_rise_s t_end_s\" > settle_edges.txt"]
    for row, channel, rise, fall, strobe, label in seq.reads[1:]:
        lines.append(f"echo \"{label} {rise * 1e-9:g} {strobe * 1e-9:g}\" >> settle_edges.txt")
    lines += ["set wr_singlescale",
              "wrdata settle_wave.txt v(vout)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------
# Power bench
# ---------------------------------------------------------------------
def power_deck():
    seq = Sequence(adc_start=2.5)
    seq.write(0, [0.5, 2.5, 0.5, 2.5])
    start_reads = seq.t
    for k in range(4):
        seq.read(0, k % 4, label=f"r{k}")
    stop_reads = seq.t
    stop = seq.end()

    lines = header("tyresamplebank power: continuous reads at the datasheet timing",
                   "power.sp", "read-mode supply power")
    lines += seq.sources() + [""] + trim_sources(0) + [""] + dut() + [""] + seq.adc()
    lines += ["", transient(2, stop), "", ".control",
              "save i(vdd) v(vdd)",
              "run",
              f"meas tran supply_a avg i(vdd) from={start_reads + SETUP * CYCLE_NS:g}n to={stop_reads + SETUP * CYCLE_NS:g}n",
              f"meas tran supply_v avg v(vdd) from={start_reads + SETUP * CYCLE_NS:g}n to={stop_reads + SETUP * CYCLE_NS:g}n",
              "let read_mw = -supply_a * supply_v * 1000",
              "echo \"read_mw = $&read_mw\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------
# Droop bench
# ---------------------------------------------------------------------
HOLD_NS = 100000


# Each read takes e (V - VCM) + s0 from its cell, so the hold is read net of
# one read: cells 0 and 1 are read twice back to back for the read's own step,
# cells 2 and 3, written with them, once before and once after the hold. The
# reads are ordered so that each pair's ADC cap starts from the same levels.
DROOP_READS = (("low_read1", 0), ("low_read2", 0), ("high_read1", 1), ("high_read2", 1),
               ("low_before", 2), ("high_before", 3))
DROOP_AFTER = (("high_after", 3), ("low_turn", 0), ("low_after", 2))


def droop_deck():
    seq = Sequence(vin_start=(0.5, 2.5, 0.5, 2.5), adc_start=2.5)
    seq.write(0, [0.5, 2.5, 0.5, 2.5])
    for label, channel in DROOP_READS:
        seq.read(0, channel, label=label)

    # opposite line levels while the row holds
    hold_start = seq.t
    for channel, value in enumerate([2.5, 0.5, 2.5, 0.5]):
        seq._set_vin(channel, hold_start, value)
    seq.t = hold_start + HOLD_NS
    for channel, value in enumerate([0.5, 2.5, 0.5, 2.5]):
        seq._set_vin(channel, seq.t - 200, value)
    for label, channel in DROOP_AFTER:
        seq.read(0, channel, label=label)
    stop = seq.end()

    lines = header("tyresamplebank droop: 100 us hold against the opposite line levels",
                   "droop.sp", "hold droop at 125 C, net of a read")
    lines += seq.sources() + [""] + trim_sources(0) + [""] + dut() + [""] + seq.adc()
    lines += ["", transient(5, stop), "", ".control",
              "save v(adc)",
              "run"]
    for row, channel, rise, fall, strobe, label in seq.reads:
        lines.append(f"meas tran {label} find v(adc) at={strobe:g}n")
    lines += ["let read_low_mv = (low_read2 - low_read1) * 1000",
              "let read_high_mv = (high_read2 - high_read1) * 1000",
              "let low_mv = abs(low_after - low_before - (low_read2 - low_read1)) * 1000",
              "let high_mv = abs(high_after - high_before - (high_read2 - high_read1)) * 1000",
              "let droop_mv = low_mv",
              "if high_mv > droop_mv",
              "  let droop_mv = high_mv",
              "end",
              "echo \"read_step_low_mv = $&read_low_mv\"",
              "echo \"read_step_high_mv = $&read_high_mv\"",
              "echo \"droop_low_mv = $&low_mv\"",
              "echo \"droop_high_mv = $&high_mv\"",
              "echo \"droop_mv = $&droop_mv\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------
# Supply-step bench
# ---------------------------------------------------------------------
STEP_V = 0.01          # VSS, then VDD, through 1 Ohm
STEP_AFTER = 2         # cycles after CLK rise, once ZR is open
STEP_HOLD = 5          # cycles after CLK fall, in the reset after the read
STEP_READS = (("warm", None), ("vss_read", "vss"), ("vss_next", None), ("vdd_read", "vdd"), ("vdd_next", None))
VDD_REFERENCE = "vss_next"   # last read before the VDD step


def step_pwl(level, windows):
    points = [f"0n {{{level}}}"]
    for start, stop in windows:
        points += [f"{start:g}n {{{level}}}", f"{start + EDGE_NS:g}n {{{level}+step}}",
                   f"{stop:g}n {{{level}+step}}", f"{stop + EDGE_NS:g}n {{{level}}}"]
    return "PWL(" + " ".join(points) + ")"


def supply_step_deck():
    seq = Sequence(adc_start=2.5)
    seq.write(0, [2.5, 0.5, 0.5, 0.5])
    for label, _ in STEP_READS:
        seq.read(0, 0, label=label)
    stop = seq.end()
    windows = {"vss": [], "vdd": []}
    for (_, _, rise, fall, _, label), (_, supply) in zip(seq.reads, STEP_READS):
        if supply:
            windows[supply].append((rise + STEP_AFTER * CYCLE_NS, fall + STEP_HOLD * CYCLE_NS))

    lines = header("tyresamplebank supply_step: 10 mV supply steps during a read",
                   "supply_step.sp", "supply steps between ZR opening and the strobe", top=READ_PATH)
    lines += ["* The read references VCM, so a step of VSS or VDD against it must not reach",
              "* VOUT. The same sequence runs without and with the steps, and each read is",
              "* compared with itself. The cell's next read shows what the step left behind.", ""]
    # With VSS a node of its own, KLU's operating point found a singular matrix
    # and failed at tt on the drawn blocks. The sparse solver converged until the
    # power-down block came in, and needs VDD and VSS started at their sources.
    at = lines.index(OPTIONS)
    lines[at:at + 1] = [OPTIONS.replace(" klu", ""), ".nodeset v(vdd)={vdd} v(vss)=0"]
    sources = seq.sources()
    sources[1:2] = [".param step=0",
                    f"VDDSRC    vdds  0     {step_pwl('vdd', windows['vdd'])}",
                    "RVDD      vdds  vdd   1",
                    f"VSSSRC    vsss  0     {step_pwl('0', windows['vss'])}",
                    "RVSS      vsss  vss   1"]
    body = dut(readpath.NAME)
    body[1] = body[1].replace("XDUT vdd 0 ", "XDUT vdd vss ")
    lines += sources + [""] + trim_sources(0) + [""] + body + [""] + seq.adc()
    lines += ["", transient(2, stop), "", ".control", "save v(adc)", "run"]
    labels = [label for label, _ in STEP_READS[1:]]
    for row, channel, rise, fall, strobe, label in seq.reads[1:]:
        lines.append(f"meas tran {label} find v(adc) at={strobe:g}n")
        lines.append(f"set base_{label} = \"$&{label}\"")
    # vectors stay with the first run's plot, so the base values travel as variables
    lines += [f"alterparam step={STEP_V:g}", "reset", "run"]
    for row, channel, rise, fall, strobe, label in seq.reads[1:]:
        lines.append(f"meas tran {label} find v(adc) at={strobe:g}n")
    lines.append("let supply_step_mv = 0")
    # The cell keeps what the VSS step left in it, so the VDD rows are taken
    # net of the change of the last read before the VDD step.
    for label in labels:
        change = f"({label} - $base_{label})"
        if label.startswith("vdd"):
            change = f"({change} - ({VDD_REFERENCE} - $base_{VDD_REFERENCE}))"
        lines += [f"let {label}_mv = {change} * 1000",
                  f"echo \"{label}_mv = $&{label}_mv\"",
                  f"if abs({label}_mv) > supply_step_mv",
                  f"  let supply_step_mv = abs({label}_mv)",
                  "end"]
    lines += ["echo \"supply_step_mv = $&supply_step_mv\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------
# Power-down benches
# ---------------------------------------------------------------------
WAKE_NS = wake_cycles() * CYCLE_NS   # PD fall to the first read's CLK rise, the sequencer's count
SLEEP_NS = 100000          # sleep of the held cells
SETTLE_SLEEP_NS = 5000     # sleep before the burst, long enough to reach the sleep current
TAIL_NS = 10000            # after the burst, for the supply current to return to it
SLEEP_STEP_NS = 100        # largest step, for the sleeps
CURRENT_WINDOW_NS = 10000  # sleep current, averaged over the end of the long sleep
HOLD_LINES = (2.5, 0.5, 2.5, 0.5)
BURST_VALUES = (1.0, 2.0, 0.7, 2.3)


def sleep_sequence():
    """Held cells through a 100 us sleep, then a burst from PD falling to PD rising."""
    seq = Sequence(vin_start=(0.5, 2.5, 0.5, 2.5), adc_start=2.5)
    seq.write(0, [0.5, 2.5, 0.5, 2.5])
    for label, channel in DROOP_READS:
        seq.read(0, channel, label=label)

    # the held cells sleep against the opposite line levels
    rise, fall = seq.sleep(SLEEP_NS)
    for channel, value in enumerate(HOLD_LINES):
        seq._set_vin(channel, rise, value)
    for channel, value in enumerate(BURST_VALUES):
        seq._set_vin(channel, fall - 200, value)
    seq.rise_at(fall + WAKE_NS)
    for label, channel in DROOP_AFTER:
        seq.read(0, channel, label=label)

    # burst: a write as PD falls, the wake-up time, four reads, PD high
    seq.sleep(SETTLE_SLEEP_NS)
    seq.write(1, list(BURST_VALUES))
    seq.rise_at(seq.sleeps[-1][1] + WAKE_NS)
    for channel in range(4):
        seq.read(1, channel, label=f"burst{channel}")
    seq.sleep(TAIL_NS)
    return seq


def sleep_deck():
    seq = sleep_sequence()
    (_, hold_fall), (_, burst_start), (burst_stop, stop) = seq.sleeps
    written = {label: [0.5, 2.5, 0.5, 2.5][channel] for label, channel in DROOP_READS + DROOP_AFTER}
    written.update({f"burst{channel}": value for channel, value in enumerate(BURST_VALUES)})

    lines = header("tyresamplebank sleep: supply current, held cells and one burst around a sleep",
                   "sleep.sp", "power-down current, hold and burst energy")
    lines += seq.sources() + [""] + trim_sources(0) + [""] + dut() + [""] + seq.adc()
    lines += ["", transient(5, stop, SLEEP_STEP_NS), "", ".control",
              "save v(adc) i(vdd) i(vcmsrc) v(vdd) v(vcms)",
              "run",
              "", "* every read against its written value, in uV so that echo keeps the digits",
              "echo \"# label written_v error_uv\" > sleep_reads.txt"]
    for row, channel, rise, fall, strobe, label in seq.reads:
        lines.append(f"meas tran {label} find v(adc) at={strobe:g}n")
        lines.append(f"let {label}_uv = ({label} - {written[label]:g}) * 1e6")
        lines.append(f"echo \"{label} {written[label]:g} $&{label}_uv\" >> sleep_reads.txt")
    events = (("sleep_current_start", hold_fall - CURRENT_WINDOW_NS), ("sleep_current_stop", hold_fall),
              ("burst_start", burst_start), ("burst_sleep", burst_stop))
    lines += ["", "* supply and common-mode currents, with the times the post script needs",
              "echo \"# event time_s\" > sleep_events.txt"]
    lines += [f"echo \"{name} {time * 1e-9:g}\" >> sleep_events.txt" for name, time in events]
    lines += ["set wr_singlescale",
              "wrdata sleep_supply.txt i(vdd) i(vcmsrc) v(vdd) v(vcms)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


WAKE_DELAYS_NS = (1000, 1800, 2600, 3400, 5000, 10000)   # a read and its reset take 740 ns
WAKE_SLEEP_NS = 5000
WAKE_TRIM = 15             # the DAC's full current, so its own start counts
WAKE_VALUES = ((0.5, 2.5, 0.5, 2.5), (2.5, 0.5, 2.5, 0.5))


def wake_sequence():
    """Cells read before a sleep, then each read once at its own delay after PD falls.

    A read while the amplifier is still off shares its cell's charge with SUM and
    can spoil that cell, so every delay has a cell of its own. The ADC starts at
    the last cell's level, so each cell's two reads follow the same level.
    """
    last = len(WAKE_DELAYS_NS) - 1
    seq = Sequence(vin_start=WAKE_VALUES[0], adc_start=WAKE_VALUES[last // 4][last % 4], trim_code=WAKE_TRIM)
    for row, values in enumerate(WAKE_VALUES):
        seq.write(row, list(values))
    for cell in range(len(WAKE_DELAYS_NS)):
        seq.read(cell // 4, cell % 4, label=f"before{cell}")
    rise, fall = seq.sleep(WAKE_SLEEP_NS)
    for cell, delay in enumerate(WAKE_DELAYS_NS):
        seq.rise_at(fall + delay)
        seq.read(cell // 4, cell % 4, label=f"after{cell}")
    return seq


def wake_deck():
    seq = wake_sequence()
    stop = seq.end()

    lines = header("tyresamplebank wake: reads at increasing delays after PD falls",
                   "wake.sp", "wake-up time from PD falling")
    lines += seq.sources() + [""] + trim_sources(WAKE_TRIM) + [""] + dut() + [""] + seq.adc()
    lines += ["", transient(2, stop), "", ".control",
              "save v(adc)",
              "run"]
    for row, channel, rise, fall, strobe, label in seq.reads:
        lines.append(f"meas tran {label} find v(adc) at={strobe:g}n")
    lines += ["", "* each cell's reads before the sleep and after its delay, in uV from its written value",
              "echo \"# cell delay_us written_v before_uv after_uv\" > wake_reads.txt"]
    for cell, delay in enumerate(WAKE_DELAYS_NS):
        value = WAKE_VALUES[cell // 4][cell % 4]
        lines.append(f"let before{cell}_uv = (before{cell} - {value:g}) * 1e6")
        lines.append(f"let after{cell}_uv = (after{cell} - {value:g}) * 1e6")
        lines.append(f"echo \"{cell} {delay / 1000:g} {value:g} $&before{cell}_uv $&after{cell}_uv\" >> wake_reads.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


READ_PATH = "benches/readpath0.spice"


def read_path():
    root = Path(__file__).resolve().parent.parent
    top = (root / "cells" / "tsb_top.spice").read_text()
    select = (root / "cells" / "tsb_select.spice").read_text()
    text, kept, held = readpath.path_netlist(top, select)
    rule = "*" + "=" * 69
    return "\n".join([rule, "* readpath0.spice   read path of cell 0 in tsb_top", rule,
                      "* Generated by benches/seqgen.py from cells/tsb_top.spice and cells/tsb_select.spice.",
                      f"* {kept} tsb_select instances kept, {held} switch lines held open", text])


DECKS = {
    READ_PATH: read_path,
    "benches/function.sp": function_deck,
    "benches/function_cosim.sp": cosim_deck,
    "benches/inl.sp": inl_deck,
    "benches/settle.sp": settle_deck,
    "benches/power.sp": power_deck,
    "benches/droop.sp": droop_deck,
    "benches/supply_step.sp": supply_step_deck,
    "benches/sleep.sp": sleep_deck,
    "benches/wake.sp": wake_deck,
}


def main(argv):
    root = Path(__file__).resolve().parent.parent
    for name, build in DECKS.items():
        (root / name).write_text(build())
        print(f"wrote {name}")
    return 0



# ---------------------------------------------------------------------
# Select timing bench: clock generator and select on their own
# ---------------------------------------------------------------------
SELECT_PERIOD_NS = 150     # CLK low must outlast the closing sequence (up to 67 ns) and IDLE
SELECT_HIGH_NS   = 40
SELECT_FIRST_NS  = 20
SELECT_SETUP_NS  = 10      # first sequence only
SELECT_STEP_NS   = 5       # steps between edges are set by the truncation error, not by tstep
SELECT_OFFSETS   = (None, -1, 0, 1)   # pin change against the CLK fall before, ns
SELECT_PINS      = ("WR", "RD", "D1", "D0", "C1", "C0")
SELECT_ACCESSES  = ((1, 0, 0, 0, 0, 0),     # write row 0
                    (1, 0, 0, 1, 0, 0),     # write row 1
                    (0, 1, 0, 0, 0, 0),     # read cell 0
                    (0, 1, 0, 0, 0, 1),     # read cell 1
                    (0, 1, 1, 1, 1, 0))     # read cell 14


def select_rule(title):
    rule = "*" + "-" * 69
    return [rule, f"* {title}", rule]


def select_edges():
    """CLK rise and fall and the pin change of every access, in ns; the first has no change."""
    count = len(SELECT_ACCESSES) * len(SELECT_OFFSETS)
    rises = [SELECT_FIRST_NS + SELECT_PERIOD_NS * number for number in range(count)]
    falls = [rise + SELECT_HIGH_NS for rise in rises]
    changes = [None]
    for number in range(1, count):
        offset = SELECT_OFFSETS[number // len(SELECT_ACCESSES)]
        changes.append(rises[number] - SELECT_SETUP_NS if offset is None else falls[number - 1] + offset)
    return rises, falls, changes


def select_gates(access):
    """(switch gate, pMOS gate) that an access addresses."""
    write, _, d1, d0, c1, c0 = access
    row, channel = 2 * d1 + d0, 2 * c1 + c0
    if write:
        return [f"wt{row}", f"wb{row}"], f"wbn{row}"
    return [f"rt{4 * row + channel}", f"rb{4 * row + channel}"], f"rbn{4 * row + channel}"


def select_pins(changes):
    lines = []
    for pin_index, pin in enumerate(SELECT_PINS):
        level = SELECT_ACCESSES[0][pin_index]
        points = [(0, level)]
        for number in range(1, len(changes)):
            new = SELECT_ACCESSES[number % len(SELECT_ACCESSES)][pin_index]
            if new != level:
                points += [(changes[number], level), (changes[number] + 1, new)]
                level = new
        pwl = " ".join(f"{time}n {'{vdd}' if high else 0}" for time, high in points)
        name = pin.lower()
        lines += [f"V{name:<6} {name}s 0 PWL({pwl})", f"R{name:<6} {name}s {name} 100"]
    return lines


def select_worst_lines():
    """Highest switch gate and lowest pMOS gate of each addressed switch outside its own window."""
    lines = []
    for window, access in enumerate(SELECT_ACCESSES):
        for gate in select_gates(access)[0]:
            lines += [f"let x = vecmax(v({gate}) * (1 - v(win{window})))", "if x > worst", "  let worst = x", "end"]
    for window, access in enumerate(SELECT_ACCESSES):
        gate = select_gates(access)[1]
        lines += [f"let x = vecmin(v({gate}) + (vsupply - v({gate})) * v(win{window}))",
                  "if x < lowest", "  let lowest = x", "end"]
    return lines


def select_timing_deck():
    rises, falls, changes = select_edges()
    stop = falls[-1] + SELECT_PERIOD_NS - SELECT_HIGH_NS - 2
    read_lines = {kind: " ".join(f"{kind}{cell}" for cell in range(16)) for kind in ("rt", "rb", "rbn")}
    write_lines = "wt0 wt1 wt2 wt3 wb0 wb1 wb2 wb3 wbn0 wbn1 wbn2 wbn3"
    addressed = {gate for access in SELECT_ACCESSES for gate in select_gates(access)[0]}
    addressed_pmos = {select_gates(access)[1] for access in SELECT_ACCESSES}
    unaddressed = [f"{kind}{line}" for kind, count in (("wt", 4), ("wb", 4), ("rt", 16), ("rb", 16))
                   for line in range(count) if f"{kind}{line}" not in addressed]
    unaddressed_pmos = [f"{kind}{line}" for kind, count in (("wbn", 4), ("rbn", 16))
                        for line in range(count) if f"{kind}{line}" not in addressed_pmos]
    rule = "*" + "=" * 69

    lines = ["tyresamplebank select and clock generator timing", rule,
             "* select_timing.sp   phase order, slow edges and address hold", rule,
             "* Generated by benches/seqgen.py; edit the generator, not this deck.",
             ".include cells/tsb_cell.spice",
             ".include cells/tsb_array.spice",
             ".include cells/tsb_clkgen.spice",
             ".include cells/tsb_select.spice",
             "* reltol 1e-3 stops with \"timestep too small\" at fs even with cshunt. The",
             "* 0.1 fF of cshunt on every node moves no figure by more than the bench",
             "* resolves (doc/select_timing.rst). The operating point needs both the",
             "* shunt and the cells' initial values.",
             ".options method=gear reltol=3e-4 abstol=1e-10 vntol=1e-5 itl4=50 rshunt=1e12 cshunt=1e-16", ""]
    lines += select_rule("supplies")
    lines += ["Vdd     vdd   0     {vdd}",
              "Vload   vddl  0     {vdd}",
              "Vmid    mid   0     1.2", ""]
    lines += select_rule("logic inputs, 1 ns edges through 100 Ohm")
    lines += [f"Vclk    clks  0     PULSE(0 {{vdd}} {SELECT_FIRST_NS}n 1n 1n {SELECT_HIGH_NS - 1}n {SELECT_PERIOD_NS}n)",
              "Rclk    clks  clk   100",
              "* five accesses, first with pins set 10 ns before CLK rises, then with",
              "* every pin changed 1 ns before, at and 1 ns after the CLK fall of the",
              "* access before"]
    lines += select_pins(changes) + [""]
    lines += select_rule("blocks")
    lines += ["Xclkgen clk phe phl phr idle vdd 0 tsb_clkgen",
              "Xselect d1 d0 c1 c0 wr rd phe phl phr idle",
              f"+ {write_lines}", f"+ {read_lines['rt']}", f"+ {read_lines['rb']}", f"+ {read_lines['rbn']}",
              "+ zr vdd 0 tsb_select", ""]
    lines += select_rule("loads, amplifier side held at 1.2 V")
    lines += ["Xarray  vcm sum out l0 l1 l2 l3",
              f"+ {write_lines}", f"+ {read_lines['rt']}", f"+ {read_lines['rb']}", f"+ {read_lines['rbn']}",
              "+ vddl 0 tsb_array",
              "Rvcm    vcm   mid   200",
              "Rsum    sum   mid   1k",
              "Rout    out   mid   1k"]
    lines += [f"Rl{channel}     l{channel}    mid   1k" for channel in range(4)]
    lines += ["XMzr    out   zr    sum   0     sg13_hv_nmos w=2u l=0.45u    ; reset switch",
              "Czr     zr    0     50f", "",
              "* cells start empty, because their plates have no DC path"]
    lines += empty_cells("xarray", extracted=False)[1:]
    lines += [f"C{kind}{row:<4} {kind}{row:<5} 0     100f" for row in range(4) for kind in ("wt", "wb", "wbn")]
    lines += [f"C{kind}{cell:<4} {kind}{cell:<5} 0     50f" for cell in range(16) for kind in ("rt", "rb", "rbn")]
    lines += [""] + select_rule("windows of the addressed switches, one per access of a sequence")
    lines += [f"Vwin{window}   win{window}  0     PULSE(0 1 {rises[window] - 2}n 0.1n 0.1n "
              f"{SELECT_HIGH_NS + 90}n {len(SELECT_ACCESSES) * SELECT_PERIOD_NS}n)"
              for window in range(len(SELECT_ACCESSES))]
    lines += ["", ".csparam vsupply = {vdd}", ".control",
              f"save clk idle zr {write_lines}", f"save {read_lines['rt']}", f"save {read_lines['rb']}",
              f"save {read_lines['rbn']}",
              "save " + " ".join(f"win{window}" for window in range(len(SELECT_ACCESSES))) + " i(vdd)",
              f"tran 1n {stop}n 0 {SELECT_STEP_NS}n"]
    lines += ["let vh = vsupply / 2",
              "let vlo = 0.4",
              "let vhi = vsupply - 0.4",
              "",
              "* Switch thresholds for the phase order: each switch is taken to conduct",
              "* 0.5 V past its source, the lowest source it can see. nMOS switches at",
              "* VCM (WT, RT, ZR) turn at VCM + 0.5 V. The gates' nMOS halves turn at",
              "* 1.0 V (a 0.5 V channel), their pMOS halves at 2.0 V (a 2.5 V channel).",
              "let vsw = 1.7",
              "let vtgn = 1.0",
              "let vtgp = 2.0",
              "let failures = 0"]
    lines += ["", "* switches that are never addressed",
              "let worst = 0",
              "foreach g " + " ".join(unaddressed),
              "  let x = vecmax(v($g))", "  if x > worst", "    let worst = x", "  end", "end",
              "let lowest = vsupply",
              "foreach g " + " ".join(unaddressed_pmos),
              "  let x = vecmin(v($g))", "  if x < lowest", "    let lowest = x", "  end", "end",
              "", "* addressed switches, outside their own access"]
    lines += select_worst_lines() + [""]
    lines += SELECT_EDGES.splitlines()
    return "\n".join(lines) + "\n"


# edge measures of the select timing deck, ngspice control language
SELECT_EDGES = """\
* ZR stays closed in a write
let zrmin = vecmin(v(zr) + (vsupply - v(zr)) * (1 - v(win0) - v(win1)))

* reads: ZR off, then RT and RB; RT off, RB, ZR
let tno = 1
let tbp = 1
let closing = 0
let rtfall = 0
let zrfall = 0
let idlegap = 1
let k = 1
while k <= 4
  let j = 1
  foreach c 0 1 14
    let nz = 3 * (k - 1) + j
    let na = 5 * (k - 1) + 2 + j
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let t4 = -1
    let t5 = -1
    let t6 = -1
    let t7 = -1
    let t8 = -1
    let t9 = -1
    let t10 = -1
    let t11 = -1
    let t12 = -1
    let t13 = -1
    let t14 = -1
    let t15 = -1
    let t16 = -1
    let t17 = -1
    meas tran t1 when v(zr)=$&vsw fall=$&nz
    meas tran t2 when v(rt$c)=$&vsw rise=$&k
    meas tran t3 when v(rb$c)=$&vtgn rise=$&k
    meas tran t4 when v(rbn$c)=$&vtgp fall=$&k
    meas tran t5 when v(rt$c)=$&vsw fall=$&k
    meas tran t6 when v(rb$c)=$&vtgn fall=$&k
    meas tran t7 when v(rbn$c)=$&vtgp rise=$&k
    meas tran t8 when v(rb$c)=$&vtgn fall=$&k
    meas tran t9 when v(rbn$c)=$&vtgp rise=$&k
    meas tran t10 when v(zr)=$&vsw rise=$&nz
    meas tran t11 when v(clk)=$&vh fall=$&na
    meas tran t12 when v(zr)=$&vh rise=$&nz
    meas tran t13 when v(rt$c)=$&vhi fall=$&k
    meas tran t14 when v(zr)=$&vhi fall=$&nz
    meas tran t15 when v(zr)=0.5 fall=$&nz
    meas tran t16 when v(zr)=$&vhi rise=$&nz
    meas tran t17 when v(idle)=$&vh rise=$&na
    let t18 = -1
    meas tran t18 when v(rt$c)=0.5 fall=$&k
    compose tall values $&t1 $&t2 $&t3 $&t4 $&t5 $&t6 $&t7 $&t8 $&t9 $&t10 $&t11 $&t12 $&t13 $&t14 $&t15 $&t16 $&t17 $&t18
    if vecmin(tall) < 0
      echo select_timing: FAILED measure in read of cell $c, sequence $&k
      let failures = failures + 1
    end
    compose ton values $&t2 $&t3 $&t4
    let x = vecmin(ton) - t1
    if x < tno
      let tno = x
    end
    compose toff values $&t8 $&t9
    let x = t10 - vecmax(toff)
    if x < tno
      let tno = x
    end
    compose tmove values $&t6 $&t7
    let x = vecmin(tmove) - t5
    if x < tbp
      let tbp = x
    end
    let x = t12 - t11
    if x > closing
      let closing = x
    end
    let x = t18 - t13
    if x > rtfall
      let rtfall = x
    end
    let x = t15 - t14
    if x > zrfall
      let zrfall = x
    end
    let x = t17 - t16
    if x < idlegap
      let idlegap = x
    end
    let j = j + 1
  end
  let k = k + 1
end

* writes: WT off, then WB
let k = 1
while k <= 4
  foreach d 0 1
    let t1 = -1
    let t2 = -1
    let t3 = -1
    meas tran t1 when v(wt$d)=$&vsw fall=$&k
    meas tran t2 when v(wb$d)=$&vtgn fall=$&k
    meas tran t3 when v(wbn$d)=$&vtgp rise=$&k
    compose tall values $&t1 $&t2 $&t3
    if vecmin(tall) < 0
      echo select_timing: FAILED measure in write of row $d, sequence $&k
      let failures = failures + 1
    end
    compose tmove values $&t2 $&t3
    let x = vecmin(tmove) - t1
    if x < tbp
      let tbp = x
    end
  end
  let k = k + 1
end

let worst_unaddressed_v = worst
let worst_unaddressed_pgate_v = vsupply - lowest
let zr_write_drop_v = vsupply - zrmin
let t_no_ns = tno * 1e9
let t_bp_ns = tbp * 1e9
let closing_ns = closing * 1e9
let rt_fall_ns = rtfall * 1e9
let zr_fall_ns = zrfall * 1e9
let idle_after_zr_ns = idlegap * 1e9
if failures > 0
  echo select_timing: FAILED, $&failures accesses without every edge
else
  print worst_unaddressed_v worst_unaddressed_pgate_v zr_write_drop_v
  print t_no_ns t_bp_ns closing_ns rt_fall_ns zr_fall_ns idle_after_zr_ns
end
.endc
.end"""

DECKS["benches/select_timing.sp"] = select_timing_deck


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

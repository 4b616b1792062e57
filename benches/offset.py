#!/usr/bin/env python3
#=====================================================================
# offset.py   trimmed offset of one sample over temperature and supply
#=====================================================================
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

# numpy's idle threads otherwise cost as much CPU as ngspice
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent))
from tsb import spice, trim  # noqa: E402
import seqgen  # noqa: E402

# ---------------------------------------------------------------------
# conditions
# ---------------------------------------------------------------------
VIN          = 1.5        # V, mid-scale
VPREVIOUS    = 0.5        # V, ADC hold cap before the read
TRIM_TEMP    = 27
TRIM_VDD     = 3.3
TEMPS        = (-40, 27, 125)
SUPPLIES     = (3.0, 3.3, 3.6)
BLOCKS       = ("tsb_cell", "tsb_readamp", "tsb_trimdac", "tsb_bias", "tsb_clkgen", "tsb_select")
REPEAT_MV    = 0.05       # mV, search read against its own write and read
TRACK_MV     = 5.0        # mV, ADC cap against VOUT at the strobe

# datasheet timing, ns
CYCLE        = seqgen.CYCLE_NS
EDGE         = 1
WRITE_RISE   = 300
WRITE_HIGH   = seqgen.WRITE_HIGH * CYCLE
WRITE_LOW    = seqgen.WRITE_LOW * CYCLE
PIN_SETUP    = seqgen.SETUP * CYCLE
PIN_HOLD     = seqgen.HOLD * CYCLE
READ_HIGH    = seqgen.READ_HIGH * CYCLE
READ_PERIOD  = (seqgen.READ_HIGH + seqgen.READ_LOW) * CYCLE
TRACK_LATE   = seqgen.ADC_START * CYCLE
STROBE_EARLY = seqgen.ADC_STOP * CYCLE

# between reads and between supplies, ns
TRIM_LATE    = 40         # held after CLK fall, once ZR has closed again
TRIM_WAIT    = 10         # then the trim pins move
TRIM_EDGE    = 5
RESET_LATE   = 100        # ADC cap back to VPREVIOUS
RESET_TIME   = 100
RAMP_LATE    = 100        # supply ramp after CLK fall
RAMP_TIME    = 200
SETTLE_TIME  = 1000       # bias and amplifier after the ramp
SEARCH_READS = 6
TSTEP, TMAX  = 1, 5

ns = 1e-9


class Timeline:
    """Unit-level pin waveforms of writes and reads of cell 0, times in ns."""

    def __init__(self):
        self.waves = {name: [(0, 0)] for name in ("clk", "wr", "rd", "track", "reset")}
        self.waves["wr"] = [(0, 1)]
        self.vdd = [(0, TRIM_VDD)]
        self.reads = []

    def _set(self, name, time, level):
        points = self.waves[name]
        if points[-1][1] != level:
            points += [(time, points[-1][1]), (time + EDGE, level)]

    def write(self, rise):
        self._set("wr", rise - PIN_SETUP, 1)
        self._set("rd", rise - PIN_SETUP, 0)
        self._set("clk", rise, 1)
        self._set("clk", rise + WRITE_HIGH, 0)
        self._set("wr", rise + WRITE_HIGH + PIN_HOLD, 0)
        self._set("rd", rise + WRITE_HIGH + PIN_HOLD, 1)
        return rise + WRITE_HIGH + WRITE_LOW

    def read(self, rise):
        fall = rise + READ_HIGH
        strobe = fall - STROBE_EARLY
        if self.reads:
            self._set("reset", self.reads[-1][1] + RESET_LATE, 1)
            self._set("reset", self.reads[-1][1] + RESET_LATE + RESET_TIME, 0)
        self._set("clk", rise, 1)
        self._set("track", rise + TRACK_LATE, 1)
        self._set("track", strobe, 0)
        self._set("clk", fall, 0)
        self.reads.append((strobe, fall))
        return rise + READ_PERIOD

    def supply(self, start, vdd):
        self.vdd += [(start, self.vdd[-1][1]), (start + RAMP_TIME, vdd)]

    def stop(self):
        return self.reads[-1][1] + TRIM_LATE + 10


def search_timeline():
    """A write and a read for every step of the search, back to back."""
    line = Timeline()
    rise = WRITE_RISE
    for _ in range(SEARCH_READS):
        rise = line.read(line.write(rise))
    return line


def sweep_timeline():
    """Write and read at 3.3 V, then ramp, settle, write and read at each other supply."""
    line = Timeline()
    line.read(line.write(WRITE_RISE))
    for vdd in SUPPLIES:
        if vdd == TRIM_VDD:
            continue
        ramp = line.reads[-1][1] + RAMP_LATE
        line.supply(ramp, vdd)
        line.read(line.write(ramp + RAMP_TIME + SETTLE_TIME))
    return line


def vector(points, scale=1.0):
    return "[ " + " ".join(f"{time * ns:.6e} {level * scale:.6g}" for time, level in points) + " ]"


def testbench(header, netlist, root, top):
    # blocks that the netlist given does not hold come from the schematics
    given = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text(errors="replace")))
    blocks = [f".include {root}/cells/{block}.spice" for block in BLOCKS if block.lower() not in map(str.lower, given)]
    lines = [
        "* offset bench: writes and reads of cell 0 at mid-scale",
        f".include {header}",
        f".include {netlist}",
        *blocks,
        f".include {root}/cells/tsb_array.spice",
        f".include {top}",
        ".options method=gear reltol=1e-4 trtol=20 klu",
        "",
        "* supply and common mode",
        f"vsup vdd 0 pwl(0 {TRIM_VDD})",
        "vvcm vcm_source 0 dc {vcm}",
        "rvcm vcm_source vcm 200",
        "",
        "* inputs, 1 kOhm sources",
    ]
    for channel in range(4):
        lines += [f"vin{channel} in{channel}_source 0 dc {VIN}", f"rin{channel} in{channel}_source in{channel} 1k"]
    lines += ["", "* logic pins, 0 to 1 waveforms scaled to the supply, 100 Ohm"]
    for name in ("clk", "wr", "rd", "d1", "d0", "c1", "c0"):
        wave = "pwl(0 0)" if name in ("clk", "wr", "rd") else "dc 0"
        lines += [f"v{name}_unit {name}_unit 0 {wave}", f"b{name} {name}_drive 0 v = v({name}_unit)*v(vdd)",
                  f"r{name} {name}_drive {name} 100"]
    lines += ["", "* trim pins, straight from sources",
              "* A dependent source or a series resistor here costs the macro ten times more Newton",
              "* iterations a step. Their waveforms are set between reads."]
    lines += [f"vtrim{bit} trim{bit} 0 pwl(0 0)" for bit in range(5)]
    lines += [
        "",
        "* ADC input, track switch and hold cap, set back to the previous sample between reads",
        "vtrack_unit track_unit 0 pwl(0 0)",
        "btrack track 0 v = v(track_unit)*v(vdd)",
        "btrackn trackn 0 v = (1 - v(track_unit))*v(vdd)",
        "xtrackn vout track adc 0 sg13_hv_nmos w=4u l=0.45u",
        "xtrackp vout trackn adc vdd sg13_hv_pmos w=8u l=0.4u",
        "cadc adc 0 4p",
        f"vprevious previous 0 dc {VPREVIOUS}",
        "vreset_unit reset_unit 0 pwl(0 0)",
        "sreset previous adc reset_unit 0 adc_reset",
        ".model adc_reset sw vt=0.5 vh=0.1 ron=100 roff=1e12",
        f".ic v(adc)={VPREVIOUS}",
        "",
        "xdut vdd 0 vcm in0 in1 in2 in3 vout clk wr rd d1 d0 c1 c0 trim4 trim3 trim2 trim1 trim0 tsb_top",
        *seqgen.empty_cells("xdut.xarray"),
        ".save v(adc) v(vout)",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------
# one sample in one ngspice
# ---------------------------------------------------------------------
class Part:
    def __init__(self, session):
        self.session = session
        self.search_line = search_timeline()
        self.sweep_line = sweep_timeline()
        self.trim_waves = {}

    def _load(self, line, temp):
        for name, points in line.waves.items():
            self.session.command(f"alter @v{name}_unit[pwl] = {vector(points)}")
        self.session.command(f"alter @vsup[pwl] = {vector(line.vdd)}")
        self.session.command(f"option temp={temp}")

    def _trim(self, code, points=None, change=None):
        """Trim pins from the supply waveform, or stepped at change (ns) in a held transient."""
        for bit, level in zip((4, 3, 2, 1, 0), trim.pin_levels(code)):
            wave = points if change is None else self.trim_waves[bit]
            if change is None:
                wave = [(time, vdd * level) for time, vdd in points]
                self.trim_waves[bit] = wave
            elif wave[-1][1] != level * TRIM_VDD:
                wave += [(change, wave[-1][1]), (change + TRIM_EDGE, level * TRIM_VDD)]
            else:
                continue
            self.session.command(f"alter @vtrim{bit}[pwl] = {vector(wave)}")

    def _offset_mv(self, strobe):
        held = self.session.value_at("v(adc)", strobe * ns)
        driven = self.session.value_at("v(vout)", strobe * ns)
        if abs(held - driven) * 1e3 > TRACK_MV:
            raise spice.SpiceError(f"ADC cap {held:.4f} V, VOUT {driven:.4f} V at {strobe} ns: not tracking")
        return (held - VIN) * 1e3

    def search(self, reads=None, keep=False):
        """The trim search in one transient, the pins set while CLK is low.

        Every read has a write of its own before it, because reads after a single
        write drifted about 0.1 mV from a write and read of their own.
        """
        line, done = self.search_line, []

        def read(code):
            strobe, fall = line.reads[len(done)]
            if done:
                change = line.reads[len(done) - 1][1] + TRIM_LATE + TRIM_WAIT
                self._trim(code, change=change)
                self.session.breakpoints([change * ns, (change + TRIM_EDGE) * ns])
                self.session.resume(pause=(fall + TRIM_LATE) * ns)
            else:
                self._load(line, TRIM_TEMP)
                self._trim(code, [(0, TRIM_VDD)])
                self.session.transient(f"{TSTEP}n {line.stop()}n 0 {TMAX}n", pause=(fall + TRIM_LATE) * ns)
            done.append(code)
            return self._offset_mv(strobe)

        try:
            if reads is not None:
                return [read(code) for code in reads]
            return trim.search(read)
        finally:
            if not keep:
                self.session.command("destroy all")

    def sweep(self, code, temp):
        """Offset at every supply at one temperature, each a write and a read."""
        line = self.sweep_line
        self._load(line, temp)
        self._trim(code, line.vdd)
        self.session.transient(f"{TSTEP}n {line.stop()}n 0 {TMAX}n")
        supplies = [TRIM_VDD] + [vdd for vdd in SUPPLIES if vdd != TRIM_VDD]
        points = {vdd: self._offset_mv(strobe) for vdd, (strobe, fall) in zip(supplies, line.reads)}
        self.session.command("destroy all")
        return points


def open_part(folder, header, netlist, root, top, max_points):
    session = spice.Session(folder, max_points=max_points)
    session.load(testbench(header, netlist, root, top))
    return Part(session)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measure(args, root):
    folder = Path(args.folder)
    part = open_part(folder, args.header, args.netlist, root, args.top, args.max_points)

    # production trim at 27 C, 3.3 V
    found = part.search()
    untrimmed = found.tried[0][1]
    for code, offset in found.tried:
        print(f"# search: code {code:+d} gives {offset:+.4f} mV")

    # code found, over temperature and supply
    worst, points = 0.0, {}
    for temp in TEMPS:
        for vdd, offset in part.sweep(found.code, temp).items():
            points[temp, vdd] = offset
            print(f"# trimmed at {temp} C, {vdd} V: {offset:+.4f} mV")
            worst = max(worst, abs(offset))

    # The search reads back to back after one write, so its read at the code found must
    # equal the separate write and read at 27 C and 3.3 V.
    if abs(points[TRIM_TEMP, TRIM_VDD] - found.residual_mv) > REPEAT_MV:
        raise spice.SpiceError(f"the trim point read {found.residual_mv:+.4f} mV in the search and "
                               f"{points[TRIM_TEMP, TRIM_VDD]:+.4f} mV in its own write and read")

    # the same sample in a second ngspice
    repeat = folder / "repeat"
    done = subprocess.run([sys.executable, str(Path(__file__).resolve()), "--repeat-read", "--folder", str(repeat),
                           "--top", str(args.top), "--header", str(args.header), "--netlist", str(args.netlist),
                           "--max-points", str(args.max_points)],
                          cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "repeat.log").write_text(done.stdout)
    if done.returncode != 0:
        raise spice.SpiceError(f"second simulation of the sample failed, see {folder / 'repeat.log'}")
    second = spice.parse_values(done.stdout, ["offset_mv"])["offset_mv"]

    print(f"trimmed_mv = {worst:.4f}")
    print(f"untrimmed_mv = {abs(untrimmed):.4f}")
    print(f"residual_mv = {abs(found.residual_mv):.4f}")
    print(f"trim_code = {found.code}")
    print(f"untrimmed_a_mv = {untrimmed:.4f}")
    print(f"untrimmed_b_mv = {second:.4f}")
    print(f"# search and trim point differ by {points[TRIM_TEMP, TRIM_VDD] - found.residual_mv:+.5f} mV")
    print(f"# {1 + len(TEMPS)} transients here and 1 in a second ngspice, {cpu_seconds():.1f} s CPU")


def repeat_read(args, root):
    part = open_part(Path(args.folder), args.header, args.netlist, root, args.top, args.max_points)
    print(f"offset_mv = {part.search(reads=[0])[0]:.6f}")
    print(f"# {cpu_seconds():.1f} s CPU")


def check_reads(args, root):
    """Reads of one transient against a write and a read of their own, with the pin edges."""
    codes = [int(word) for word in args.check_reads.split(",")]
    part = open_part(Path(args.folder), args.header, args.netlist, root, args.top, args.max_points)
    part.session.command("save v(adc) v(vout) v(clk) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)")
    shared = part.search(reads=codes, keep=True)
    times = part.session.vector("time") / ns
    for name in ("clk", "trim4", "trim3", "trim2", "trim1", "trim0"):
        high = part.session.vector(f"v({name})") > TRIM_VDD / 2
        edges = times[1:][high[1:] != high[:-1]]
        print(f"# {name} edges at " + " ".join(f"{edge:.1f}" for edge in edges) + " ns")
    part.session.command("destroy all")
    for number, code in enumerate(codes):
        alone = part.search(reads=[code])[0]
        print(f"shared_{number}_mv = {shared[number]:.6f}")
        print(f"alone_{number}_mv = {alone:.6f}")
        print(f"# code {code:+d}: {shared[number]:+.5f} mV in one transient, {alone:+.5f} mV alone")
    print(f"# {cpu_seconds():.1f} s CPU")


def main():
    root = Path.cwd().resolve()
    parser = argparse.ArgumentParser(description="Trim search and trimmed offset of one sample.")
    parser.add_argument("--top", default="cells/tsb_top.spice", help="netlist holding tsb_top")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, seed and corner")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cells")
    parser.add_argument("--max-points", type=int, default=200_000, help="time points a transient may take")
    parser.add_argument("--repeat-read", action="store_true", help=argparse.SUPPRESS)
    parser.add_argument("--check-reads", metavar="CODES", help="reads of one transient against their own, e.g. 0,-6,3")
    args = parser.parse_args()
    for name in ("folder", "header", "netlist"):
        if not getattr(args, name):
            parser.error(f"--{name} or its SIGNOFF_ variable is needed")
    args.top = (root / args.top).resolve()
    args.header = Path(args.header).resolve()
    args.netlist = Path(args.netlist).resolve()
    for path in (args.top, args.header, args.netlist, root / "cells" / "tsb_array.spice"):
        if not path.is_file():
            parser.error(f"{path} does not exist")

    try:
        if args.check_reads:
            check_reads(args, root)
        else:
            (repeat_read if args.repeat_read else measure)(args, root)
    except (spice.SpiceError, ValueError) as problem:
        print(f"offset bench failed: {problem}", file=sys.stderr)
        sys.stdout.flush()
        sys.stderr.flush()
        os._exit(1)

    # libngspice can crash while Python unloads it, so the exit skips that
    sys.stdout.flush()
    os._exit(0)


if __name__ == "__main__":
    main()

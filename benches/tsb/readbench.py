#=====================================================================
# tsb/readbench.py   writes and reads of cell 0 in one ngspice
#=====================================================================
import os
import re
import resource
from pathlib import Path

import seqgen
from model import trim

from . import readpath, spice

# ---------------------------------------------------------------------
# conditions
# ---------------------------------------------------------------------
VIN           = 1.5        # V, mid-scale
VPREVIOUS     = 0.5        # V, ADC hold cap before the first read
TRIM_TEMP     = 27
TRIM_VDD      = 3.3
BLOCKS        = ("tsb_cell", "tsb_readamp", "tsb_trimdac", "tsb_bias", "tsb_power", "tsb_clkgen", "tsb_select")
SEARCH_READS  = 6
LEAD_NS       = 40         # first access after the operating point
TRACK_MV      = 5.0        # ADC cap against VOUT at the strobe
SETTLED_MV    = 0.5        # VOUT over the last 50 ns before the strobe
SETTLED_NS    = 50
TEMP_C        = 0.01       # simulated temperature against the one asked for
# rshunt (Ohm) and the points' reltol, the next pair after a failed transient
SETTINGS      = (("1e13", "1e-3"), ("1e12", "1e-3"), ("1e13", "1e-4"), ("1e12", "1e-4"), ("3e13", "1e-4"))
RETRIED       = r"timestep too small|operating point|read not settled|select:"
REREAD_RELTOL = "1e-4"     # re-reads of one write: 1e-3 stalls the step size after the trim pins move
TSTEP, TMAX   = 1, 20      # ns
STOP_NS       = 2          # a point's transient ends this long after its last strobe
RAMP_CYCLES   = 10         # supply ramp between a write and its read, split runs
SETTLE_CYCLES = 100

CYCLE         = seqgen.CYCLE_NS
EDGE          = seqgen.EDGE_NS
TRIM_AFTER    = seqgen.TRIM_AFTER * CYCLE

ns = 1e-9


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def vector(points, scale=1.0):
    """PWL vector in seconds; scale is a number or the supply as a function of time in ns."""
    supply = scale if callable(scale) else (lambda time: scale)
    return "[ " + " ".join(f"{time * ns:.6e} {level * supply(time):.6g}" for time, level in points) + " ]"


def supply_wave(points):
    """Supply in V at a time in ns, linear between the points."""
    def supply(time):
        for (start, low), (stop, high) in zip(points, points[1:]):
            if start <= time <= stop:
                return low + (high - low) * (time - start) / (stop - start) if stop > start else high
        return points[-1][1] if time > points[-1][0] else points[0][1]
    return supply


def access_sequence(reads, codes=(0,), vin=VIN):
    """One write of vin to row 0, then reads of cell 0, the trim moving between them."""
    sequence = seqgen.Sequence(adc_start=VPREVIOUS, start_ns=LEAD_NS, trim_code=codes[0])
    sequence.write(0, [vin] * 4)
    for number in range(reads):
        if 0 < number < len(codes):
            sequence.trim(codes[number])
        sequence.read(0, 0, label=f"r{number}")
    return sequence


def check_settled(before, at, strobe):
    """A read whose VOUT still moves at the strobe did not happen as simulated.

    At reltol 1e-3 a point once read -224.6 mV with RT left open and VOUT ramping
    (sf, sample 16); the same point reads +0.10 mV at 1e-4. Such a run is taken as a
    failed transient and run again with the next setting.
    """
    if abs(at - before) * 1e3 > SETTLED_MV:
        raise spice.SpiceError(f"VOUT moved {(at - before) * 1e3:+.3f} mV in the {SETTLED_NS} ns before the strobe "
                               f"at {strobe} ns: read not settled")


def describe(setting):
    return f"rshunt {setting[0]} Ohm, points at reltol {setting[1]}"


def last_strobe(sequence):
    """End of a point's transient: the closing sequence after the last strobe is not simulated."""
    return sequence.reads[-1][4] + STOP_NS


# ---------------------------------------------------------------------
# testbench
# ---------------------------------------------------------------------
def given_blocks(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text(errors="replace"))}


def block_file(block, netlist, root):
    """The netlist given when it holds the block, else its schematic."""
    return Path(netlist) if block in given_blocks(netlist) else root / "cells" / f"{block}.spice"


def write_path(folder, netlist, root, top):
    select = block_file("tsb_select", netlist, root).read_text(errors="replace")
    text, kept, held = readpath.path_netlist(Path(top).read_text(errors="replace"), select)
    path = Path(folder) / "offset_path.spice"
    rule = "*" + "=" * 69
    path.write_text("\n".join([rule, "* offset_path.spice   read path of cell 0, written by tsb/readbench.py", rule,
                               f"* {kept} tsb_select instances kept, {held} switch lines held open", text]))
    return path, kept, held


def testbench(header, netlist, root, dut_file, dut):
    given = given_blocks(netlist)
    blocks = [f".include {root}/cells/{block}.spice" for block in BLOCKS if block not in given]
    lines = [
        "* offset bench: one write and reads of cell 0 at mid-scale",
        f".include {header}",
        f".include {netlist}",
        *blocks,
        *([] if "tsb_array" in given else [f".include {root}/cells/tsb_array.spice"]),
        f".include {dut_file}",
        "* Without rshunt the operating point fails at 27 C and 3.6 V (tsb_top too), because the",
        "* unused cells' plates float.",
        "* Each point runs at reltol 1e-3, which takes a third of the CPU of 1e-4 and moves an",
        "* offset by at most 26 uV against 1e-5 (doc/offset_runs.rst).",
        "* Direct Newton from the junction guesses never converges here, so the operating point",
        "* goes straight to gmin stepping (101 Newton iterations fewer a point, same figures).",
        f".options method=gear trtol=20 klu noopiter rshunt={SETTINGS[0][0]} reltol={SETTINGS[0][1]}",
        "",
        "* supply and common mode",
        f"vsup vdd 0 pwl(0 {TRIM_VDD})",
        "vvcm vcm_source 0 dc {vcm}",
        "rvcm vcm_source vcm 200",
        "btemper temper 0 v = temper",
        "",
        "* inputs, 1 kOhm sources",
    ]
    for channel in range(4):
        lines += [f"vin{channel} in{channel}_source 0 dc {VIN}", f"rin{channel} in{channel}_source in{channel} 1k"]
    lines += ["", "* logic pins, 100 Ohm"]
    for pin in seqgen.LOGIC_PINS:
        name = pin.lower()
        lines += [f"v{name} {name}_source 0 pwl(0 0)", f"r{name} {name}_source {name} 100"]
    lines += ["", "* trim pins, straight from sources",
              "* A series resistor here costs ten times more Newton iterations a step."]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0)" for pin in seqgen.TRIM_PINS]
    lines += [
        "",
        "* ADC input, track switch and 4 pF",
        "vadcg adcg 0 pwl(0 0)",
        "vadcgn adcgn 0 pwl(0 0)",
        "xadcn vout adcg adc 0 sg13_hv_nmos w=4u l=0.45u",
        "xadcp vout adcgn adc vdd sg13_hv_pmos w=8u l=0.4u",
        "cadc adc 0 4p",
        f".ic v(adc)={VPREVIOUS}",
        "",
        f"xdut vdd 0 vcm in0 in1 in2 in3 vout clk wr rd d1 d0 c1 c0 trim4 trim3 trim2 trim1 trim0 pd {dut}",
        *seqgen.empty_cells("xdut.xarray", extracted="tsb_array" in given),
        ".save v(adc) v(vout) v(vcm) v(vdd) v(temper) v(xdut.wt0) v(xdut.rt0)",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------
# one sample in one ngspice
# ---------------------------------------------------------------------
class Part:
    def __init__(self, session):
        self.session = session
        self.trim_waves = {}
        self.transients = []
        self.setting = self.base = 0
        self.retries = []
        self.vin = VIN

    def retry(self, run, *arguments):
        """Run again with the next rshunt and reltol when the operating point or a time step fails.

        Which point fails moves with the seed and with rshunt. A change of rshunt moves
        an offset by about 1 uV, and the failed attempt stays in ngspice.log. Every run
        starts at reltol 1e-3 with the last rshunt that worked there.
        """
        self.setting = self.base
        for attempt in range(len(SETTINGS)):
            try:
                found = run(*arguments)
                if SETTINGS[self.setting][1] == SETTINGS[0][1]:
                    self.base = self.setting
                return found
            except spice.StepLimit:
                raise
            except spice.SpiceError as problem:
                if not re.search(RETRIED, str(problem), re.I):
                    raise
                if attempt + 1 == len(SETTINGS):
                    raise
                failed = describe(SETTINGS[self.setting])
                self.setting = (self.setting + 1) % len(SETTINGS)
                reason = ("read not settled" if "not settled" in str(problem) else
                          "cell not selected" if str(problem).startswith("select:") else "did not converge")
                self.retries.append(f"{self.transients[-1][0]} {reason} with {failed}, "
                                    f"run again with {describe(SETTINGS[self.setting])}")

    def _use(self, reltol):
        self.session.command(f"option rshunt={SETTINGS[self.setting][0]} reltol={reltol}")

    def _load(self, sequence, temp, vdd, ramp=None):
        """Pins, supply and temperature; ramp (ns) moves the supply from TRIM_VDD to vdd there."""
        points = [(0, vdd)] if ramp is None else [(0, TRIM_VDD), (ramp, TRIM_VDD),
                                                   (ramp + RAMP_CYCLES * CYCLE, vdd)]
        supply = supply_wave(points)
        for pin in seqgen.LOGIC_PINS + seqgen.TRIM_PINS:
            self.session.command(f"alter @v{pin.lower()}[pwl] = {vector(sequence.levels[pin], supply)}")
            self.trim_waves[pin] = list(sequence.levels[pin])
        self.session.command(f"alter @vadcg[pwl] = {vector(sequence.levels['ADC'], supply)}")
        inverse = [(time, 1 - level) for time, level in sequence.levels["ADC"]]
        self.session.command(f"alter @vadcgn[pwl] = {vector(inverse, supply)}")
        self.session.command(f"alter @vsup[pwl] = {vector([(time, 1) for time, level in points], supply)}")
        self.session.command(f"option temp={temp}")
        self.condition = (temp, supply)
        self.sequence = sequence

    def _move_trim(self, code, change, vdd):
        """Trim pins stepped at change (ns) in the held transient."""
        for pin, level in zip(seqgen.TRIM_PINS, trim.pin_levels(code)):
            wave = self.trim_waves[pin]
            if wave[-1][1] != level:
                wave += [(change, wave[-1][1]), (change + EDGE, level)]
                self.session.command(f"alter @v{pin.lower()}[pwl] = {vector(wave, vdd)}")
        self.session.breakpoints([change * ns, (change + EDGE) * ns])

    def _check_condition(self, when):
        temp, supply_at = self.condition
        vdd = supply_at(when)
        simulated = self.session.value_at("v(temper)", when * ns)
        supply = self.session.value_at("v(vdd)", when * ns)
        if abs(simulated - temp) > TEMP_C or abs(supply - vdd) > 1e-6:
            raise spice.SpiceError(f"simulated at {simulated:g} C and {supply:g} V, not {temp} C and {vdd} V")

    def _check_selected(self, read):
        """The read's cell was written and then read: its row's WT line high in the
        middle of each write of that row before the read, its RT line high at the strobe.

        At reltol 1e-3 and trtol 20 a select latch can land in its other state within
        one time step (the D0 and D1 latches at sf, 125 C, 3.0 V: doc/offset_runs.rst
        10), and the read then takes a cell that was never written. The point is run
        again at the next setting, and fails if every setting does.
        """
        row, channel, rise, fall, strobe, label = read
        _, supply_at = self.condition
        writes = [write for write in self.sequence.writes if write[0] == row and write[3] <= rise]
        if not writes:
            raise spice.SpiceError(f"read {label}: no write of row {row} before it")
        for _, _, start, end in writes:
            middle = (start + end) / 2
            level = self.session.value_at(f"v(xdut.wt{row})", middle * ns)
            if level < supply_at(middle) / 2:
                raise spice.SpiceError(f"select: WT{row} at {level:.3f} V in the write at {middle:g} ns, "
                                       "cell not written")
        cell = 4 * row + channel
        level = self.session.value_at(f"v(xdut.rt{cell})", strobe * ns)
        if level < supply_at(strobe) / 2:
            raise spice.SpiceError(f"select: RT{cell} at {level:.3f} V at the strobe, {strobe:g} ns, cell not read")

    def _offset_mv(self, read):
        self._check_selected(read)
        row, channel, rise, fall, strobe, label = read
        held = self.session.value_at("v(adc)", strobe * ns)
        driven = self.session.value_at("v(vout)", strobe * ns)
        if abs(held - driven) * 1e3 > TRACK_MV:
            raise spice.SpiceError(f"ADC cap {held:.4f} V, VOUT {driven:.4f} V at {strobe} ns: not tracking")
        check_settled(self.session.value_at("v(vout)", (strobe - SETTLED_NS) * ns), driven, strobe)
        self._check_condition(strobe)
        return (held - self.vin) * 1e3

    def _reset_mv(self, read):
        """Amplifier's own offset, OUT against VCM in unity-gain reset just before the read."""
        rise = read[2]
        when = (rise - EDGE) * ns
        return (self.session.value_at("v(vout)", when) - self.session.value_at("v(vcm)", when)) * 1e3

    def _start_mv(self):
        """OUT against VCM in the operating point, pins at rest and ZR closed."""
        return (self.session.value_at("v(vout)", 0) - self.session.value_at("v(vcm)", 0)) * 1e3

    def _start(self):
        self.cpu = cpu_seconds()

    def _stop(self, what):
        self.transients.append((what, cpu_seconds() - self.cpu))

    def search(self, reads=None, keep=False):
        """The trim search on one write, each code read again at the next read."""
        sequence = access_sequence(SEARCH_READS if reads is None else len(reads))
        done = []

        def read(code):
            if len(done) >= len(sequence.reads):
                raise spice.SpiceError("the search asked for more reads than laid out")
            current = sequence.reads[len(done)]
            pause = (current[4] + EDGE) * ns
            if done:
                self._move_trim(code, sequence.reads[len(done) - 1][3] + TRIM_AFTER, TRIM_VDD)
                self.session.resume(pause=pause)
            else:
                if code != 0:
                    raise spice.SpiceError("the search starts at code 0")
                self._use(REREAD_RELTOL)
                self._load(sequence, TRIM_TEMP, TRIM_VDD)
                self.session.transient(f"{TSTEP}n {sequence.end():g}n 0 {TMAX}n", pause=pause)
            done.append(code)
            return self._offset_mv(current)

        self._start()
        try:
            if reads is not None:
                return [read(code) for code in reads]
            return trim.search(read)
        finally:
            self._stop(f"search, {len(done)} reads of one write")
            if not keep:
                self.session.command("destroy all")

    def search_by_writes(self):
        """The trim search, each code a write and a read of its own at 27 C and 3.3 V."""
        found = {}

        def read(code):
            found[code] = self.retry(self.point, TRIM_TEMP, TRIM_VDD, [code])[0]
            if len(found) == 1:
                self.first_setting, self.draw_mv = self.setting, self.start_mv
            return found[code][0]

        return trim.search(read), found

    def reset_op_mv(self, temp, vdd, code, setting=None):
        """OUT against VCM in the operating point, the amplifier in reset.

        A plain op fails without the cells' .ic lines, so this is the operating point
        of a transient of two steps, which holds them.
        """
        if setting is not None:
            self.setting = setting
        self._start()
        try:
            self._use(SETTINGS[self.setting][1])
            self._load(access_sequence(1, (code,), self.vin), temp, vdd)
            self.session.transient(f"{TSTEP}n {2 * TSTEP}n 0 {TMAX}n")
            self._check_condition(0)
            return self._start_mv()
        finally:
            self.session.command("destroy all")
            self._stop(f"{temp} C, {vdd} V, code {code:+d}, operating point")

    def set_input(self, vin):
        """Channel sources of the next transients."""
        for channel in range(4):
            self.session.command(f"alter @vin{channel}[dc] = {vin:.6g}")
        self.vin = vin

    def point(self, temp, vdd, codes, setting=None):
        """A write and one read for each code, one transient from the operating point."""
        sequence = access_sequence(len(codes), codes, self.vin)
        if setting is not None:
            self.setting = setting
        self._start()
        try:
            self._use(SETTINGS[self.setting][1])
            self._load(sequence, temp, vdd)
            self.session.transient(f"{TSTEP}n {last_strobe(sequence):g}n 0 {TMAX}n")
            self.start_mv = self._start_mv()
            found = [(self._offset_mv(read), self._reset_mv(read)) for read in sequence.reads]
        finally:
            self.session.command("destroy all")
            self._stop(f"{temp} C, {vdd} V")
        return found

    def split_point(self, temp, vdd, code):
        """Write at TRIM_VDD, ramp the supply to vdd while the cell holds, read there."""
        sequence = seqgen.Sequence(adc_start=VPREVIOUS, start_ns=LEAD_NS, trim_code=code)
        sequence.write(0, [VIN] * 4)
        ramp = sequence.t
        sequence.idle(RAMP_CYCLES + SETTLE_CYCLES)
        sequence.read(0, 0)
        self._start()
        try:
            self._use(SETTINGS[self.setting][1])
            self._load(sequence, temp, vdd, ramp=ramp)
            self.session.transient(f"{TSTEP}n {last_strobe(sequence):g}n 0 {TMAX}n")
            found = self._offset_mv(sequence.reads[0]), self._reset_mv(sequence.reads[0])
        finally:
            self.session.command("destroy all")
            self._stop(f"{temp} C, written at {TRIM_VDD} V, read at {vdd} V")
        return found


def open_part(folder, header, netlist, root, top, whole, max_points):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if whole:
        dut_file, dut = top, "tsb_top"
    else:
        dut_file, kept, held = write_path(folder, netlist, root, top)
        dut = readpath.NAME
        print(f"# read path of cell 0: {kept} tsb_select instances kept, {held} switch lines held open")
    session = spice.Session(folder, max_points=max_points)
    session.load(testbench(header, netlist, root, dut_file, dut))

    return Part(session)


# ---------------------------------------------------------------------
# options of a command bench
# ---------------------------------------------------------------------
def run_arguments(parser):
    """Run folder, header, netlist and read-path options of a command bench."""
    parser.add_argument("--top", default="cells/tsb_top.spice", help="netlist holding tsb_top")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, seed and corner")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cells")
    parser.add_argument("--max-points", type=int, default=200_000, help="time points a transient may take")


def resolved(parser, root):
    args = parser.parse_args()
    for name in ("folder", "header", "netlist"):
        if not getattr(args, name):
            parser.error(f"--{name} or its SIGNOFF_ variable is needed")
    args.top = (root / args.top).resolve()
    args.header = Path(args.header).resolve()
    args.netlist = Path(args.netlist).resolve()
    args.folder = Path(args.folder).resolve()
    for path in (args.top, args.header, args.netlist, root / "cells" / "tsb_array.spice"):
        if not path.is_file():
            parser.error(f"{path} does not exist")
    return args

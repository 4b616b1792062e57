#!/usr/bin/env python3
#=====================================================================
# model_bench.py   block runs, error model and its agreement
#=====================================================================
import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
BENCHES = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent))
import seqgen  # noqa: E402
from tsb import noise, readbench, spice  # noqa: E402
import model  # noqa: E402
from model import trim  # noqa: E402
from model.__main__ import report  # noqa: E402

# ---------------------------------------------------------------------
# conditions
# ---------------------------------------------------------------------
RAMP          = [0.5 + 0.125 * k for k in range(17)]   # V, the INL points
SWEEP_OUT     = (0.3, 2.7, 0.05)                       # V, OUT range of the gain table
CODES         = (-15, 0, 15)                           # trim codes of the DAC sweep
REREADS       = 3                                      # reads of the cell write
HOLD_CYCLES   = 1000                                   # 20 us hold before the last read
HOLD_RELTOL   = "1e-4"                                 # a 0.2 mV change must stand above the solver
GRID_TEMPS    = (-40, 27, 125)
GRID_SUPPLIES = (3.0, 3.3, 3.6)
SEEDS         = range(1, 21)                           # mismatch samples of the DC runs
READ_CELL_T   = "xcell0_t"                             # top plate of the cell that the read path reads
# The gain table differentiates SUM over 50 mV steps of OUT, about 2 uV each, so the
# sweep's tolerance is far below a microvolt. The offsets alone do with 1e-6, at which
# the operating points with mismatch also converge (1e-7 failed at 27 C, 3.0 V).
SWEEP_OPTIONS = ".options reltol=1e-7 vntol=1e-10 abstol=1e-16 gmin=1e-15"
GRID_OPTIONS  = ".options reltol=1e-6 vntol=1e-9 abstol=1e-14"
MODEL_PARTS   = 200                                    # Monte Carlo parts of the production trim
MODEL_SEED    = 1

CYCLE = seqgen.CYCLE_NS
ns = 1e-9


def condition():
    names = ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VCM")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.SpiceError(f"{', '.join(missing)} not set")
    return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]),
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCM"]))


# ---------------------------------------------------------------------
# netlist capacitances
# ---------------------------------------------------------------------
def subcircuit_capacitors(text):
    """{subcircuit: [(node, node, farads)]} of the C lines in each subcircuit."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif head == ".ends":
            current = None
        elif current and head[0] == "c" and len(words) >= 4:
            try:
                value = spice.spice_number(words[3])
            except ValueError:
                raise spice.SpiceError(f"capacitor {words[0]} in {current}: {words[3]!r} is not a value") from None
            found[current].append((words[1].lower(), words[2].lower(), value))
    return found


def feedback_capacitance(text, cell_top=READ_CELL_T):
    """Capacitance from SUM and the read cell's top plate to OUT, outside the cell.

    Such a capacitance is charged to zero in the reset (OUT = SUM) and to
    VOUT - VCM in the read, so it takes its charge from the cell and acts as a
    gain error of C_FB / C. The read cell's own top-to-bottom coupling is part
    of C. Returns (farads, {subcircuit: farads}).
    """
    sides = ({"sum", cell_top}, {"out"})
    parts = {}
    for name, capacitors in subcircuit_capacitors(text).items():
        if name not in ("tsb_array", "tsb_readamp"):
            continue
        total = sum(value for a, b, value in capacitors
                    if (a in sides[0] and b in sides[1]) or (b in sides[0] and a in sides[1]))
        parts[name] = total
    return sum(parts.values()), parts


# ---------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------
class Blocks:
    def __init__(self, folder, header, netlist, root):
        self.folder, self.header, self.netlist, self.root = Path(folder), Path(header), Path(netlist), root
        self.given = readbench.given_blocks(netlist)

    def includes(self, header=None, blocks=("tsb_bias", "tsb_readamp", "tsb_trimdac")):
        lines = [f".include {header or self.header}", f".include {self.netlist}"]
        lines += [f".include {self.root}/cells/{block}.spice" for block in blocks if block not in self.given]
        return lines

    def source(self, block):
        return "extracted" if block in self.given else "schematic"


def amplifier_deck(blocks, vdd, vcm, header=None):
    """Servo deck of the amplifier with the trim DAC: gain table, offset and trim codes.

    The amplifier drives OUT to SUM + shift through a 1 GOhm servo, so SUM - VCM
    is the input that holds OUT there, and at a shift of zero OUT = SUM as in
    the reset. Every trim pin has its own source so the codes can be stepped.
    """
    lines = ["model bench: read amplifier and trim DAC, DC", *blocks.includes(header), SWEEP_OPTIONS, "",
             *servo_lines(vdd, vcm)]
    lines += [f"VT{bit}    t{bit}    0     0" for bit in range(5)]
    lines += ["", ".control", "set noaskquit"]
    for code in CODES:
        for bit, level in zip((4, 3, 2, 1, 0), trim.pin_levels(code)):
            lines.append(f"alter vt{bit} dc = {level * vdd:g}")
        lines += ["op", "let vos = (v(out) - v(vcm)) * 1e3", f'echo "vos_0_{code + 15} = $&vos"']
    lines += [f"alter vt{bit} dc = 0" for bit in range(5)]
    start, stop, step = SWEEP_OUT
    lines += [f"dc vshift {start - vcm:.4f} {stop - vcm + step / 2:.4f} {step}",
              "let vin = v(sum) - v(vcm)",
              "wrdata gain_sweep.txt v(out) vin",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def servo_lines(vdd, vcm):
    # The nodeset starts SUM and OUT at VCM, where the servo holds them: from
    # scratch, with the extracted T-switch reset, the op at the first trim code
    # at ff, 125 C, 3.6 V failed gmin, source stepping and the transient op.
    # It sets only the first guess, so a converged point is unchanged.
    return [f".nodeset v(sum)={vcm} v(out)={vcm}",
            f"VDD    vdd   0     {vdd}",
            "XBIAS  vbp   vbn   0     vdd   vdd   0     tsb_bias",
            f"VCM    vcm   0     {vcm}",
            "XTRIM  vcm   t4 t3 t2 t1 t0  vbp vbn ta tb 0 vdd vdd 0 tsb_trimdac",
            "XAMP   vcm   sum   out   0     vbp   ta    tb    0     vdd   vdd   0     tsb_readamp",
            "COUT   out   0     4.5p",
            "VSHIFT out   shift dc 0",
            "RDC    shift sum   1e9",
            "CSUM   sum   0     1n"]


def grid_deck(blocks, vdd, vcm, header=None):
    """Offsets at the trim codes over the grid, one supply sweep a temperature and code.

    An op from scratch needs dynamic gmin stepping, about 0.4 s each, while a DC
    sweep starts every point after its first from the point before. Each trim
    pin follows VCODE (-1, 0 and +1 for the three codes) as a fraction of the
    supply. A sweep over the codes as well stopped in a transient op for one
    mismatch seed, so only the supply is swept. The offsets agree with separate
    ops within 0.1 uV.
    """
    supplies = sorted(GRID_SUPPLIES)
    steps = np.diff(supplies)
    if len(supplies) < 2 or np.ptp(steps) > 1e-9:
        raise spice.SpiceError("the grid's supplies must be equally spaced")
    lines = ["model bench: read amplifier and trim DAC over temperature and supply, DC",
             *blocks.includes(header), GRID_OPTIONS, "", *servo_lines(vdd, vcm),
             "VCODE  code  0     0"]
    for number, bit in enumerate((4, 3, 2, 1, 0)):
        low, middle, high = (trim.pin_levels(code)[number] for code in CODES)
        lines.append(f"BT{bit}    t{bit}    0     v = v(vdd) * (v(code) < -0.5 ? {low} : "
                     f"(v(code) > 0.5 ? {high} : {middle}))")
    lines += ["", ".control", "set noaskquit"]
    index = 0
    for temp in GRID_TEMPS:
        lines.append(f"option temp={temp}")
        for step, code in enumerate(CODES):
            lines += [f"alter vcode dc = {step - 1}",
                      f"dc vdd {supplies[0]:g} {supplies[-1] + steps[0] / 2:g} {steps[0]:g}",
                      "let vos = (v(out) - v(vcm)) * 1e3",
                      "let supply = v(vdd)"]
            for number, supply in enumerate(supplies):
                name = f"{index + number}_{code + 15}"
                lines += [f"let vos_{name} = vos[{number}]", f"let supply_{name} = supply[{number}]",
                          f'echo "vos_{name} = $&vos_{name}"', f'echo "supply_{name} = $&supply_{name}"']
        index += len(supplies)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def grid_points():
    """(temp, vdd) of the grid in the order of grid_deck."""
    return [(temp, supply) for temp in GRID_TEMPS for supply in sorted(GRID_SUPPLIES)]


def check_supplies(log, grid):
    """Every grid point's offset must come from the supply it is listed at."""
    names = [f"supply_{index}_{code + 15}" for index in range(len(grid)) for code in CODES]
    values = spice.parse_values(log, names)
    for index, (temp, supply) in enumerate(grid):
        for code in CODES:
            found = values[f"supply_{index}_{code + 15}"]
            if abs(found - supply) > 1e-6:
                raise spice.SpiceError(f"grid point {index} ({temp} C, code {code:+d}) swept at {found:g} V, "
                                       f"not {supply:g} V")


def offsets(log, count):
    """Offsets printed as vos_INDEX_CODE, in mV, as {index: {code: mV}}."""
    names = [f"vos_{index}_{code + 15}" for index in range(count) for code in CODES]
    values = spice.parse_values(log, names)
    return {index: {code: values[f"vos_{index}_{code + 15}"] for code in CODES} for index in range(count)}


def lsb_mv(by_code):
    """Trim step in mV from the offsets at the end codes; a positive code raises OUT."""
    return (by_code[CODES[-1]] - by_code[CODES[0]]) / (CODES[-1] - CODES[0])


def gain_table(vout, vin):
    """Open-loop DC gain in dB against OUT, by central differences of the servo sweep."""
    vout, vin = np.asarray(vout, float), np.asarray(vin, float)
    if vout.shape != vin.shape or len(vout) < 3:
        raise ValueError("gain sweep needs at least three points of OUT and input")
    if np.any(np.diff(vout) <= 0):
        raise ValueError("OUT does not rise through the gain sweep")
    slope = np.gradient(vin, vout)
    if np.any(slope >= 0):
        where = vout[np.argmax(slope >= 0)]
        raise ValueError(f"the input does not fall as OUT rises near {where:.3f} V: no inverting gain")
    return vout, 20 * np.log10(-1 / slope)


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections for MOS and resistors and a seed of its own."""
    lines = []
    for line in Path(header).read_text().splitlines():
        match = re.match(r"(?i)(\s*\.lib\s+\S+\s+)((?:mos|res)_\w+?)(_mismatch)?\s*$", line)
        if match:
            line = f"{match[1]}{match[2]}_mismatch"
        line = re.sub(r"(?i)\bseed\s*=\s*\d+", f"seed={seed}", line)
        lines.append(line)
    if not any(re.search(r"(?i)\bseed=", line) for line in lines):
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def noise_deck(blocks):
    """benches/noise.sp on this bench's netlist, with the capacitances taken at 10 kHz.

    At 100 kHz the read loop's gain of a few hundred adds about 1% to the
    cell's capacitance; with ten times the gain at 10 kHz that should fall to
    about 0.1% (scaled, not measured). The deck holds SUM through 1 GOhm
    (design review R24), whose current the magnitude reads as capacitance: at
    10 Hz it read 16.0 pF for the 2 pF cell. At 10 kHz the cell's reactance is
    1/125 of it, an error of 3e-5, and C_SUM's 1/16, 0.2%.
    """
    text = (blocks.root / "benches" / "noise.sp").read_text()
    body = [line for line in text.splitlines()[1:] if not re.match(r"(?i)\s*\.include\s+cells/", line)]
    body = "\n".join(body).replace("ac lin 1 100k 100k", "ac lin 1 10k 10k").replace("2*pi*100e3", "2*pi*10e3")
    if "ac lin 1 10k 10k" not in body or "2*pi*100e3" in body:
        raise spice.SpiceError("benches/noise.sp no longer has the capacitance runs this bench rewrites")
    lines = ["model bench: noise terms and capacitances",
             *blocks.includes(blocks=("tsb_bias", "tsb_readamp", "tsb_trimdac", "tsb_array")),
             body]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------
# read path transients
# ---------------------------------------------------------------------
def write_time(sequence):
    return sequence.writes[-1][3]


def cell_write(part, temp, vdd, vcm):
    """Cell 0 written at VCM, read three times, held 20 us and read again."""
    part.set_input(vcm)
    sequence = readbench.access_sequence(REREADS, (0,), vcm)
    sequence.idle(HOLD_CYCLES)
    sequence.read(0, 0, label="held")
    part._start()
    try:
        part._use(HOLD_RELTOL)
        part._load(sequence, temp, vdd)
        part.session.transient(f"{readbench.TSTEP}n {readbench.last_strobe(sequence):g}n 0 {readbench.TMAX}n")
        reads = [part._offset_mv(read) for read in sequence.reads]
        reset = part._reset_mv(sequence.reads[0])
    finally:
        part.session.command("destroy all")
        part._stop(f"cell write at {vcm} V, {temp} C, {vdd} V")
    strobes = [read[4] for read in sequence.reads]
    return reads, reset, [(strobe - write_time(sequence)) * ns for strobe in strobes]


def ramp_point(part, temp, vdd, vin):
    part.set_input(vin)
    (found, reset), = part.retry(part.point, temp, vdd, [0])
    sequence = readbench.access_sequence(1, (0,), vin)
    return vin + found * 1e-3, (sequence.reads[0][4] - write_time(sequence)) * ns


# ---------------------------------------------------------------------
# bench
# ---------------------------------------------------------------------
class Steps:
    """CPU seconds of the bench's steps, this process and its ngspice children."""

    def __init__(self):
        self.done, self.mark = [], readbench.cpu_seconds()

    def end(self, what):
        now = readbench.cpu_seconds()
        self.done.append((what, now - self.mark))
        self.mark = now


def run(args, root, steps):
    corner, temp, vdd, vcm = condition()
    folder = Path(args.folder)
    blocks = Blocks(folder, args.header, args.netlist, root)
    sources = {block: blocks.source(block) for block in ("tsb_array", "tsb_readamp")}
    print(f"# block runs at {corner}, {temp:g} C, {vdd:g} V; array {sources['tsb_array']}, "
          f"amplifier {sources['tsb_readamp']}, every other block schematic")

    # amplifier DC sweep and trim DAC
    log, _ = spice.run_deck(amplifier_deck(blocks, vdd, vcm), folder / "amplifier", name="amplifier")
    by_code = offsets(log, 1)[0]
    sweep = spice.read_wrdata(folder / "amplifier" / "gain_sweep.txt")
    gain_vout, gain_db = gain_table(sweep[:, 1], sweep[:, 3])
    vos = by_code[0]
    lsb = lsb_mv(by_code)
    print(f"# amplifier: offset {vos:+.4f} mV, gain {gain_db.min():.1f} to {gain_db.max():.1f} dB "
          f"over OUT {gain_vout[0]:.2f} to {gain_vout[-1]:.2f} V; trim LSB {lsb:.4f} mV")
    steps.end("amplifier DC sweep and trim codes")

    # noise terms and capacitances
    noise_folder = folder / "noise"
    spice.run_deck(noise_deck(blocks), noise_folder, name="noise")
    terms = noise.terms(noise_folder)
    feedback_f, feedback_parts = feedback_capacitance(Path(args.netlist).read_text(errors="replace"))
    cell_f = terms["c_cell_pf"] * 1e-12 - feedback_f
    sum_f = terms["c_sum_pf"] * 1e-12
    print(f"# noise (estimate from .noise): kT/C {terms['ktc_uv']:.1f} uV, reset {terms['reset_uv']:.1f} uV, "
          f"read {terms['read_uv']:.1f} uV, total {terms['total_uv']:.1f} uV")
    print(f"# read loop {terms['c_cell_pf'] * 1e3:.2f} fF at 10 kHz, SUM to OUT "
          + ", ".join(f"{name} {value * 1e15:.3f} fF" for name, value in feedback_parts.items())
          + f" from the netlist, so C = {cell_f * 1e15:.2f} fF; C_SUM {sum_f * 1e15:.1f} fF")
    steps.end("noise deck")

    # read path: cell write, reads and hold, then the ramp
    part = readbench.open_part(folder / "path", args.header, args.netlist, root, args.top, False, args.max_points)
    reads, reset, holds = part.retry(cell_write, part, temp, vdd, vcm)
    read_shift = (reads[REREADS - 1] - reads[0]) / (REREADS - 1)
    held_change = reads[-1] - reads[REREADS - 1] - read_shift
    leak = -held_change * 1e-3 * cell_f / (holds[-1] - holds[REREADS - 1])
    pedestal = reads[0] - vos
    print(f"# cell write at VCM: read {reads[0]:+.4f} mV, amplifier in reset {reset:+.4f} mV (DC {vos:+.4f}), "
          f"pedestal {pedestal:+.4f} mV, read shift {read_shift * 1e3:+.1f} uV a read, "
          f"{held_change * 1e3:+.1f} uV over {(holds[-1] - holds[REREADS - 1]) * 1e6:.1f} us, "
          f"leak {leak * 1e12:+.2f} pA")
    steps.end("cell write, reads and hold")

    parameters = {
        "corner": corner, "source": f"array {sources['tsb_array']}, amplifier {sources['tsb_readamp']}",
        "temp": temp, "vdd": vdd, "vcm": vcm,
        "cell_f": cell_f, "sum_f": sum_f, "feedback_f": feedback_f,
        "gain": {"vout": [float(v) for v in gain_vout], "db": [float(v) for v in gain_db]},
        "vos_mv": vos, "pedestal_mv": pedestal, "lsb_mv": lsb, "leak_a": leak,
        "read_shift_mv": read_shift,
        "noise_uv": {"ktc": terms["ktc_uv"], "reset": terms["reset_uv"], "read": terms["read_uv"]},
    }

    # grid and mismatch at the typical corner, for the Monte Carlo trim
    if corner == "tt" and not args.no_grid:
        grid = grid_points()
        log, _ = spice.run_deck(grid_deck(blocks, vdd, vcm), folder / "grid", name="grid")
        check_supplies(log, grid)
        nominal = offsets(log, len(grid))
        steps.end("grid, DC")
        entries = []
        for index, (t, v) in enumerate(grid):
            if (t, v) == (temp, vdd):
                point_pedestal = pedestal
            else:
                part.set_input(vcm)
                (found, _), = part.retry(part.point, t, v, [0])
                point_pedestal = found - nominal[index][0]
            entries.append({"temp": t, "vdd": v, "vos_mv": nominal[index][0],
                            "pedestal_mv": point_pedestal, "lsb_mv": lsb_mv(nominal[index])})
            print(f"# grid {t:4d} C, {v} V: amplifier {nominal[index][0]:+.4f} mV, "
                  f"pedestal {point_pedestal:+.4f} mV, LSB {entries[-1]['lsb_mv']:.4f} mV")
        steps.end(f"grid, {len(grid) - 1} pedestal transients")
        samples = []
        for seed in SEEDS:
            header = folder / "mismatch" / f"header_{seed}.spice"
            header.parent.mkdir(parents=True, exist_ok=True)
            header.write_text(mismatch_header(args.header, seed))
            log, _ = spice.run_deck(grid_deck(blocks, vdd, vcm, header=header), folder / "mismatch",
                                    name=f"seed_{seed}")
            check_supplies(log, grid)
            drawn = offsets(log, len(grid))
            samples.append([{"temp": t, "vdd": v, "vos_mv": drawn[index][0], "lsb_mv": lsb_mv(drawn[index])}
                            for index, (t, v) in enumerate(grid)])
        spread = np.std([sample[4]["vos_mv"] for sample in samples])
        print(f"# mismatch: {len(samples)} seeds of the amplifier and trim DAC, offset sigma {spread:.3f} mV "
              f"at 27 C, 3.3 V")
        steps.end(f"mismatch, {len(samples)} seeds of DC runs")
        parameters["grid"] = entries
        parameters["mismatch"] = samples

    path = folder / "model_parameters.json"
    path.write_text(json.dumps(parameters, indent=1))
    params = model.load_parameters(path)

    # transistors: the 17-point write-read ramp
    measured, predicted = [], []
    for vin in RAMP:
        vout, hold = ramp_point(part, temp, vdd, vin)
        measured.append(vout)
        predicted.append(float(model.read_vout(params, vin, hold_s=hold)))
        print(f"# ramp {vin:.3f} V: transistors {(vout - vin) * 1e3:+.4f} mV, model "
              f"{(predicted[-1] - vin) * 1e3:+.4f} mV")
    worst = model.max_error_mv(predicted, measured)
    slope = np.polyfit(RAMP, (np.array(measured) - RAMP) * 1e3, 1)[0]
    print(f"# transistors: gain error {-slope * 1e-3:.3e}; model: {float(model.gain_error(params, 2.5)):.3e} at 2.5 V")
    print("# model against transistors (read path of cell 0), 17 points, largest difference:")
    print(f"max_error_mv = {worst:.4f}")
    steps.end(f"ramp, {len(RAMP)} transients")
    return params, part


def main():
    root = Path.cwd().resolve()
    parser = argparse.ArgumentParser(description="Block runs, the error model and its agreement with transistors.")
    readbench.run_arguments(parser)
    parser.add_argument("--no-grid", action="store_true", help="leave out the typical corner's grid and mismatch")
    args = readbench.resolved(parser, root)
    start = readbench.cpu_seconds()
    steps = Steps()
    try:
        params, part = run(args, root, steps)
        for line in report(params, MODEL_PARTS, MODEL_SEED):
            print(line)
        steps.end("model, Monte Carlo and SNR")
    except (spice.SpiceError, ValueError, model.ModelError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.stdout.flush()
        sys.stderr.flush()
        os._exit(1)
    for what, seconds in part.transients:
        print(f"# cpu {seconds:6.1f} s  transient {what}")
    for what, seconds in steps.done:
        print(f"# cpu {seconds:6.1f} s  {what}")
    for retry in part.retries:
        print(f"# {retry}")
    print(f"# cpu {readbench.cpu_seconds() - start:6.1f} s  bench")
    sys.stdout.flush()
    os._exit(0)


if __name__ == "__main__":
    main()

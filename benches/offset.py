#!/usr/bin/env python3
#=====================================================================
# offset.py   trimmed offset of one sample over temperature and supply
#=====================================================================
import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

# numpy's idle threads otherwise cost as much CPU as ngspice
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent))
from tsb import spice, trim  # noqa: E402

# ---------------------------------------------------------------------
# conditions
# ---------------------------------------------------------------------
VIN          = 1.5        # V, mid-scale
VPREVIOUS    = 0.5        # V, ADC hold cap before the read
TRIM_TEMP    = 27
TRIM_VDD     = 3.3
TEMPS        = (-40, 27, 125)
SUPPLIES     = (3.0, 3.3, 3.6)
REPEAT_MV    = 0.02       # mV, same sample read twice in one process
TRACK_MV     = 5.0        # mV, ADC cap against VOUT at the strobe

# write then read, ns
WRITE_RISE   = 300
WRITE_HIGH   = 220
WRITE_LOW    = 60
PIN_HOLD     = 40
READ_HIGH    = 400
STROBE_EARLY = 20
EDGE         = 1
READ_RISE    = WRITE_RISE + WRITE_HIGH + WRITE_LOW
READ_FALL    = READ_RISE + READ_HIGH
STROBE       = READ_FALL - STROBE_EARLY
PIN_CHANGE   = WRITE_RISE + WRITE_HIGH + PIN_HOLD
STOP         = STROBE + 10
TRAN         = f"1n {STOP}n"


def pwl(level, *points):
    """A 0 to 1 waveform from its first level and (time in ns, new level) steps of EDGE ns."""
    text = [f"0 {level}"]
    for time, new in points:
        text.append(f"{time}n {level}")
        text.append(f"{time + EDGE}n {new}")
        level = new
    return "pwl(" + " ".join(text) + ")"


def testbench(header, netlist, root, top):
    wr = pwl(1, (PIN_CHANGE, 0))
    rd = pwl(0, (PIN_CHANGE, 1))
    clk = pwl(0, (WRITE_RISE, 1), (WRITE_RISE + WRITE_HIGH, 0), (READ_RISE, 1), (READ_FALL, 0))
    track = pwl(0, (READ_RISE, 1), (STROBE, 0))
    logic = [("clk", clk), ("wr", wr), ("rd", rd)] + [(name, "dc 0") for name in ("d1", "d0", "c1", "c0")]
    logic += [(f"trim{bit}", "dc 0") for bit in range(5)]
    lines = [
        "* offset bench: write and read of cell 0 at mid-scale",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/cells/tsb_array.spice",
        f".include {top}",
        ".options method=gear reltol=1e-4",
        "",
        "* supply and common mode",
        "vsup vdd 0 dc {vdd}",
        "vvcm vcm_source 0 dc {vcm}",
        "rvcm vcm_source vcm 200",
        "",
        "* inputs, 1 kOhm sources",
    ]
    for channel in range(4):
        lines += [f"vin{channel} in{channel}_source 0 dc {VIN}", f"rin{channel} in{channel}_source in{channel} 1k"]
    lines += ["", "* logic pins, 0 to 1 waveforms scaled to the supply, 100 Ohm"]
    for name, wave in logic:
        lines += [f"v{name}_unit {name}_unit 0 {wave}", f"b{name} {name}_drive 0 v = v({name}_unit)*v(vdd)",
                  f"r{name} {name}_drive {name} 100"]
    lines += [
        "",
        "* ADC input, track switch and hold cap",
        f"vtrack_unit track_unit 0 {track}",
        "btrack track 0 v = v(track_unit)*v(vdd)",
        "btrackn trackn 0 v = (1 - v(track_unit))*v(vdd)",
        "xtrackn vout track adc 0 sg13_hv_nmos w=4u l=0.45u",
        "xtrackp vout trackn adc vdd sg13_hv_pmos w=8u l=0.4u",
        "cadc adc 0 4p",
        f".ic v(adc)={VPREVIOUS}",
        "",
        "xdut vdd 0 vcm in0 in1 in2 in3 vout clk wr rd d1 d0 c1 c0 trim4 trim3 trim2 trim1 trim0 tsb_top",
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
        self.state = {}

    def _set(self, key, command):
        if self.state.get(key) != command:
            self.session.command(command)
            self.state[key] = command

    def offset_mv(self, code, temp, vdd):
        for bit, level in zip((4, 3, 2, 1, 0), trim.pin_levels(code)):
            self._set(f"trim{bit}", f"alter vtrim{bit}_unit dc={level}")
        self._set("vdd", f"alter vsup dc={vdd}")
        self._set("temp", f"option temp={temp}")
        self.session.transient(TRAN)
        held = self.session.value_at("v(adc)", STROBE * 1e-9)
        driven = self.session.value_at("v(vout)", STROBE * 1e-9)
        self.session.command("destroy all")
        if abs(held - driven) * 1e3 > TRACK_MV:
            raise spice.SpiceError(f"ADC cap {held:.4f} V, VOUT {driven:.4f} V at the strobe: not tracking")
        return (held - VIN) * 1e3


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
    found = trim.search(lambda code: part.offset_mv(code, TRIM_TEMP, TRIM_VDD))
    untrimmed = found.tried[0][1]
    for code, offset in found.tried:
        print(f"# search: code {code:+d} gives {offset:+.4f} mV")

    # code found, over temperature and supply
    worst, points = 0.0, {}
    for temp in TEMPS:
        for vdd in SUPPLIES:
            points[temp, vdd] = part.offset_mv(found.code, temp, vdd)
            print(f"# trimmed at {temp} C, {vdd} V: {points[temp, vdd]:+.4f} mV")
            worst = max(worst, abs(points[temp, vdd]))
    if abs(points[TRIM_TEMP, TRIM_VDD] - found.residual_mv) > REPEAT_MV:
        raise spice.SpiceError(f"the trim point read {found.residual_mv:+.4f} mV in the search and "
                               f"{points[TRIM_TEMP, TRIM_VDD]:+.4f} mV after the sweep: the sample changed")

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
    print(f"# {len(found.tried) + len(points)} transients here and 1 in a second ngspice, "
          f"{cpu_seconds():.1f} s CPU")


def repeat_read(args, root):
    part = open_part(Path(args.folder), args.header, args.netlist, root, args.top, args.max_points)
    print(f"offset_mv = {part.offset_mv(0, TRIM_TEMP, TRIM_VDD):.6f}")


def main():
    root = Path.cwd().resolve()
    parser = argparse.ArgumentParser(description="Trim search and trimmed offset of one sample.")
    parser.add_argument("--top", default="cells/tsb_top.spice", help="netlist holding tsb_top")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, seed and corner")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cells")
    parser.add_argument("--max-points", type=int, default=200_000, help="time points a transient may take")
    parser.add_argument("--repeat-read", action="store_true", help=argparse.SUPPRESS)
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

#!/usr/bin/env python3
#=====================================================================
# offset.py   trim search and trimmed offset of one sample
#=====================================================================
import argparse
import os
import re
import sys
from pathlib import Path

# numpy's idle threads otherwise cost as much CPU as ngspice
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from tsb import spice  # noqa: E402
from tsb.readbench import (RETRIED, SETTINGS, TRIM_TEMP, TRIM_VDD, cpu_seconds, describe, ns,  # noqa: E402
                           open_part, resolved, run_arguments)
import seqgen  # noqa: E402

# ---------------------------------------------------------------------
# conditions
# ---------------------------------------------------------------------
TEMPS         = (-40, 125, 27)
SUPPLIES      = (3.0, 3.6, 3.3)
DRAW_MV       = 0.02       # amplifier at code 0 in the first and the last operating point


def check_draw(first, last):
    """The amplifier's reset at code 0 must repeat, else the mismatch draw changed (1.1 mV apart in two tt seeds)."""
    if abs(last - first) > DRAW_MV:
        raise spice.SpiceError(f"amplifier at code 0 {first:+.4f} mV in the first operating point and {last:+.4f} mV "
                               f"in the last: the mismatch draw did not hold")


# ---------------------------------------------------------------------
# offset bench
# ---------------------------------------------------------------------
def measure(args, root):
    start = cpu_seconds()
    part = open_part(args.folder, args.header, args.netlist, root, args.top, args.whole, args.max_points)

    # production trim at 27 C, 3.3 V
    found, reads = part.search_by_writes()
    untrimmed = found.tried[0][1]
    for code, offset in found.tried:
        print(f"# search: code {code:+d} gives {offset:+.4f} mV")

    # code found, every point from its own operating point; 27 C and 3.3 V is the search's
    worst, where = 0.0, None
    for temp in TEMPS:
        for vdd in SUPPLIES:
            if (temp, vdd) == (TRIM_TEMP, TRIM_VDD):
                offset, reset = reads[found.code]
            else:
                (offset, reset), = part.retry(part.point, temp, vdd, [found.code])
            print(f"# trimmed at {temp:4d} C, {vdd} V: {offset:+.4f} mV, amplifier {reset:+.4f} mV, "
                  f"pedestal {offset - reset:+.4f} mV")
            if abs(offset) > worst:
                worst, where = abs(offset), (temp, vdd)

    # one mismatch draw: the amplifier at code 0, 27 C and 3.3 V, in the first operating point and in
    # the last simulation, which is an operating point alone
    try:
        draw_b = part.reset_op_mv(TRIM_TEMP, TRIM_VDD, 0, part.first_setting)
    except spice.StepLimit:
        raise
    except spice.SpiceError as problem:
        if not re.search(RETRIED, str(problem), re.I):
            raise
        part.retries.append(f"{part.transients[-1][0]} failed with {describe(SETTINGS[part.first_setting])}")
        draw_b = part.retry(part.reset_op_mv, TRIM_TEMP, TRIM_VDD, 0)
    check_draw(part.draw_mv, draw_b)

    print(f"trimmed_mv = {worst:.4f}")
    print(f"untrimmed_mv = {abs(untrimmed):.4f}")
    print(f"residual_mv = {abs(found.residual_mv):.4f}")
    print(f"trim_code = {found.code}")
    print(f"untrimmed_a_mv = {untrimmed:.4f}")
    print(f"draw_a_mv = {part.draw_mv:.4f}")
    print(f"draw_b_mv = {draw_b:.4f}")
    print(f"# worst trimmed point {where[0]} C, {where[1]} V; amplifier at code 0 {reads[0][1]:+.4f} mV before the read")
    print(f"# amplifier at code 0 in the first and the last operating point differs by "
          f"{(draw_b - part.draw_mv) * 1e3:+.2f} uV (at most {DRAW_MV * 1e3:g} uV)")
    for retry in part.retries:
        print(f"# {retry}")
    print(f"# {describe(SETTINGS[part.setting])} at the end")
    for what, seconds in part.transients:
        print(f"# cpu {seconds:6.1f} s  {what}")
    print(f"# cpu {cpu_seconds() - start:6.1f} s  sample, {len(part.transients)} transients")


def split(args, root):
    """Amplifier, write and read parts of the offset against the supply at one code."""
    part = open_part(args.folder, args.header, args.netlist, root, args.top, args.whole, args.max_points)
    temp, code = args.split, args.code
    rows = {}
    for vdd in sorted(SUPPLIES):
        (total, amplifier), = part.retry(part.point, temp, vdd, [code])
        held, amplifier_read = part.retry(part.split_point, temp, vdd, code)
        rows[vdd] = (total, amplifier, held, amplifier_read)
    write_base = rows[TRIM_VDD][2] - rows[TRIM_VDD][3]
    print(f"# {temp} C, code {code:+d}, mV: supply, offset, amplifier, pedestal, held read, its amplifier, "
          f"write part change, read part change")
    for vdd, (total, amplifier, held, amplifier_read) in rows.items():
        write_change = (total - amplifier) - (held - amplifier_read)
        read_part = held - amplifier_read - write_base
        print(f"# {vdd:.1f} V  {total:+.4f}  {amplifier:+.4f}  {total - amplifier:+.4f}  {held:+.4f}  "
              f"{amplifier_read:+.4f}  {write_change:+.4f}  {read_part:+.4f}")
    low, high = min(SUPPLIES), max(SUPPLIES)
    span = high - low
    slopes = {
        "offset": (rows[high][0] - rows[low][0]) / span,
        "amplifier": (rows[high][1] - rows[low][1]) / span,
        "pedestal": ((rows[high][0] - rows[high][1]) - (rows[low][0] - rows[low][1])) / span,
        "write": ((rows[high][0] - rows[high][1] - rows[high][2] + rows[high][3])
                  - (rows[low][0] - rows[low][1] - rows[low][2] + rows[low][3])) / span,
        "read": ((rows[high][2] - rows[high][3]) - (rows[low][2] - rows[low][3])) / span,
    }
    for name, slope in slopes.items():
        print(f"{name}_mv_per_v = {slope:.4f}")
    for what, seconds in part.transients:
        print(f"# cpu {seconds:6.1f} s  {what}")


def check_reads(args, root):
    """Reads of one write against a write and a read of their own, with the pin edges."""
    codes = [int(word) for word in args.check_reads.split(",")]
    part = open_part(args.folder, args.header, args.netlist, root, args.top, args.whole, args.max_points)
    part.session.command("save v(adc) v(vout) v(vcm) v(vdd) v(temper) v(clk) " +
                         " ".join(f"v({pin.lower()})" for pin in seqgen.TRIM_PINS))
    shared = part.search(reads=codes, keep=True)
    times = part.session.vector("time") / ns
    for name in ["clk"] + [pin.lower() for pin in seqgen.TRIM_PINS]:
        high = part.session.vector(f"v({name})") > TRIM_VDD / 2
        edges = times[1:][high[1:] != high[:-1]]
        print(f"# {name} edges at " + " ".join(f"{edge:.1f}" for edge in edges) + " ns")
    part.session.command("destroy all")
    for number, code in enumerate(codes):
        alone = part.point(TRIM_TEMP, TRIM_VDD, [code])[0][0]
        print(f"shared_{number}_mv = {shared[number]:.6f}")
        print(f"alone_{number}_mv = {alone:.6f}")
        print(f"# code {code:+d}: {shared[number]:+.5f} mV as read {number + 1} of one write, {alone:+.5f} mV alone")
    print(f"# cpu {cpu_seconds():.1f} s")


def main():
    root = Path.cwd().resolve()
    parser = argparse.ArgumentParser(description="Trim search and trimmed offset of one sample.")
    run_arguments(parser)
    parser.add_argument("--whole", action="store_true", help="simulate the whole of tsb_top, not the read path")
    parser.add_argument("--check-reads", metavar="CODES", help="reads of one write against their own, e.g. 0,-6,3")
    parser.add_argument("--split", type=int, metavar="TEMP", help="supply terms of the offset at one temperature")
    parser.add_argument("--code", type=int, default=0, help="trim code of --split")
    args = resolved(parser, root)

    try:
        if args.check_reads:
            check_reads(args, root)
        elif args.split is not None:
            split(args, root)
        else:
            measure(args, root)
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

#!/usr/bin/env python3
# =====================================================================
# function_post.py   error count of the whole-circuit pattern test
# =====================================================================
"""Reads function_reads.txt written by benches/function.sp.

Each line is `label kind written_v read_v`, kind `pattern` (a cell read
once against the value written) or `repeat` (a cell read again and
again, told apart by its written value). Prints the figure `errors` and its parts,
and from the repeated cells the read loss e (ppm of V - VCM a read) and the
shift s0 of a cell at VCM (uV a read), from step(V) = s0 - e (V - VCM).
"""

import os
import sys
from pathlib import Path

READ_TOLERANCE_V = 5e-3
REPEAT_TOLERANCE_V = 1e-3


def parse(text):
    reads = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"line {number}: expected 4 fields, got {len(fields)}")
        label, kind, written, measured = fields
        if kind not in ("pattern", "repeat"):
            raise ValueError(f"line {number}: unknown kind {kind!r}")
        try:
            written_v, read_v = float(written), float(measured)
        except ValueError:
            raise ValueError(f"line {number}: value is not a number") from None
        if written_v != written_v or read_v != read_v:
            raise ValueError(f"line {number}: NaN")
        reads.append((label, kind, written_v, read_v))
    return reads


def count_errors(reads, repeats=True):
    """Pattern reads more than 5 mV off, plus one for each repeated cell
    (one written value) whose reads spread by more than 1 mV. A run without
    repeats (repeats=False) must hold none."""
    pattern = [r for r in reads if r[1] == "pattern"]
    repeat = [r for r in reads if r[1] == "repeat"]
    if not pattern:
        raise ValueError("no pattern reads")
    if not repeats:
        if repeat:
            raise ValueError(f"{len(repeat)} repeated reads in a run of pattern reads only")
        deviations = [abs(read_v - written_v) for _, _, written_v, read_v in pattern]
        return {"errors": sum(1 for d in deviations if d > READ_TOLERANCE_V),
                "worst_read_mv": max(deviations) * 1e3}
    cells = {}
    for _, _, written_v, read_v in repeat:
        cells.setdefault(written_v, []).append(read_v)
    if not cells or min(len(values) for values in cells.values()) < 2:
        raise ValueError("fewer than two repeated reads of a cell")

    deviations = [abs(read_v - written_v) for _, _, written_v, read_v in pattern]
    errors = sum(1 for d in deviations if d > READ_TOLERANCE_V)
    result = {"worst_read_mv": max(deviations) * 1e3}
    shifts = []
    for written_v, values in sorted(cells.items()):
        shift = max(values) - min(values)
        shifts.append(shift)
        if shift > REPEAT_TOLERANCE_V:
            errors += 1
        result[f"read_shift_{written_v * 1e3:.0f}mv_mv"] = shift * 1e3
    result["read_shift_mv"] = max(shifts) * 1e3
    return {"errors": errors, **result}


def read_steps(reads):
    """{written V: mean change a read} of each repeated cell, from a straight-line fit."""
    cells = {}
    for _, kind, written_v, read_v in reads:
        if kind == "repeat":
            cells.setdefault(written_v, []).append(read_v)
    steps = {}
    for written_v, values in cells.items():
        count = len(values)
        if count < 2:
            raise ValueError(f"cell written at {written_v:g} V has {count} read")
        middle = (count - 1) / 2
        steps[written_v] = (sum((k - middle) * value for k, value in enumerate(values))
                            / sum((k - middle) ** 2 for k in range(count)))
    return steps


def read_loss(steps, vcm):
    """(e, s0) from step(V) = s0 - e (V - VCM), least squares over the repeated cells.

    e is the fraction of its distance from VCM that a cell loses a read, s0
    the shift a read of a cell at VCM, in V.
    """
    if len(steps) < 2:
        raise ValueError("the read loss needs repeated cells at two written values")
    xs = [written_v - vcm for written_v in steps]
    ys = list(steps.values())
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return -slope, mean_y - slope * mean_x


def cell_report(reads):
    """Each cell's read error and its pedestal about the cells' mean, and each repeated
    cell's mean step a read, signed, in mV."""
    pattern = [(label, written_v, read_v) for label, kind, written_v, read_v in reads if kind == "pattern"]
    mean = sum(read_v - written_v for _, written_v, read_v in pattern) / len(pattern)
    lines = []
    for label, written_v, read_v in pattern:
        error = read_v - written_v
        lines.append(f"{label}: {error * 1e3:+.3f} mV from {written_v:g} V, pedestal {(error - mean) * 1e3:+.3f} mV "
                     f"about the cells' mean")
    cells = {}
    for _, kind, written_v, read_v in reads:
        if kind == "repeat":
            cells.setdefault(written_v, []).append(read_v)
    for written_v, values in sorted(cells.items()):
        step = (values[-1] - values[0]) / (len(values) - 1)
        lines.append(f"cell written at {written_v:g} V: {step * 1e3:+.4f} mV a read over {len(values)} reads")
    return lines


def main(argv):
    repeats = "--pattern-only" not in argv
    argv = [word for word in argv if word != "--pattern-only"]
    vcm_text = os.environ.get("SIGNOFF_VCM")
    if "--vcm" in argv:
        index = argv.index("--vcm")
        vcm_text = argv[index + 1] if index + 1 < len(argv) else None
        del argv[index:index + 2]
    if repeats and vcm_text is None:
        print("function_post: --vcm or SIGNOFF_VCM is needed for the read loss", file=sys.stderr)
        return 1
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "function_reads.txt"
    if not path.is_file():
        print(f"function_post: {path} is missing", file=sys.stderr)
        return 1
    try:
        reads = parse(path.read_text())
        result = count_errors(reads, repeats)
        if repeats:
            loss, shift = read_loss(read_steps(reads), float(vcm_text))
            result["read_loss_ppm"] = loss * 1e6
            result["read_shift0_uv"] = shift * 1e6
    except ValueError as error:
        print(f"function_post: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for line in cell_report(reads):
        print(f"# {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
# =====================================================================
# function_post.py   error count of the whole-circuit pattern test
# =====================================================================
"""Reads function_reads.txt written by benches/function.sp.

Each line is `label kind written_v read_v`, kind `pattern` (a cell read
once against the value written) or `repeat` (one cell read again and
again). Prints the figure `errors` and its parts.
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


def count_errors(reads):
    pattern = [r for r in reads if r[1] == "pattern"]
    repeat = [r for r in reads if r[1] == "repeat"]
    if not pattern:
        raise ValueError("no pattern reads")
    if len(repeat) < 2:
        raise ValueError("fewer than two repeated reads")
    if len({r[2] for r in repeat}) != 1:
        raise ValueError("repeated reads name different written values")

    deviations = [abs(read_v - written_v) for _, _, written_v, read_v in pattern]
    errors = sum(1 for d in deviations if d > READ_TOLERANCE_V)
    values = [read_v for _, _, _, read_v in repeat]
    shift = max(values) - min(values)
    if shift > REPEAT_TOLERANCE_V:
        errors += 1
    return {"errors": errors,
            "worst_read_mv": max(deviations) * 1e3,
            "read_shift_mv": shift * 1e3}


def main(argv):
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "function_reads.txt"
    if not path.is_file():
        print(f"function_post: {path} is missing", file=sys.stderr)
        return 1
    try:
        result = count_errors(parse(path.read_text()))
    except ValueError as error:
        print(f"function_post: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

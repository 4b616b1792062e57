#!/usr/bin/env python3
#=====================================================================
# inl_post.py   endpoint INL of the points a deck wrote
#=====================================================================
"""Reads inl_points.txt in $SIGNOFF_DIR and prints inl_mv.

The file holds one line a point, input and read-back output in volts
(vin vout), in increasing or decreasing input order. Lines that do not
start with a number are skipped before the data. A deck writes it with
full precision from two vectors of equal length:

    setscale vout vin
    wrdata inl_points.txt vout
"""
import argparse
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tsb import inl, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Endpoint-fit INL of a write-read ramp.")
    parser.add_argument("--file", default="inl_points.txt", help="points file, in the run folder")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--points", type=int, default=17, help="points the ramp must have")
    args = parser.parse_args()
    if not args.folder:
        parser.error("--folder or SIGNOFF_DIR is needed")

    try:
        data = spice.read_wrdata(Path(args.folder) / args.file, columns=2)
        if len(data) != args.points:
            raise ValueError(f"{len(data)} points, {args.points} expected")
        worst, errors = inl.endpoint_inl(data[:, 0], data[:, 1])
    except (spice.SpiceError, ValueError) as problem:
        print(f"inl_post failed: {problem}", file=sys.stderr)
        sys.exit(1)

    at = int(abs(errors).argmax())
    print(f"# largest deviation {errors[at]:+.4f} mV at {data[at, 0]:.4f} V")
    print(f"inl_mv = {worst:.4f}")


if __name__ == "__main__":
    main()

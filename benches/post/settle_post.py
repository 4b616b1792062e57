#!/usr/bin/env python3
#=====================================================================
# settle_post.py   read settling time, worse of both directions
#=====================================================================
"""Reads settle_wave.txt in $SIGNOFF_DIR and prints settle_ns and one
settle_<direction>_ns for each direction.

Each direction is one line, its name and the start and end of its window
in seconds (SPICE suffixes allowed). The window starts at the read's CLK
rise and ends at the ADC strobe, and the value at its end is the final
value. The lines either open settle_wave.txt or sit in settle_edges.txt.
Lines starting with # or * are comments. The waveform is two columns,
time and voltage, as wrdata writes one vector:

    echo "# direction t_rise_s t_end_s" > settle_edges.txt
    echo "up 4.56e-06 5.539e-06" >> settle_edges.txt
    echo "down 5.82e-06 6.799e-06" >> settle_edges.txt
    wrdata settle_wave.txt v(vout)
"""
import argparse
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tsb import settle, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Settling time of reads in both directions.")
    parser.add_argument("--file", default="settle_wave.txt", help="waveform file, in the run folder")
    parser.add_argument("--edges", default="settle_edges.txt", help="direction lines, when the waveform has none")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--tol-mv", type=float, default=0.5, help="settling band, mV")
    parser.add_argument("--directions", type=int, default=2, help="directions the file must hold")
    args = parser.parse_args()
    if not args.folder:
        parser.error("--folder or SIGNOFF_DIR is needed")

    try:
        path = Path(args.folder) / args.file
        data = spice.read_wrdata(path, columns=2)
        windows = settle.read_windows(path)
        if not windows:
            edges = Path(args.folder) / args.edges
            if not edges.is_file():
                raise ValueError(f"no direction lines in {path} and no {edges}")
            windows = settle.read_windows(edges)
        if len(windows) != args.directions:
            raise ValueError(f"{len(windows)} directions, {args.directions} expected")
        directions = {name: (data[:, 0], data[:, 1], start, end) for name, (start, end) in windows.items()}
        worst, time, times = settle.worst_settle(directions, args.tol_mv * 1e-3)
    except (spice.SpiceError, ValueError) as problem:
        print(f"settle_post failed: {problem}", file=sys.stderr)
        sys.exit(1)

    for name, value in times.items():
        print(f"settle_{name}_ns = {value * 1e9:.3f}")
    print(f"settle_ns = {time * 1e9:.3f}")


if __name__ == "__main__":
    main()

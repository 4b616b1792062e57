#!/usr/bin/env python3
# =====================================================================
# seq_bench.py   sequencer testbench in Icarus, figures on stdout
# =====================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/tsb_seq.sv", "tb/tsb_seq_tb.sv"]
TOP = "tsb_seq_tb"
FIGURES = ("failures", "unknown_outputs")
RUN_SECONDS = 300


class BenchError(Exception):
    pass


def figures(text, names=FIGURES):
    """The count printed once on a line 'name = N' for each name, or BenchError."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{name}\s*=\s*(.*?)\s*$", text)
        if not lines:
            raise BenchError(f"the testbench printed no '{name} = N' line")
        if len(lines) > 1:
            raise BenchError(f"the testbench printed '{name} = N' {len(lines)} times")
        if not re.fullmatch(r"\d+", lines[0]):
            raise BenchError(f"'{name} = {lines[0]}' is not a count")
        found[name] = int(lines[0])
    return found


def run(argv, log, seconds):
    try:
        done = subprocess.run(argv, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=seconds)
    except FileNotFoundError:
        raise BenchError(f"{argv[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{argv[0]} had not finished after {seconds} s") from None
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{argv[0]} exited with {done.returncode}; see {log}")
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{TOP}.vvp"
    try:
        run(["iverilog", "-g2012", "-Wall", "-o", str(program), "-s", TOP, *SOURCES], folder / "compile.log", 120)
        text = run(["vvp", "-n", str(program)], folder / "run.log", RUN_SECONDS)
        found = figures(text)
    except BenchError as problem:
        print(f"seq_bench: {problem}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
#=====================================================================
# sleep_post.py   figures of the sleep and wake benches
#=====================================================================
"""Reads what benches/sleep.sp or benches/wake.sp wrote in $SIGNOFF_DIR.

sleep: sleep_reads.txt (label written_v error_uv), sleep_events.txt (event
time_s) and sleep_supply.txt (wrdata of i(vdd) i(vcmsrc) v(vdd) v(vcms)).
Prints the sleep current, the hold through the sleep net of a read, the
burst's writes and energy, and writes burst_current.txt.

wake: wake_reads.txt (cell delay_us written_v before_uv after_uv), each read
as its error from the written value. Prints wake_us.
"""
import argparse
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tsb import sleep, spice  # noqa: E402

WAKE_TOLERANCE_V = 0.5e-3
EVENTS = ("sleep_current_start", "sleep_current_stop", "burst_start", "burst_sleep")


def read(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise ValueError(f"missing {path}")
    return path.read_text(errors="replace")


def sleep_figures(folder):
    rows = sleep.table(read(folder, "sleep_reads.txt"), (str, float, float), "sleep_reads.txt")
    reads = sleep.labelled([(label, written, written + error * 1e-6) for label, written, error in rows],
                           "sleep_reads.txt")
    events = sleep.labelled(sleep.table(read(folder, "sleep_events.txt"), (str, float), "sleep_events.txt"),
                            "sleep_events.txt")
    missing = [name for name in EVENTS if name not in events]
    if missing:
        raise ValueError(f"sleep_events.txt: no {', '.join(missing)}")
    times = {name: events[name][0] for name in EVENTS}
    data = spice.read_wrdata(Path(folder) / "sleep_supply.txt", columns=5)
    t, i_vdd, i_vcm, v_vdd, v_vcm = data.T

    figures = sleep.hold_change({label: value[1] for label, value in reads.items()})
    vdd, vcm, total = sleep.sleep_current(t, i_vdd, i_vcm, times["sleep_current_start"], times["sleep_current_stop"])
    figures.update(sleep_vdd_na=vdd * 1e9, sleep_vcm_na=vcm * 1e9, sleep_na=total * 1e9)

    bursts = {label: value for label, value in reads.items() if label.startswith("burst")}
    if len(bursts) != 4:
        raise ValueError(f"{len(bursts)} burst reads, 4 expected")
    figures["burst_write_mv"] = max(abs(measured - written) for written, measured in bursts.values()) * 1e3
    energy, end = sleep.burst(t, i_vdd, i_vcm, v_vdd, v_vcm, times["burst_start"], times["burst_sleep"], total)
    figures["burst_energy_nj"] = energy * 1e9
    figures["burst_us"] = (end - times["burst_start"]) * 1e6

    rows = sleep.current_table(t, i_vdd, i_vcm, times["burst_start"], end)
    lines = ["# supply current through one burst, 0.1 us averages from PD falling",
             "# time_us vdd_ua vcm_ua"]
    lines += [f"{time:.2f} {vdd_ua:.6g} {vcm_ua:.6g}" for time, vdd_ua, vcm_ua in rows]
    (Path(folder) / "burst_current.txt").write_text("\n".join(lines) + "\n")
    return figures


def wake_figures(folder):
    rows = sleep.table(read(folder, "wake_reads.txt"), (int, float, float, float, float), "wake_reads.txt")
    reads = [(cell, delay, written + before * 1e-6, written + after * 1e-6) for cell, delay, written, before, after
             in rows]
    figures = {f"wake_error_{cell}_mv": (after - before) * 1e3 for cell, delay, before, after in reads}
    figures["wake_us"] = sleep.wake_time(reads, WAKE_TOLERANCE_V)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Figures of the power-down benches.")
    parser.add_argument("bench", choices=("sleep", "wake"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    args = parser.parse_args()
    if not args.folder:
        parser.error("--folder or SIGNOFF_DIR is needed")
    try:
        figures = sleep_figures(args.folder) if args.bench == "sleep" else wake_figures(args.folder)
    except (spice.SpiceError, ValueError) as problem:
        print(f"sleep_post failed: {problem}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

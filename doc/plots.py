#!/usr/bin/env python3
# =====================================================================
# plots.py   datasheet curves from a signoff run folder
# =====================================================================
import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import matplotlib  # noqa: E402
import numpy as np  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tsb import inl, settle, spice  # noqa: E402
from tsb.runfolder import (RunError, bench_folder, describe_where, read_printed, read_values, row_values,  # noqa: E402
                           run_label, source_of)

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tyresamplebank"
LIMITS = ROOT / "signoff" / "tyresamplebank.limits.toml"

INL_POINTS = 17
SETTLE_BAND_MV = 0.5
NOISE_TERMS = ("ktc_uv", "reset_uv", "read_uv", "total_uv")
TEMPS = (-40, 27, 125)
SUPPLIES = (3.0, 3.3, 3.6)
CYCLE_NS = 20

WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100


# ---------------------------------------------------------------------
# parsers
# ---------------------------------------------------------------------
def inl_errors(folder, points=INL_POINTS):
    """(input in V, error against the endpoint line in mV) of one inl run."""
    try:
        data = spice.read_wrdata(Path(folder) / "inl_points.txt", columns=2)
        if len(data) != points:
            raise RunError(f"{folder}/inl_points.txt: {len(data)} points, {points} expected")
        _, errors = inl.endpoint_inl(data[:, 0], data[:, 1])
    except (spice.SpiceError, ValueError) as problem:
        raise RunError(str(problem)) from None
    return data[:, 0], errors


def settle_traces(folder, band_mv=SETTLE_BAND_MV):
    """{direction: (ns from CLK rise, error in mV, settling ns, final V)} of one settle run."""
    folder = Path(folder)
    wave = folder / "settle_wave.txt"
    try:
        data = spice.read_wrdata(wave, columns=2)
        windows = settle.read_windows(wave)
        if not windows:
            edges = folder / "settle_edges.txt"
            if not edges.is_file():
                raise RunError(f"no direction lines in {wave} and no {edges}")
            windows = settle.read_windows(edges)
        if len(windows) != 2:
            raise RunError(f"{folder}: {len(windows)} directions, 2 expected")
        traces = {}
        for name, (start, end) in windows.items():
            time = settle.settle_time(data[:, 0], data[:, 1], start, band_mv * 1e-3, end=end)
            inside = (data[:, 0] > start) & (data[:, 0] < end)
            times = np.concatenate(([start], data[inside, 0], [end]))
            volts = np.interp(times, data[:, 0], data[:, 1])
            traces[name] = ((times - start) * 1e9, (volts - volts[-1]) * 1e3, time * 1e9, volts[-1])
    except (spice.SpiceError, ValueError) as problem:
        raise RunError(str(problem)) from None
    return traces


def noise_terms(folder):
    """Noise terms in uV that noise_post printed into post.log."""
    return read_printed(Path(folder) / "post.log", NOISE_TERMS)


_TRIMMED = re.compile(r"# trimmed at\s+(-?\d+) C, (\d+(?:\.\d+)?) V: ([-+]?\d+\.\d+) mV, .*")


def trimmed_points(path):
    """{(temp, vdd): trimmed offset in mV} of one offset sample's command.log."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"missing {path}")
    points, worst = {}, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("# trimmed at"):
            match = _TRIMMED.fullmatch(line.rstrip())
            if not match:
                raise RunError(f"{path}:{number}: cannot read {line.strip()!r}")
            point = (int(match[1]), float(match[2]))
            if point in points:
                raise RunError(f"{path}:{number}: {point[0]} C, {point[1]} V given twice")
            points[point] = float(match[3])
        elif line.startswith("trimmed_mv"):
            try:
                worst = float(line.split("=", 1)[1])
            except (IndexError, ValueError):
                raise RunError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    wanted = {(temp, vdd) for temp in TEMPS for vdd in SUPPLIES}
    if set(points) != wanted:
        missing = sorted(wanted - set(points))
        raise RunError(f"{path}: points {missing or sorted(set(points) - wanted)} missing or unexpected")
    if worst is None:
        raise RunError(f"{path}: no trimmed_mv")
    agree(max(abs(value) for value in points.values()), worst, 1e-4, f"{path}: largest trimmed offset")
    return points


TIMING_STEPS = {
    "write_high": "CLK high, write",
    "read_high": "CLK high, read",
    "write_low": "CLK low after a write",
    "read_low": "CLK low after a read",
    "setup": "pins stable before CLK rises",
    "hold": "pins held after CLK falls",
    "track_start": "ADC tracking starts after CLK rises",
    "track_end": "ADC holds before CLK falls",
}


def burst_current(folder):
    """(us from PD falling, VDD uA, VCM uA) of the sleep bench's burst table."""
    path = Path(folder) / "burst_current.txt"
    try:
        data = spice.read_wrdata(path, columns=3)
    except (spice.SpiceError, ValueError) as problem:
        raise RunError(str(problem)) from None
    if len(data) < 10 or np.any(np.diff(data[:, 0]) <= 0):
        raise RunError(f"{path}: {len(data)} rows, not a rising time column of at least 10")
    return data[:, 0], data[:, 1], data[:, 2]


def timing_cycles(readme):
    """Cycles of each step of the README's timing table (| Step | Minimum | Cycles |)."""
    path = Path(readme)
    if not path.is_file():
        raise RunError(f"missing {path}")
    cycles, inside = {}, False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not inside:
            inside = line.lstrip().startswith("|") and cells == ["Step", "Minimum", "Cycles"]
            continue
        if not line.lstrip().startswith("|"):
            break
        if set("".join(cells)) <= set("-: "):
            continue
        if len(cells) != 3 or not re.fullmatch(r"\d+", cells[2]):
            raise RunError(f"{path}:{number}: cannot read timing row {line.strip()!r}")
        step = re.sub(r"\s*\(.*\)$", "", cells[0])
        cycles[step] = int(cells[2])
    if not inside:
        raise RunError(f"{path}: no timing table (| Step | Minimum | Cycles |)")
    missing = [text for text in TIMING_STEPS.values() if text not in cycles]
    if missing:
        raise RunError(f"{path}: timing table has no row {', '.join(repr(text) for text in missing)}")
    return {key: cycles[text] for key, text in TIMING_STEPS.items()}


def spec_limit(row, bound, path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"missing {path}")
    for spec in tomllib.loads(path.read_text()).get("spec", []):
        if spec.get("name") == row:
            if bound not in spec:
                raise RunError(f"{path}: row {row} has no {bound}")
            return float(spec[bound])
    raise RunError(f"{path}: no row {row}")


def agree(found, recorded, tolerance, what):
    if abs(found - recorded) > tolerance:
        raise RunError(f"{what} is {found:.6g}, the run recorded {recorded:.6g}")


# ---------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------
def new_figure(title, caption, panels=1):
    figure, axes = plt.subplots(1, panels, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharey=panels > 1)
    figure.suptitle(title, fontsize=12, y=0.975)
    figure.text(0.5, 0.915, caption, ha="center", fontsize=8.5, color="0.3")
    return figure, axes


def save(figure, path):
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > 100_000:
        raise RunError(f"{path} is {size} bytes, more than 100 kB")
    print(f"wrote {path} ({size // 1024} kB)")


def source_caption(label, source):
    if source == "schematic":
        return f"{label}, schematic netlists"
    return f"{label}, {source}, other blocks schematic"


def plot_inl(run, label, values, path):
    limit = spec_limit("inl", "max")
    runs = row_values(values, "inl")
    folders = [bench_folder(run, CONFIG, "inl", value.where) for value in runs]
    figure, axis = new_figure("Write-read INL against the endpoint line, 17 points",
                              source_caption(label, source_of(folders)))
    for value, folder in zip(runs, folders):
        vin, errors = inl_errors(folder)
        agree(np.max(np.abs(errors)), value.value, 1e-4, f"INL at {value.where}")
        axis.plot(vin, errors, marker="o", markersize=3, linewidth=1.2,
                  label=f"{value.where}, {np.max(np.abs(errors)):.3f} mV")
    axis.axhline(0, color="0.6", linewidth=0.8)
    low, high = axis.get_ylim()
    axis.set_ylim(low - 0.45 * (high - low), high)
    axis.set_xlabel("input voltage (V)")
    axis.set_ylabel("error against the endpoint line (mV)")
    axis.grid(True, color="0.9")
    axis.legend(title=f"corner, largest |error| (limit {limit:g} mV)", fontsize=8, title_fontsize=8,
                loc="lower center", ncol=3)
    figure.subplots_adjust(top=0.86, bottom=0.11, left=0.1, right=0.97)
    save(figure, path)


def plot_settle(run, label, values, path):
    limit = spec_limit("settling", "max")
    runs = {value.where: value for value in row_values(values, "settling")}
    if "tt" not in runs:
        raise RunError("values.csv has no settling figure at tt")
    slowest = max(runs.values(), key=lambda value: value.value).where
    shown = ["tt"] + [slowest] * (slowest != "tt")
    folders = {where: bench_folder(run, CONFIG, "settle", where) for where in shown}
    figure, axis = new_figure(f"Read settling into 4 pF at tt and at the slowest corner, {slowest}",
                              source_caption(label, source_of(folders.values())))
    colors = {"tt": "tab:blue", slowest: "tab:red"}
    for where, folder in folders.items():
        traces = settle_traces(folder)
        agree(max(trace[2] for trace in traces.values()), runs[where].value, 0.01, f"settling at {where}")
        for (time, error, settled, final), style in zip(sorted(traces.values(), key=lambda trace: -trace[3]),
                                                        ("-", "--")):
            axis.plot(time, error, style, color=colors[where], linewidth=1.2,
                      label=f"{where}, {final:.1f} V read, {settled:.0f} ns")
            axis.plot([settled], [np.interp(settled, time, error)], "o", color=colors[where], markersize=4)
    axis.axhspan(-SETTLE_BAND_MV, SETTLE_BAND_MV, color="tab:green", alpha=0.12, linewidth=0)
    axis.axhline(SETTLE_BAND_MV, color="tab:green", linewidth=0.8)
    axis.axhline(-SETTLE_BAND_MV, color="tab:green", linewidth=0.8)
    axis.axvline(limit, color="k", linestyle=":", linewidth=1.2)
    axis.text(limit + 4, -1.85, f"{limit:g} ns limit", fontsize=8)
    axis.text(4, SETTLE_BAND_MV + 0.08, f"{SETTLE_BAND_MV:g} mV band", fontsize=8, color="tab:green")
    axis.set_xlim(0, limit + 100)
    axis.set_ylim(-2, 2)
    axis.set_xlabel("time from CLK rise (ns)")
    axis.set_ylabel("VOUT error (mV)")
    axis.grid(True, color="0.9")
    axis.legend(title="corner, value read, settling time", fontsize=8, title_fontsize=8, loc="upper right")
    figure.text(0.5, 0.015, "Each read follows a read of the opposite full scale, and starts off this scale "
                "at the reset level VCM.", ha="center", fontsize=8)
    figure.subplots_adjust(top=0.86, bottom=0.15, left=0.1, right=0.97)
    save(figure, path)


def plot_noise(run, label, values, path):
    limit = spec_limit("noise", "max")
    runs = row_values(values, "noise")
    folders = [bench_folder(run, CONFIG, "noise", value.where) for value in runs]
    figure, axis = new_figure("Input-referred noise of one write and read, estimate from .noise",
                              source_caption(label, source_of(folders)))
    names = ("kT/C sampling", "summing-node reset", "read", "total")
    width = 0.8 / len(runs)
    for index, (value, folder) in enumerate(zip(runs, folders)):
        terms = noise_terms(folder)
        agree(terms["total_uv"], value.value, 0.05, f"noise total at {value.where}")
        heights = [terms[name] for name in NOISE_TERMS]
        places = np.arange(len(names)) + (index - (len(runs) - 1) / 2) * width
        bars = axis.bar(places, heights, width * 0.92, label=describe_where(value.where))
        axis.bar_label(bars, fmt="%.1f", fontsize=8, padding=2)
    axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axis.text(len(names) - 0.5, limit + 3, f"total at most {limit:g} uV", ha="right", fontsize=8,
              color="tab:red")
    axis.set_xticks(np.arange(len(names)), names)
    axis.set_ylabel("input-referred rms noise (uV)")
    axis.set_ylim(0, limit * 1.2)
    axis.grid(True, axis="y", color="0.9")
    axis.set_axisbelow(True)
    axis.legend(title="corner", fontsize=8, title_fontsize=8, loc="upper left")
    figure.subplots_adjust(top=0.86, bottom=0.09, left=0.1, right=0.97)
    save(figure, path)


def plot_offset(run, label, values, path):
    limit = spec_limit("offset_trimmed", "max")
    runs = [value for value in row_values(values, "offset_trimmed") if value.where.split()[0] == "tt"]
    if not runs:
        raise RunError("values.csv has no offset_trimmed sample at tt")
    folders = [bench_folder(run, CONFIG, "offset", value.where) for value in runs]
    figure, axes = new_figure(f"Offset after the 27 C, 3.3 V trim, tt, {len(runs)} samples",
                              source_caption(label, source_of(folders)), panels=len(SUPPLIES))
    samples = []
    for value, folder in zip(runs, folders):
        points = trimmed_points(folder / "command.log")
        agree(max(abs(offset) for offset in points.values()), value.value, 1e-4,
              f"trimmed offset of {value.where}")
        samples.append(points)
    for axis, vdd in zip(axes, SUPPLIES):
        for points in samples:
            axis.plot(TEMPS, [points[(temp, vdd)] for temp in TEMPS], marker="o", markersize=2.5,
                      linewidth=0.8, color="tab:blue", alpha=0.55)
        for sign in (1, -1):
            axis.axhline(sign * limit, color="tab:red", linestyle="--", linewidth=1)
        axis.axhline(0, color="0.6", linewidth=0.8)
        axis.set_title(f"VDD {vdd:.1f} V", fontsize=10)
        axis.set_xticks(TEMPS)
        axis.set_xlabel("temperature (C)")
        axis.grid(True, color="0.9")
    axes[0].set_ylabel("offset after trim (mV)")
    axes[0].set_ylim(-1.8 * limit / 1.5, 1.8 * limit / 1.5)
    axes[-1].text(TEMPS[-1], limit + 0.06, f"limit +/-{limit:g} mV", ha="right", fontsize=8, color="tab:red")
    figure.text(0.5, 0.015, "One line a mismatch sample, read path of cell 0, code found at 27 C and 3.3 V.",
                ha="center", fontsize=8)
    figure.subplots_adjust(top=0.8, bottom=0.16, left=0.09, right=0.98, wspace=0.08)
    save(figure, path)


# ---------------------------------------------------------------------
# timing diagram
# ---------------------------------------------------------------------
def plot_burst(run, label, values, path, vdd=3.3, vcm=1.2):
    runs = [value for value in row_values(values, "burst_energy") if value.where == "tt"]
    if len(runs) != 1:
        raise RunError(f"values.csv has {len(runs)} burst_energy figures at tt, one expected")
    folder = bench_folder(run, CONFIG, "sleep", "tt")
    time, vdd_ua, vcm_ua = burst_current(folder)
    step = np.median(np.diff(time))
    energy_nj = float(np.sum(vdd * vdd_ua + vcm * vcm_ua) * step * 1e-3)
    agree(energy_nj, runs[0].value, 0.03 * runs[0].value, "burst energy from the current table")
    figure, axis = new_figure("Supply current through one burst at 3.3 V, tt",
                              source_caption(label, source_of([folder])))
    axis.step(time, vdd_ua, where="post", color="tab:blue", linewidth=1.2, label="VDD")
    axis.step(time, vcm_ua, where="post", color="tab:orange", linewidth=1.2, label="VCM")
    axis.text(0.98, 0.55, f"{runs[0].value:.1f} nJ from PD falling until the sleep current",
              transform=axis.transAxes, ha="right", va="center", fontsize=9)
    axis.set_xlabel("time from PD falling (us)")
    axis.set_ylabel("current drawn, 0.1 us averages (uA)")
    axis.grid(True, color="0.9")
    axis.legend(fontsize=8, loc="center right")
    figure.text(0.5, 0.015, "A write as PD falls, four reads after the wake count, then PD high until the "
                "current is back at the sleep current.", ha="center", fontsize=8)
    figure.subplots_adjust(top=0.86, bottom=0.15, left=0.1, right=0.97)
    save(figure, path)


def access_edges(cycles, lead=2, gap=3):
    """Cycle of every edge of one write and, gap idle cycles later, one read."""
    write_set = lead
    write_rise = write_set + cycles["setup"]
    write_fall = write_rise + cycles["write_high"]
    write_next = write_fall + cycles["write_low"]
    read_set = write_next - cycles["setup"] + gap
    read_rise = read_set + cycles["setup"]
    read_fall = read_rise + cycles["read_high"]
    read_next = read_fall + cycles["read_low"]
    return {
        "write_set": write_set, "write_rise": write_rise, "write_fall": write_fall,
        "write_release": write_fall + cycles["hold"], "write_next": write_next,
        "read_set": read_set, "read_rise": read_rise, "read_fall": read_fall,
        "read_release": read_fall + cycles["hold"], "read_next": read_next,
        "track_on": read_rise + cycles["track_start"], "track_off": read_fall - cycles["track_end"],
        "end": read_next + 3,
    }


ROW_PITCH = 1.6


def plot_timing(cycles, path, source):
    edges = access_edges(cycles)
    end = edges["end"]
    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    figure.suptitle(f"One write and one read at the minimum timing, {CYCLE_NS} ns cycles", fontsize=12, y=0.975)
    figure.text(0.5, 0.915, f"Drawn from the timing table of {source}, not from a simulation", ha="center",
                fontsize=8.5, color="0.3")

    def base(row):
        return -row * ROW_PITCH

    def pulses(row, spans, color="k"):
        times, levels = [0], [base(row)]
        for start, stop in spans:
            times += [start, start, stop, stop]
            levels += [base(row), base(row) + 1, base(row) + 1, base(row)]
        times.append(end)
        levels.append(base(row))
        axis.plot(times, levels, color=color, linewidth=1.4)

    def bus(row, spans):
        middle, slope = base(row) + 0.5, 0.3
        axis.plot([0, end], [middle, middle], color="0.6", linewidth=1)
        for start, stop, text in spans:
            xs = [start, start + slope, stop - slope, stop, stop - slope, start + slope, start]
            ys = [middle, middle + 0.5, middle + 0.5, middle, middle - 0.5, middle - 0.5, middle]
            axis.fill(xs, ys, color="0.93")
            axis.plot(xs, ys, color="k", linewidth=1.2)
            axis.text((start + stop) / 2, middle, text, ha="center", va="center", fontsize=8)

    def span(x0, x1, y, text):
        axis.annotate("", xy=(x0, y), xytext=(x1, y),
                      arrowprops={"arrowstyle": "<->", "linewidth": 0.8, "shrinkA": 0, "shrinkB": 0})
        axis.text((x0 + x1) / 2, y + 0.1, text, ha="center", va="bottom", fontsize=7.5)

    def short(x0, x1, y, text, left):
        axis.annotate("", xy=(x0, y), xytext=(x1, y),
                      arrowprops={"arrowstyle": "<->", "linewidth": 0.8, "shrinkA": 0, "shrinkB": 0,
                                  "mutation_scale": 6})
        axis.text(x0 - 0.4 if left else x1 + 0.4, y, text, ha="right" if left else "left", va="center",
                  fontsize=7.5)

    rows = ["CLK", "WR", "RD", "D, C", "ADC track", "busy"]
    pulses(0, [(edges["write_rise"], edges["write_fall"]), (edges["read_rise"], edges["read_fall"])])
    pulses(1, [(edges["write_set"], edges["write_release"])])
    pulses(2, [(edges["read_set"], edges["read_release"])])
    bus(3, [(edges["write_set"], edges["write_release"], "row"),
            (edges["read_set"], edges["read_release"], "row, channel")])
    pulses(4, [(edges["track_on"], edges["track_off"])], color="tab:blue")
    pulses(5, [(edges["write_set"], edges["write_next"] - cycles["setup"]),
               (edges["read_set"], edges["read_next"] - cycles["setup"])], color="tab:purple")

    # CLK times
    top = 1.3
    span(edges["write_rise"], edges["write_fall"], top, f"{cycles['write_high']} high, write")
    span(edges["write_fall"], edges["write_next"], top, f"{cycles['write_low']} low")
    span(edges["read_rise"], edges["read_fall"], top, f"{cycles['read_high']} high, read")
    span(edges["read_fall"], edges["read_next"], top, f"{cycles['read_low']} low, reset")
    for x in (edges["write_next"], edges["read_next"]):
        axis.plot([x, x], [base(0) - 0.1, top], color="0.5", linestyle=":", linewidth=0.9)

    # pin and ADC times, marked on the read
    pins = base(2) + 1.3
    short(edges["read_set"], edges["read_rise"], pins, f"setup {cycles['setup']}", left=True)
    short(edges["read_fall"], edges["read_release"], pins, f"hold {cycles['hold']}", left=False)
    track = base(4) + 1.3
    short(edges["read_rise"], edges["track_on"], track, f"{cycles['track_start']} after rise", left=True)
    short(edges["track_off"], edges["read_fall"], track, f"{cycles['track_end']} before fall", left=False)
    for x in (edges["read_rise"], edges["read_fall"]):
        axis.plot([x, x], [track - 0.2, base(0)], color="0.75", linestyle=":", linewidth=0.8)

    axis.set_yticks([base(row) + 0.5 for row in range(len(rows))], rows)
    axis.set_xticks(range(0, end + 1, 5))
    axis.set_xticks(range(0, end + 1), minor=True)
    axis.set_xlim(0, end)
    axis.set_ylim(base(len(rows) - 1) - 0.4, top + 0.7)
    axis.set_xlabel(f"cycles of {CYCLE_NS} ns")
    axis.grid(True, axis="x", which="major", color="0.88")
    axis.tick_params(axis="y", length=0)
    for side in ("top", "right", "left"):
        axis.spines[side].set_visible(False)
    figure.subplots_adjust(top=0.86, bottom=0.1, left=0.12, right=0.98)
    save(figure, path)


# ---------------------------------------------------------------------
# main
# ---------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from a signoff run folder.")
    parser.add_argument("--run", default="build/signoff", help="signoff run folder, one subfolder a configuration")
    parser.add_argument("--commit", help="commit the run was made of, when its clone is gone")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for the PNGs")
    parser.add_argument("--readme", default=str(ROOT / "README.md"), help="file with the timing table")
    args = parser.parse_args()

    try:
        run = Path(args.run)
        if not run.is_dir():
            raise RunError(f"no run folder {run}")
        label = run_label(run, args.commit)
        values = read_values(run / CONFIG / "spec" / "values.csv")
        doc = Path(args.doc)
        plot_inl(run, label, values, doc / "plot_inl.png")
        plot_settle(run, label, values, doc / "plot_settle.png")
        plot_noise(run, label, values, doc / "plot_noise.png")
        plot_offset(run, label, values, doc / "plot_offset.png")
        plot_burst(run, label, values, doc / "plot_burst.png")
        plot_timing(timing_cycles(args.readme), doc / "plot_timing.png", Path(args.readme).name)
    except (RunError, OSError) as problem:
        print(f"plots failed: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

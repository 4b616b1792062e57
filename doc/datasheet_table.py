#!/usr/bin/env python3
# =====================================================================
# datasheet_table.py   characteristics tables from a signoff run
# =====================================================================
import argparse
import fnmatch
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from tsb.runfolder import (RunError, bench_folder, describe_where, read_pending, read_values,  # noqa: E402
                           run_label, short_reason, source_of)

ROOT = Path(__file__).resolve().parents[1]
WHOLE = "tyresamplebank"

# parameter and condition of every row; a row missing here stops the table
WORDING = {
    "function_tt": ("Pattern errors", "16 values written and read back (error above 5 mV), and 2 cells read "
                    "16 times (drift above 1 mV)"),
    "function": ("Pattern errors", "the same pattern"),
    "function_cosim": ("Pattern errors, sequencer in the loop", "16 values written and read back (error above "
                       "5 mV), every pin and the ADC window from tsb_seq through d_cosim"),
    "noise": ("Input-referred noise of one write and read", "kT/C, summing-node reset and read noise, "
              "estimate from .noise"),
    "offset_trimmed": ("Offset after trim", "trimmed at 27 C and 3.3 V, then at -40, 27 and 125 C and 3.0, 3.3 "
                       "and 3.6 V, pedestal included"),
    "offset_untrimmed": ("Offset before trim", "27 C and 3.3 V, pedestal included"),
    "inl": ("Write-read INL, endpoint fit", "17 points from 0.5 to 2.5 V, 1 kOhm source, 200 ns acquisition"),
    "settling": ("Read settling time", "full-scale read to 0.5 mV into 4 pF from CLK rise, after the opposite "
                 "full scale"),
    "droop": ("Droop", "100 us hold, worst input-line state"),
    "phase_margin": ("Phase margin", "reset loop, and flip-around read loop with 4 pF"),
    "startup": ("Bias start-up time", "to 2% after the supply reaches 90%, 1 us and 100 us ramps"),
    "power": ("Supply power while reading", "continuous reads, bias, clocks and drivers included"),
    "model_agreement": ("Error model against transistors", "17 INL points, model parameters from block runs"),
    "model_snr": ("Error model SNR", "stored full-scale sine bursts"),
    "trim_residual": ("Offset left by the trim procedure", "27 C and 3.3 V"),
    "seq_bench": ("Sequencer bench failures", "self-checking bench against its reference model"),
    "seq_reset": ("Sequencer outputs unknown after reset", "Icarus"),
    "seq_period": ("Sequencer clock period", "routed, kit's slow and fast Liberty corners"),
    "seq_setup": ("Sequencer setup slack", "routed, slow and fast corners, 5% derate"),
    "seq_hold": ("Sequencer hold slack", "routed, slow and fast corners, 5% derate"),
    "seq_violations": ("Sequencer routing and DRC violations", "routed"),
    "select_unaddressed_n": ("Unaddressed nMOS switch gate", "pins toggled at CLK fall -1, 0 and +1 ns"),
    "select_unaddressed_p": ("Unaddressed pMOS switch gate, dip below VDD", "pins toggled at CLK fall -1, 0 "
                             "and +1 ns"),
    "select_t_no": ("Non-overlap of ZR and the access switches", "at the switch gates"),
    "select_t_bp": ("Bottom-plate delay", "top-plate switch open to bottom-plate switch open"),
    "select_closing": ("CLK fall to ZR closed", "after a read"),
    "trim_step_drift": ("Trim LSB change over temperature", "codes +1, -1, +15 and -15 at -40 and 125 C "
                        "against 27 C"),
    "trim_lsb": ("Trim LSB, input-referred", "27 C"),
    "trim_range_up": ("Trim range, positive", "largest positive code, 27 C"),
    "trim_range_down": ("Trim range, negative", "largest negative code, 27 C"),
    "amp_gain": ("Read amplifier gain", "OUT from 1.2 V to 0.5 V and to 2.5 V, lower of the two"),
    "array_out_cap": ("OUT bus capacitance", "every switch open"),
    "array_sum_cap": ("SUM bus capacitance", "every switch open, amplifier input aside"),
    "array_feedback_cap": ("Array feedback capacitance outside the cell", "cell 0 selected, OUT to SUM at "
                           "100 kHz, the cell's own plate pair taken out"),
    "amp_feedback_cap": ("Amplifier feedback capacitance", "OUT to SUM at 100 kHz, first stage held at its "
                         "operating point, ZR open"),
    "supply_step": ("Read change from a supply step", "VSS, then VDD, stepped 10 mV through 1 Ohm during a "
                    "read, that read and the cell's next read"),
}

# rows that no run has measured yet, by their figure's bench
PLANNED_SOURCE = {"model": "model", "seq_bench": "RTL", "seq_flow": "routed layout", "function_cosim": "RTL"}

# benches whose figure is not a transistor netlist's alone
LOGIC_SOURCE = {"seq_bench": "RTL in Icarus", "seq_flow": "routed layout, kit's standard cells"}
MODEL_SOURCE = {"model_agreement": "model against {}", "model_snr": "model, parameters from {}"}


# ---------------------------------------------------------------------
# configurations
# ---------------------------------------------------------------------
def load_config(path, root):
    """(corners, spec rows) of a configuration and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"missing {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise RunError(f"{path}: {problem}") from None
    corners, specs = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_specs = load_config(Path(root) / name, root)
        corners += more_corners
        specs += more_specs
    corners += data.get("corner", [])
    specs += data.get("spec", [])
    for spec in specs:
        if "name" not in spec or "figure" not in spec or "." not in spec["figure"]:
            raise RunError(f"{path}: a spec row without a name or a BENCH.NAME figure")
    return corners, specs


def configurations(root):
    paths = sorted(path for path in (Path(root) / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not paths:
        raise RunError(f"no configurations in {Path(root) / 'signoff'}")
    configs = {path.stem: load_config(path, root) for path in paths}
    order = [WHOLE] * (WHOLE in configs) + sorted(name for name in configs if name != WHOLE)
    return {name: configs[name] for name in order}


def corner_table(configs):
    """Every corner once, checked for equal definitions across configurations."""
    seen = {}
    for name, (corners, _) in configs.items():
        for corner in corners:
            known = seen.setdefault(corner["name"], corner)
            if known != corner:
                raise RunError(f"corner {corner['name']} of {name} differs from another configuration's")
    return list(seen.values())


# ---------------------------------------------------------------------
# one row
# ---------------------------------------------------------------------
def worst(values, low=None, high=None):
    """(worst value, every place it is found) by the limits given."""
    if not values:
        raise RunError("no values")
    if low is not None and high is not None:
        def badness(value): return -min(value.value - low, high - value.value)
    elif high is not None:
        def badness(value): return value.value
    elif low is not None:
        def badness(value): return -value.value
    else:
        def badness(value): return abs(value.value)
    found = max(badness(value) for value in values)
    places = [value for value in values if badness(value) == found]
    return places[0].value, [value.where for value in places]


def meets(values, low=None, high=None):
    return all((low is None or value.value >= low) and (high is None or value.value <= high) for value in values)


def number(value):
    text = f"{value:.4g}"
    return text if "e" not in text else f"{value:.3e}"


COUNTS = ("errors", "failures", "violations", "outputs")


def with_unit(text, unit):
    if not unit:
        return text
    if unit in COUNTS and text == "1":
        unit = unit[:-1]
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}"


FIGURE_UNITS = {"mv": "mV", "uv": "uV", "ns": "ns", "us": "us", "mw": "mW", "db": "dB", "deg": "deg"}


def unit_of(spec):
    """The row's unit, else the one its figure's name ends in (offset.untrimmed_mv)."""
    if spec.get("unit"):
        return spec["unit"]
    return FIGURE_UNITS.get(spec["figure"].rsplit("_", 1)[-1].lower(), "")


def limit_text(spec):
    unit = unit_of(spec)
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return with_unit(f"{number(low)} to {number(high)}", unit)
    if high is not None:
        return "at most " + with_unit(number(high), unit)
    if low is not None:
        return "at least " + with_unit(number(low), unit)
    return "none, printed"


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def corner_text(spec, config_corners, all_corners):
    corners = spec.get("corners", config_corners)
    text = "every corner" if list(corners) == list(all_corners) else listing(corners)
    units = {"temp": "C", "vdd": "V"}
    for key, value in spec.get("at", {}).items():
        values = value if isinstance(value, list) else [value]
        if key in units:
            text += " at " + listing(f"{item:g}" for item in values) + f" {units[key]}"
        else:
            text += f" at {key} " + listing(str(item) for item in values)
    if "samples" in spec:
        text += f", {spec['samples']} samples" + " each" * (len(corners) > 1)
    return text


def where_text(places):
    shown = [describe_where(place) for place in places]
    return listing(shown) if len(shown) <= 5 else f"{len(shown)} places"


def pending_reason(pending, config, row):
    for key, reason in pending.items():
        if fnmatch.fnmatchcase(f"{config}:spec:{row}", key):
            return short_reason(reason)
    return None


def table_row(run, config, spec, values, pending, config_corners, all_corners):
    name = spec["name"]
    if name not in WORDING:
        raise RunError(f"row {name} of {config} has no wording in {Path(__file__).name}")
    parameter, condition = WORDING[name]
    bench = spec["figure"].split(".")[0]
    low, high = spec.get("min"), spec.get("max")
    unit = unit_of(spec)
    mine = [value for value in values if value.row == name]
    reason = pending_reason(pending, config, name)

    if mine:
        value, places = worst(mine, low, high)
        figure = f"{with_unit(number(value), unit)} at {where_text(places)}"
        source = LOGIC_SOURCE.get(bench) or source_of(bench_folder(run, config, bench, value.where) for value in mine)
        source = MODEL_SOURCE.get(name, "{}").format(source)
    else:
        if reason is None and not spec.get("stretch"):
            raise RunError(f"row {name} of {config} has no value in the run and no line in signoff/pending")
        figure = "not run"
        source = PLANNED_SOURCE.get(bench, "not run")
    if name == "function_cosim":
        source += ", tsb_seq RTL"

    if reason is not None:
        status = f"pending ({reason})"
    elif not mine:
        status = "stretch, not run"
    elif low is None and high is None:
        status = "printed" if not spec.get("stretch") else "stretch, printed"
    else:
        status = "met" if meets(mine, low, high) else "missed"
        status = f"stretch, {status}" if spec.get("stretch") else status
    return [parameter, condition, corner_text(spec, config_corners, all_corners), limit_text(spec), figure,
            source, status]


# ---------------------------------------------------------------------
# rst
# ---------------------------------------------------------------------
def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(str(width) for width in widths), ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


HEADER = ["Parameter", "Condition", "Corners", "Limit", "Worst, where", "Source", "Status"]
WIDTHS = [16, 26, 12, 10, 14, 11, 13]
PENDING_PART = ", and signoff/pending"
STATUS_AGAIN = ", the statuses written again from signoff/pending by make datasheet-status"


def first_line(command, label, again=""):
    """The comment that opens the table; restatus reads the label back from it."""
    return (f".. Generated by {command} (doc/datasheet_table.py) from the {label}{PENDING_PART}{again}. "
            "Edit the generator, not this file.")


def build(run, root, label, command):
    configs = configurations(root)
    pending = read_pending(Path(root) / "signoff" / "pending")
    corners = corner_table(configs)
    all_corners = [corner["name"] for corner in corners]

    lines = [first_line(command, label), "", "The corners of the runs are listed below.", ""]
    rows = []
    for corner in corners:
        passives = corner.get("res")
        rows.append([corner["name"], corner.get("process", ""), f"{corner['vdd']:.1f} V", f"{corner['temp']:g} C",
                     f"{passives} resistors and capacitors" if passives else "typical"])
    lines += list_table(["Corner", "Process", "Supply", "Temperature", "Passives"], rows, [10, 10, 10, 12, 30])

    for title, names in (("The rows of the specification are listed below.", [WHOLE]),
                         ("The block checks of the project are listed below.", [n for n in configs if n != WHOLE])):
        rows = []
        for config in names:
            if config not in configs:
                continue
            config_corners = [corner["name"] for corner in configs[config][0]]
            values = read_values(Path(run) / config / "spec" / "values.csv")
            for spec in configs[config][1]:
                rows.append(table_row(run, config, spec, values, pending, config_corners, all_corners))
        if rows:
            lines += [title, ""] + list_table(HEADER, rows, WIDTHS)
    return "\n".join(lines).rstrip() + "\n"


# ---------------------------------------------------------------------
# statuses again, from signoff/pending alone
# ---------------------------------------------------------------------
SECTIONS = {"The rows of the specification are listed below.": True,
            "The block checks of the project are listed below.": False}


def label_of(line):
    """The run's label in a first line that make datasheet wrote, else None."""
    lead = first_line("make datasheet", "").split(PENDING_PART)[0]
    if not line.startswith(lead) or PENDING_PART not in line:
        return None
    return line[len(lead):].split(PENDING_PART)[0] or None


def rows_in_order(configs, whole):
    """(configuration, row) of the specification's table (whole) or the block
    checks' table, in the order that build writes them."""
    names = [WHOLE] if whole else [name for name in configs if name != WHOLE]
    return [(config, spec["name"]) for config in names if config in configs for spec in configs[config][1]]


def next_row(order, cursor, parameter, condition):
    """Index in order of the first row at or after cursor whose wording is the
    table row's. Rows added since the run are passed over; the same wording
    in two configurations is told apart by the order."""
    for index in range(cursor, len(order)):
        if WORDING.get(order[index][1]) == (parameter, condition):
            return index
    raise RunError(f"table row '{parameter}' ({condition}) matches no row of signoff/ in the table's order")


def restatus(text, root):
    """The table text again, every figure kept, with each row's status taken
    from signoff/pending as it stands: for a table whose run folder is gone.
    A row that was pending and no longer has a line needs its run."""
    lines = text.splitlines()
    label = label_of(lines[0]) if lines else None
    if label is None:
        raise RunError("not a table written by make datasheet: its first line names no run")
    configs = configurations(root)
    pending = read_pending(Path(root) / "signoff" / "pending")
    lines[0] = first_line("make datasheet", label, STATUS_AGAIN)

    def new_status(at):
        """Status line of one row, from the line numbers of its cells."""
        cells = [lines[number][7:] for number in at]
        if len(cells) != len(HEADER):
            raise RunError(f"table row at line {at[0] + 1} has {len(cells)} cells, not {len(HEADER)}")
        if cells == HEADER:
            return None
        found = next_row(order[whole], cursor[whole], cells[0], cells[1])
        cursor[whole] = found + 1
        config, name = order[whole][found]
        reason = pending_reason(pending, config, name)
        if reason is not None:
            return f"     - pending ({reason})"
        if cells[-1].startswith("pending"):
            raise RunError(f"row {name} of {config} is pending in the table and has no line in "
                           "signoff/pending: its status needs a run (make datasheet)")
        return lines[at[-1]]

    order = {whole: rows_in_order(configs, whole) for whole in (True, False)}
    cursor = {True: 0, False: 0}
    whole, row, rows = None, None, 0
    for index, line in enumerate(lines + [""]):
        if row is not None and not line.startswith("     - "):
            status = new_status(row)
            if status is not None:
                lines[row[-1]], rows = status, rows + 1
            row = None
        if line in SECTIONS:
            whole = SECTIONS[line]
        elif line.startswith("   * - ") and whole is not None:
            row = [index]
        elif line.startswith("     - ") and row is not None:
            row.append(index)
    if rows == 0:
        raise RunError("no rows of the specification or the block checks in the table")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Characteristics tables of the datasheet from a signoff run.")
    parser.add_argument("--run", default="build/signoff", help="signoff run folder, one subfolder a configuration")
    parser.add_argument("--commit", help="commit the run was made of, when its clone is gone")
    parser.add_argument("--root", default=str(ROOT), help="project folder with signoff/")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet_table.rst"), help="rst file to write")
    parser.add_argument("--status-only", action="store_true",
                        help="keep the figures of the table in --out and write its statuses again from "
                        "signoff/pending, with no run folder")
    args = parser.parse_args()

    try:
        if args.status_only:
            out = Path(args.out)
            if not out.is_file():
                raise RunError(f"missing {out}")
            text = restatus(out.read_text(), args.root)
            out.write_text(text)
            print(f"wrote {args.out}")
            return
        run = Path(args.run)
        if not run.is_dir():
            raise RunError(f"no run folder {run}")
        text = build(run, args.root, run_label(run, args.commit), "make datasheet")
        Path(args.out).write_text(text)
    except (RunError, OSError) as problem:
        print(f"datasheet_table failed: {problem}", file=sys.stderr)
        sys.exit(1)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()

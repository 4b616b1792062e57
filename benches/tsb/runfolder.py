# =====================================================================
# tsb/runfolder.py   figures and netlists of a signoff run folder
# =====================================================================
import csv
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path


class RunError(ValueError):
    pass


# ---------------------------------------------------------------------
# values.csv
# ---------------------------------------------------------------------
HEADER = ["row", "where", "value", "unit", "netlist"]


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """Every line of a spec/values.csv, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"missing {path}")
    lines = list(csv.reader(path.read_text(errors="replace").splitlines()))
    if not lines or [field.strip() for field in lines[0]] != HEADER:
        raise RunError(f"{path}:1: header is not '{','.join(HEADER)}'")

    values, seen = [], set()
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise RunError(f"{path}:{number}: {len(fields)} fields, {len(HEADER)} expected")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        if not re.fullmatch(r"[A-Za-z]\w*", row) or not where:
            raise RunError(f"{path}:{number}: no row name and place in {','.join(fields)!r}")
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {row} at {where} is {value}")
        if (row, where) in seen:
            raise RunError(f"{path}:{number}: {row} at {where} given twice")
        seen.add((row, where))
        values.append(Value(row, where, value, unit, netlist))
    if not values:
        raise RunError(f"{path}: no values")
    return values


def row_values(values, row, path="values.csv"):
    found = [value for value in values if value.row == row]
    if not found:
        raise RunError(f"{path}: no values of row {row}")
    return found


# ---------------------------------------------------------------------
# run folders of one bench
# ---------------------------------------------------------------------
def where_folder(where):
    """Folder of a values.csv place: 'ff temp=125' is ff_temp_125."""
    return re.sub(r"[ =]+", "_", where.strip())


def bench_folder(run, config, bench, where):
    folder = Path(run) / config / "spec" / bench / where_folder(where)
    if not folder.is_dir():
        raise RunError(f"missing run folder {folder}")
    return folder


def describe_where(where):
    """'ff temp=125' as 'ff, 125 C', 'tt sample 8' as 'tt, sample 8'."""
    words = where.split()
    parts = [words[0]]
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            parts.append(f"sample {rest.pop(0)}")
        elif word.startswith("temp="):
            parts.append(f"{word[5:]} C")
        elif word.startswith("vdd="):
            parts.append(f"{word[4:]} V")
        else:
            parts.append(word)
    return ", ".join(parts)


# ---------------------------------------------------------------------
# netlist source
# ---------------------------------------------------------------------
BLOCK_NAMES = {"tsb_array": "array", "tsb_readamp": "read amplifier"}
_EXTRACTED = re.compile(r"\*\s+(\w+), extracted by \w+\s*")


def extracted_blocks(folder):
    """Blocks that cells.spice of a run folder holds as extracted layout."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise RunError(f"missing {path}")
    text = path.read_text(errors="replace")
    if not text.startswith("* The cells of bench"):
        raise RunError(f"{path}:1: not the cells file of a bench")
    defined = set(re.findall(r"^\.subckt\s+(\w+)", text, re.M | re.I))
    blocks = []
    for line in text.splitlines():
        match = _EXTRACTED.fullmatch(line)
        if match:
            if match[1] not in defined:
                raise RunError(f"{path}: {match[1]} is named extracted but not defined")
            blocks.append(match[1])
    return blocks


def source_text(blocks):
    if not blocks:
        return "schematic"
    order = list(BLOCK_NAMES)
    ranked = sorted(set(blocks), key=lambda block: (order.index(block) if block in order else len(order), block))
    names = [BLOCK_NAMES.get(block, block) for block in ranked]
    return "extracted " + " and ".join(names)


def source_of(folders):
    """One source text for the run folders of a row or a plot."""
    found = {source_text(extracted_blocks(folder)) for folder in folders}
    if len(found) != 1:
        raise RunError(f"runs differ in their netlists: {', '.join(sorted(found)) or 'no runs'}")
    return found.pop()


# ---------------------------------------------------------------------
# printed figures of a log
# ---------------------------------------------------------------------
_PRINTED = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")


def read_printed(path, names):
    """{name: value} of 'name = number' lines; comments start with #."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"missing {path}")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _PRINTED.fullmatch(line)
        if not match:
            raise RunError(f"{path}:{number}: cannot read {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise RunError(f"{path}:{number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {match[1]} is {value}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


# ---------------------------------------------------------------------
# open items
# ---------------------------------------------------------------------
_KEY = re.compile(r"[\w.*-]+(?::[\w.*/-]+)*")


def read_pending(path):
    """{key: reason} of signoff/pending."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"missing {path}")
    items = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2 or not _KEY.fullmatch(parts[0]):
            raise RunError(f"{path}:{number}: not 'key reason': {text!r}")
        if parts[0] in items:
            raise RunError(f"{path}:{number}: {parts[0]} given twice")
        items[parts[0]] = parts[1].strip()
    return items


def short_reason(reason):
    """First clause of a pending reason, without its parentheses. A colon or
    semicolon inside parentheses does not end the clause."""
    depth, end = 0, len(reason)
    for index, char in enumerate(reason):
        if char == "(":
            depth += 1
        elif char == ")":
            depth = max(depth - 1, 0)
        elif char in ":;" and depth == 0 and reason[index + 1:index + 2].isspace():
            end = index
            break
    clause, before = reason[:end], None
    while clause != before:
        before, clause = clause, re.sub(r"\s*\([^()]*\)", "", clause)
    return " ".join(clause.split()).rstrip(".,")


# ---------------------------------------------------------------------
# which run
# ---------------------------------------------------------------------
def recorded_clone(run):
    """Project folder that a run's command lines start in, if it still exists."""
    for path in sorted(Path(run).glob("*/spec/*/*/*.cmd")):
        match = re.match(r"cd\s+(\S+)\s+&&", path.read_text(errors="replace"))
        if match and Path(match[1]).is_dir():
            return Path(match[1])
    return None


def run_label(run, commit=None):
    if commit:
        if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
            raise RunError(f"commit {commit!r} is not a git hash")
        return f"signoff run, commit {commit}"
    clone = recorded_clone(run)
    if clone is not None:
        done = subprocess.run(["git", "-C", str(clone), "rev-parse", "--short", "HEAD"],
                              stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
        if done.returncode == 0 and done.stdout.strip():
            return f"signoff run, commit {done.stdout.strip()}"
    return f"signoff run in {run}"

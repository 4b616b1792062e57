#=====================================================================
# model/parameters.py   block-run parameters of the error model
#=====================================================================
import json
import math
from dataclasses import dataclass
from pathlib import Path

TEMPS    = (-40.0, 27.0, 125.0)
SUPPLIES = (3.0, 3.3, 3.6)
PAIRS    = tuple((temp, vdd) for temp in TEMPS for vdd in SUPPLIES)

CORNER_KEYS = {
    "corner":        str,
    "source":        str,
    "temp":          float,
    "vdd":           float,
    "vcm":           float,
    "cell_f":        float,
    "sum_f":         float,
    "feedback_f":    float,
    "gain":          dict,
    "vos_mv":        float,
    "pedestal_mv":   float,
    "lsb_mv":        float,
    "leak_a":        float,
    "read_shift_mv": float,
    "noise_uv":      dict,
}
OPTIONAL_KEYS = {"grid": list, "mismatch": list}
GAIN_KEYS     = {"vout": list, "db": list}
NOISE_KEYS    = {"ktc": float, "reset": float, "read": float}
GRID_KEYS     = {"temp": float, "vdd": float, "vos_mv": float, "pedestal_mv": float, "lsb_mv": float}
SAMPLE_KEYS   = {"temp": float, "vdd": float, "vos_mv": float, "lsb_mv": float}


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Terms:
    """Offset terms at one temperature and supply, in mV."""
    vos_mv: float
    pedestal_mv: float
    lsb_mv: float


@dataclass(frozen=True)
class Parameters:
    corner: str
    source: str
    temp: float
    vdd: float
    vcm: float
    cell_f: float
    sum_f: float
    feedback_f: float
    gain_vout: tuple
    gain_db: tuple
    vos_mv: float
    pedestal_mv: float
    lsb_mv: float
    leak_a: float
    read_shift_mv: float
    noise_ktc_uv: float
    noise_reset_uv: float
    noise_read_uv: float
    grid: dict = None
    mismatch: tuple = None


def pair(temp, vdd):
    """Key of a temperature and supply, exact to a microvolt and a microdegree."""
    return (round(float(temp), 6), round(float(vdd), 6))


# ---------------------------------------------------------------------
# checks
# ---------------------------------------------------------------------
def checked(value, kind, where):
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"{where} is {value!r}, not a number")
        if not math.isfinite(value):
            raise ModelError(f"{where} is {value}, not a finite number")
        return float(value)
    if not isinstance(value, kind):
        raise ModelError(f"{where} is {type(value).__name__}, not {kind.__name__}")
    return value


def fields(table, keys, where, optional=None):
    """The keys of a JSON object, each checked against its type."""
    optional = optional or {}
    prefix = f"{where}." if where else ""
    if not isinstance(table, dict):
        raise ModelError(f"{where or 'the file'} is {type(table).__name__}, not an object")
    unknown = sorted(set(table) - set(keys) - set(optional))
    if unknown:
        raise ModelError(f"unknown key {prefix}{unknown[0]}")
    found = {}
    for key, kind in keys.items():
        if key not in table:
            raise ModelError(f"no key {prefix}{key}")
        found[key] = checked(table[key], kind, prefix + key)
    for key, kind in optional.items():
        found[key] = checked(table[key], kind, prefix + key) if key in table else None
    return found


def positive(value, where):
    if value <= 0:
        raise ModelError(f"{where} is {value:g}, not positive")
    return value


def numbers(values, where):
    return tuple(checked(value, float, f"{where}[{index}]") for index, value in enumerate(values))


# ---------------------------------------------------------------------
# tables
# ---------------------------------------------------------------------
def gain_table(table):
    gain = fields(table, GAIN_KEYS, "gain")
    vout = numbers(gain["vout"], "gain.vout")
    db = numbers(gain["db"], "gain.db")
    if len(vout) != len(db):
        raise ModelError(f"gain.vout has {len(vout)} points and gain.db {len(db)}")
    if not vout:
        raise ModelError("gain.vout is empty")
    if any(high <= low for low, high in zip(vout, vout[1:])):
        raise ModelError("gain.vout does not increase")
    return vout, db


def grid_table(entries):
    grid = {}
    for index, entry in enumerate(entries):
        where = f"grid[{index}]"
        point = fields(entry, GRID_KEYS, where)
        key = pair(point["temp"], point["vdd"])
        if key in grid:
            raise ModelError(f"{where} repeats {key[0]:g} C, {key[1]:g} V")
        grid[key] = Terms(point["vos_mv"], point["pedestal_mv"], positive(point["lsb_mv"], f"{where}.lsb_mv"))
    missing = [key for key in PAIRS if key not in grid]
    extra = [key for key in grid if key not in PAIRS]
    if missing or extra:
        key = (missing or extra)[0]
        raise ModelError(f"grid {'has no' if missing else 'has an extra'} point at {key[0]:g} C, {key[1]:g} V")
    return grid


def mismatch_samples(samples, grid):
    if grid is None:
        raise ModelError("mismatch is given without grid")
    if len(samples) < 2:
        raise ModelError(f"mismatch has {len(samples)} samples, at least 2 needed")
    found = []
    for number, entries in enumerate(samples):
        entries = checked(entries, list, f"mismatch[{number}]")
        sample = {}
        for index, entry in enumerate(entries):
            where = f"mismatch[{number}][{index}]"
            point = fields(entry, SAMPLE_KEYS, where)
            key = pair(point["temp"], point["vdd"])
            if key not in grid:
                raise ModelError(f"{where} is at {key[0]:g} C, {key[1]:g} V, which the grid does not hold")
            if key in sample:
                raise ModelError(f"{where} repeats {key[0]:g} C, {key[1]:g} V")
            sample[key] = (point["vos_mv"], positive(point["lsb_mv"], f"{where}.lsb_mv"))
        if len(sample) != len(grid):
            raise ModelError(f"mismatch[{number}] has {len(sample)} points, the grid {len(grid)}")
        found.append(sample)
    return tuple(found)


# ---------------------------------------------------------------------
# file
# ---------------------------------------------------------------------
def parse_parameters(data):
    top = fields(data, CORNER_KEYS, "", OPTIONAL_KEYS)
    gain_vout, gain_db = gain_table(top["gain"])
    noise = fields(top["noise_uv"], NOISE_KEYS, "noise_uv")
    for key, value in noise.items():
        if value < 0:
            raise ModelError(f"noise_uv.{key} is {value:g}, negative")
    for key in ("sum_f", "feedback_f"):
        if top[key] < 0:
            raise ModelError(f"{key} is {top[key]:g}, negative")
    grid = grid_table(top["grid"]) if top["grid"] is not None else None
    mismatch = mismatch_samples(top["mismatch"], grid) if top["mismatch"] is not None else None

    return Parameters(
        corner=top["corner"],
        source=top["source"],
        temp=top["temp"],
        vdd=top["vdd"],
        vcm=top["vcm"],
        cell_f=positive(top["cell_f"], "cell_f"),
        sum_f=top["sum_f"],
        feedback_f=top["feedback_f"],
        gain_vout=gain_vout,
        gain_db=gain_db,
        vos_mv=top["vos_mv"],
        pedestal_mv=top["pedestal_mv"],
        lsb_mv=positive(top["lsb_mv"], "lsb_mv"),
        leak_a=top["leak_a"],
        read_shift_mv=top["read_shift_mv"],
        noise_ktc_uv=noise["ktc"],
        noise_reset_uv=noise["reset"],
        noise_read_uv=noise["read"],
        grid=grid,
        mismatch=mismatch,
    )


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise ModelError(f"parameter file {path} is not readable JSON: {problem}") from None
    except OSError as problem:
        raise ModelError(f"parameter file {path} cannot be read: {problem.strerror}") from None
    try:
        return parse_parameters(data)
    except ModelError as problem:
        raise ModelError(f"parameter file {path}: {problem}") from None

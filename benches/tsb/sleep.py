#=====================================================================
# tsb/sleep.py   sleep current, hold, wake-up time and burst energy
#=====================================================================
import numpy as np

NEVER_US = 999.0           # wake-up time printed when no read after PD falls is good
SETTLED_US = 1.0           # averaging window for the end of a burst
SETTLED_FACTOR = 2.0       # a burst ends once the supply current is under this times the sleep
SETTLED_A = 10e-9          # current, plus this
BIN_US = 0.1               # time step of the burst current table


# ---------------------------------------------------------------------
# tables
# ---------------------------------------------------------------------
def table(text, kinds, what):
    """Rows of a whitespace table, one converter a column. # starts a comment."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith(("#", "*")):
            continue
        fields = line.split()
        if len(fields) != len(kinds):
            raise ValueError(f"{what}, line {number}: {len(fields)} fields, {len(kinds)} expected")
        try:
            row = tuple(kind(field) for kind, field in zip(kinds, fields))
        except ValueError:
            raise ValueError(f"{what}, line {number}: '{line}' is garbled") from None
        if any(isinstance(value, float) and not np.isfinite(value) for value in row):
            raise ValueError(f"{what}, line {number}: a value is not finite")
        rows.append(row)
    if not rows:
        raise ValueError(f"{what}: no rows")
    return rows


def labelled(rows, what):
    found = {}
    for row in rows:
        if row[0] in found:
            raise ValueError(f"{what}: {row[0]} given twice")
        found[row[0]] = row[1:]
    return found


# ---------------------------------------------------------------------
# wake-up time
# ---------------------------------------------------------------------
def wake_time(reads, tolerance):
    """reads: (cell, delay_us, before_v, after_v), one cell a delay.

    Returns the delay of the first good read after which every read is good,
    a read being good within tolerance of its cell's read before the sleep,
    or NEVER_US when the last read is bad.
    """
    if not tolerance > 0:
        raise ValueError(f"tolerance {tolerance} is not positive")
    delays = [delay for _, delay, _, _ in reads]
    if len(set(delays)) != len(delays):
        raise ValueError("two reads at one delay")
    cells = [cell for cell, _, _, _ in reads]
    if len(set(cells)) != len(cells):
        raise ValueError("a cell read at two delays")
    if any(delay <= 0 for delay in delays):
        raise ValueError("a delay that is not positive")
    ordered = sorted(reads, key=lambda read: read[1])
    figure = NEVER_US
    for cell, delay, before, after in reversed(ordered):
        if abs(after - before) > tolerance:
            break
        figure = delay
    return figure


# ---------------------------------------------------------------------
# hold through a sleep, net of one read
# ---------------------------------------------------------------------
HOLD_LABELS = ("low_read1", "low_read2", "high_read1", "high_read2",
               "low_before", "low_after", "high_before", "high_after")


def hold_change(values):
    """values: {label: read V}. Returns {name: mV}, hold_mv the worse cell.

    Each cell read before and after the sleep is taken net of one read's
    step, which the back-to-back pair of its partner gives.
    """
    missing = [label for label in HOLD_LABELS if label not in values]
    if missing:
        raise ValueError(f"reads missing: {', '.join(missing)}")
    figures = {}
    for kind in ("low", "high"):
        step = values[f"{kind}_read2"] - values[f"{kind}_read1"]
        change = values[f"{kind}_after"] - values[f"{kind}_before"] - step
        figures[f"read_step_{kind}_mv"] = step * 1e3
        figures[f"hold_{kind}_mv"] = abs(change) * 1e3
    figures["hold_mv"] = max(figures["hold_low_mv"], figures["hold_high_mv"])
    return figures


# ---------------------------------------------------------------------
# supply currents
# ---------------------------------------------------------------------
def check_trace(t, *columns):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 3:
        raise ValueError("a trace of fewer than 3 points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")
    for column in columns:
        if np.shape(column) != t.shape:
            raise ValueError("columns of unequal length")
        if not np.all(np.isfinite(column)):
            raise ValueError("values that are not finite")
    return t


def integral(t, y, start, stop):
    """Integral of y over [start, stop], the ends interpolated."""
    t = check_trace(t, y)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the trace, {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], np.asarray(y, dtype=float)[inside], [np.interp(stop, t, y)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def supply_currents(i_vdd, i_vcm):
    """Currents the macro draws from VDD and VCM: ngspice gives a source's current into its plus node."""
    return -np.asarray(i_vdd, dtype=float), -np.asarray(i_vcm, dtype=float)


def sleep_current(t, i_vdd, i_vcm, start, stop):
    """VDD and VCM currents averaged over [start, stop], and their magnitudes' sum, in A."""
    vdd, vcm = supply_currents(i_vdd, i_vcm)
    width = stop - start
    average_vdd = integral(t, vdd, start, stop) / width
    average_vcm = integral(t, vcm, start, stop) / width
    return average_vdd, average_vcm, abs(average_vdd) + abs(average_vcm)


def burst(t, i_vdd, i_vcm, v_vdd, v_vcm, start, asleep, level):
    """Energy from start (PD falling) until the supply current is back near level after asleep (PD rising).

    The burst ends at the first time after asleep at which the VDD plus VCM
    current, averaged over the SETTLED_US before it, is under SETTLED_FACTOR
    times level plus SETTLED_A. Floating nodes take the last nA of a sleep
    current hundreds of us to reach, and the 10 nA leave out less than a pJ.
    Returns (joules, end time); a current that never gets there raises.
    """
    t = check_trace(t, i_vdd, i_vcm, v_vdd, v_vcm)
    if not level > 0:
        raise ValueError(f"sleep current {level} is not positive")
    if not t[0] <= start < asleep < t[-1]:
        raise ValueError(f"burst {start:g} to {asleep:g} s is not inside the trace, {t[0]:g} to {t[-1]:g} s")
    vdd, vcm = supply_currents(i_vdd, i_vcm)
    total = np.abs(vdd) + np.abs(vcm)
    power = np.asarray(v_vdd, dtype=float) * vdd + np.asarray(v_vcm, dtype=float) * vcm
    window = SETTLED_US * 1e-6
    charge = np.concatenate(([0.0], np.cumsum((total[1:] + total[:-1]) * np.diff(t) / 2)))
    candidates = np.nonzero((t >= asleep + window) & (t <= t[-1]))[0]
    for index in candidates:
        early = t[index] - window
        average = (charge[index] - np.interp(early, t, charge)) / window
        if average <= SETTLED_FACTOR * level + SETTLED_A:
            end = float(t[index])
            return integral(t, power, start, end), end
    raise ValueError(f"the supply current stays above {SETTLED_FACTOR:g} x {level:g} A + {SETTLED_A:g} A "
                     "after PD rises")


def current_table(t, i_vdd, i_vcm, start, stop, step=BIN_US * 1e-6):
    """(time from start in us, VDD uA, VCM uA), each the average over one step."""
    t = check_trace(t, i_vdd, i_vcm)
    vdd, vcm = supply_currents(i_vdd, i_vcm)
    rows = []
    edges = np.arange(start, stop - step / 2, step)
    for left in edges:
        right = left + step
        rows.append(((left - start) * 1e6, integral(t, vdd, left, right) / step * 1e6,
                     integral(t, vcm, left, right) / step * 1e6))
    return rows

#=====================================================================
# tsb/settle.py   settling time of a stepped waveform
#=====================================================================
import re
from pathlib import Path

import numpy as np

from . import spice

SETTLED_SHARE = 0.05


class NotSettled(ValueError):
    pass


def settle_time(t, v, t0, tol, v_final=None, end=None):
    """Time from t0 until v stays within tol of its final value.

    The window runs from t0 to end (default the last point), and v_final
    defaults to v at end. The crossing out of the last excursion beyond tol is
    interpolated between samples. A trace whose last 5% of the window is not
    within tol/2 of v_final is still moving, and raises NotSettled.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise ValueError(f"{t.size} times and {v.size} values")
    if len(t) < 3:
        raise ValueError(f"{len(t)} points, at least 3 needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("points that are not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")
    if not tol > 0:
        raise ValueError(f"tolerance {tol} is not positive")
    end = t[-1] if end is None else float(end)
    if not t[0] <= t0 < end <= t[-1]:
        raise ValueError(f"window {t0:g} to {end:g} s is not inside the trace, {t[0]:g} to {t[-1]:g} s")

    # window, with its ends interpolated
    inside = (t > t0) & (t < end)
    times = np.concatenate(([t0], t[inside], [end]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(end, t, v)]))
    if len(times) < 3:
        raise ValueError("fewer than 3 points in the window")
    final = values[-1] if v_final is None else float(v_final)
    error = values - final

    # still moving at the end
    tail = times >= end - SETTLED_SHARE * (end - t0)
    if np.any(np.abs(error[tail]) > tol / 2):
        raise NotSettled(f"not within {tol / 2:g} of {final:g} over the last {SETTLED_SHARE:.0%} of the window")

    outside = np.nonzero(np.abs(error) > tol)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    target = np.sign(error[k]) * tol
    share = (error[k] - target) / (error[k] - error[k + 1])
    return float(times[k] + share * (times[k + 1] - times[k]) - t0)


def worst_settle(directions, tol):
    """directions: {name: (t, v, t0, end)}. Returns (worst name, its time, {name: time})."""
    if not directions:
        raise ValueError("no directions")
    times = {name: settle_time(t, v, t0, tol, end=end) for name, (t, v, t0, end) in directions.items()}
    worst = max(times, key=times.get)
    return worst, times[worst], times


def read_windows(path):
    """{direction: (start, end)} from the lines before the data."""
    windows = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0][0] in "#*":
            continue
        if re.fullmatch(spice.NUMBER, words[0]):
            break
        if len(words) != 3 or not re.fullmatch(r"[A-Za-z]\w*", words[0]):
            raise ValueError(f"{path}: '{line.strip()}' is not 'direction start end'")
        if words[0].lower() in windows:
            raise ValueError(f"{path}: direction {words[0]} given twice")
        windows[words[0].lower()] = (spice.spice_number(words[1]), spice.spice_number(words[2]))
    return windows

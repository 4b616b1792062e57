#=====================================================================
# model/trim.py   production trim search and trim pin codes
#=====================================================================
import math
from dataclasses import dataclass, field

MAGNITUDE_BITS = (8, 4, 2, 1)
LARGEST = 15


@dataclass
class Trim:
    code: int
    residual_mv: float
    tried: list = field(default_factory=list)


# ---------------------------------------------------------------------
# pins
# ---------------------------------------------------------------------
def pin_levels(code):
    """(TRIM4, TRIM3, TRIM2, TRIM1, TRIM0) as 0 or 1 for a signed code."""
    if not isinstance(code, int) or isinstance(code, bool) or abs(code) > LARGEST:
        raise ValueError(f"trim code {code!r} is not an integer from -15 to 15")
    magnitude = abs(code)
    return (int(code < 0),) + tuple((magnitude >> bit) & 1 for bit in (3, 2, 1, 0))


def code_from_pins(levels):
    if len(levels) != 5 or any(level not in (0, 1) for level in levels):
        raise ValueError(f"trim pins {levels!r} are not five levels of 0 or 1")
    magnitude = sum(level << bit for level, bit in zip(levels[1:], (3, 2, 1, 0)))
    return -magnitude if levels[0] else magnitude


# ---------------------------------------------------------------------
# search
# ---------------------------------------------------------------------
def search(read_offset):
    """Find the trim code with at most six reads of read_offset(code) in mV.

    A positive code raises VOUT, so a positive offset takes a negative code.
    The read at code 0 gives the sign, four reads set the magnitude bits from
    the top (a bit stays while the offset keeps its sign or reaches zero), and
    a last read, when it is still missing, compares the magnitude found with
    the next one up. Exact ties go to the smaller magnitude.
    """
    tried, known = [], {}

    def read(code):
        if code not in known:
            offset = float(read_offset(code))
            if not math.isfinite(offset):
                raise ValueError(f"offset at code {code} is {offset}")
            known[code] = offset
            tried.append((code, offset))
        return known[code]

    first = read(0)
    if first == 0:
        return Trim(0, 0.0, tried)
    sign = -1 if first > 0 else 1

    magnitude = 0
    for bit in MAGNITUDE_BITS:
        offset = read(sign * (magnitude | bit))
        if offset == 0 or (offset > 0) == (first > 0):
            magnitude |= bit

    candidates = [sign * magnitude] + [sign * (magnitude + 1)] * (magnitude < LARGEST)
    best = min(candidates, key=lambda code: (abs(read(code)), abs(code)))
    return Trim(best, known[best], tried)

#=====================================================================
# test_select_timing.py   generated select timing deck
#=====================================================================
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import seqgen  # noqa: E402

DECK = seqgen.select_timing_deck()


def pwl(name):
    line = re.search(rf"^V{name}\s+\S+ 0 PWL\((.*)\)$", DECK, re.M).group(1)
    words = line.split()
    return [(float(t[:-1]), v != "0") for t, v in zip(words[::2], words[1::2])]


def test_solver_settings():
    options = re.findall(r"^\.options (.*)$", DECK, re.M)
    assert options == ["method=gear reltol=3e-4 abstol=1e-10 vntol=1e-5 itl4=50 "
                       "rshunt=1e12 cshunt=1e-16"]
    assert re.findall(r"^tran .*$", DECK, re.M) == ["tran 1n 3018n 0 5n"]


def test_pins_change_around_the_clock_fall():
    # first sequence 10 ns before CLK rises, then 1 ns before, at and 1 ns after CLK falls
    rises = [20 + 150 * a for a in range(20)]
    falls = [rise + 40 for rise in rises]
    starts = sorted({t for name in ("wr", "rd", "d1", "d0", "c1", "c0")
                     for (t, _), (t_next, _) in zip(pwl(name), pwl(name)[1:]) if t_next == t + 1})
    sequences = [[], [], [], []]
    for t in starts:
        access = min(range(20), key=lambda a: abs(rises[a] - t))
        if t > rises[access]:
            access += 1
        sequence = access // 5
        edge = rises[access] if sequence == 0 else falls[access - 1]
        sequences[sequence].append(t - edge)
    assert sequences == [[-10] * 4, [-1] * 5, [0] * 5, [1] * 5]


def test_accesses():
    # write rows 0 and 1, then read cells 0, 1 and 14
    wr, rd = pwl("wr"), pwl("rd")
    assert wr[0] == (0.0, True) and rd[0] == (0.0, False)
    assert [v for _, v in pwl("d1")][:4] == [False, False, True, True]
    assert "vecmax(v(rt14) * (1 - v(win4)))" in DECK

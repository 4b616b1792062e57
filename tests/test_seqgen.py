#=====================================================================
# test_seqgen.py   pin sequences and generated decks
#=====================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import seqgen  # noqa: E402


@pytest.mark.parametrize("name", sorted(seqgen.DECKS))
def test_decks_as_committed(name):
    assert seqgen.DECKS[name]() == (ROOT / name).read_text()


def test_trim_moves_after_the_read():
    sequence = seqgen.Sequence(start_ns=40, trim_code=3)
    sequence.write(0, [1.5] * 4)
    sequence.read(0, 0)
    change = sequence.trim(-6)
    fall = sequence.reads[-1][3]
    assert change == fall + 100
    assert sequence.levels["TRIM4"] == [(0.0, 0), (change, 0), (change + 1.0, 1)]
    assert sequence.levels["TRIM2"][-1] == (change + 1.0, 1)
    assert sequence.levels["TRIM0"][-1] == (change + 1.0, 0)
    assert sequence.levels["TRIM3"] == [(0.0, 0)]
    assert sequence.writes[0][2] == 60


def test_trim_needs_a_read_and_a_code():
    sequence = seqgen.Sequence(start_ns=40)
    sequence.write(0, [1.5] * 4)
    with pytest.raises(ValueError):
        sequence.trim(2)
    sequence.read(0, 0)
    with pytest.raises(ValueError):
        sequence.trim(16)


def test_empty_cells_name_the_extracted_or_the_schematic_nets():
    flat = seqgen.empty_cells("xdut.xarray")
    nested = seqgen.empty_cells("xdut.xarray", extracted=False)
    assert len(flat) == len(nested) == 17
    assert ".ic v(xdut.xarray.xcell15_t)=1.2 v(xdut.xarray.xcell15_b)=1.5" in flat
    assert ".ic v(xdut.xarray.xcell0.t)=1.2 v(xdut.xarray.xcell0.b)=1.5" in nested
    assert not any("xcell3.t" in line for line in flat)

#=====================================================================
# test_readpath.py   read path of cell 0 cut from tsb_top
#=====================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from tsb import readpath  # noqa: E402

TOP = (ROOT / "cells" / "tsb_top.spice").read_text()
SELECT = (ROOT / "cells" / "tsb_select.spice").read_text()


def instances(text):
    body = readpath.subcircuits(text)[readpath.NAME][1]
    return {name: nets for name, nets, cell, parameters in body}


# ---------------------------------------------------------------------
# known cut
# ---------------------------------------------------------------------
def test_cell_0_drivers_kept():
    text, kept, held = readpath.path_netlist(TOP, SELECT)
    found = instances(text)
    for name in ("Xrt0", "Xrb0", "Xrbn0", "Xzr", "Xwtd0", "Xwbd0", "Xwbnd0", "Xlwr", "Xlrd"):
        assert f"{name}_select" in found
    for name in ("Xrt1", "Xrb4", "Xwtd1", "Xwbnd3", "Xrtr1", "Xcoln1"):
        assert f"{name}_select" not in found
    assert found["Xrt0_select"] == ["SEL_RTROW0", "SEL_COL0B", "RT0", "VDD", "VSS"]
    assert {"Xbias", "Xtrim", "Xclkgen", "Xarray", "Xreadamp"} <= set(found)


def test_other_lines_held_open():
    text, kept, held = readpath.path_netlist(TOP, SELECT)
    array = instances(text)["Xarray"]
    ports = readpath.subcircuits((ROOT / "cells" / "tsb_array.spice").read_text())["tsb_array"][0]
    nets = dict(zip(ports, array))
    assert held == 54
    assert (nets["RT0"], nets["RB0"], nets["RBN0"], nets["WT0"], nets["WBN0"]) == ("RT0", "RB0", "RBN0", "WT0", "WBN0")
    assert (nets["RT5"], nets["RB15"], nets["WT3"], nets["WB1"]) == ("VSS",) * 4
    assert (nets["RBN7"], nets["WBN2"]) == ("VDD",) * 2
    assert nets["SUM"] == "SUM" and nets["OUT"] == "VOUT"


def test_gated_mode_inputs_are_not_held():
    text, kept, held = readpath.path_netlist(TOP, SELECT)
    found = instances(text)
    assert found["Xlwr_select"][0] == "WRG" and found["Xlrd_select"][0] == "RDG"
    assert found["Xpower"][4:6] == ["WRG", "RDG"]


# ---------------------------------------------------------------------
# inputs that must fail
# ---------------------------------------------------------------------
def test_select_without_reset_driver_fails():
    broken = "\n".join(line for line in SELECT.splitlines() if not line.startswith("Xzr "))
    with pytest.raises(readpath.PathError, match="ZR"):
        readpath.path_netlist(TOP, broken)


def test_top_without_select_fails():
    broken = "\n".join(line for line in TOP.splitlines() if not line.startswith("Xselect") and
                       not (line.startswith("+") and "IDLE" in line))
    with pytest.raises(readpath.PathError):
        readpath.path_netlist(broken, SELECT)


def test_unterminated_subcircuit_fails():
    with pytest.raises(readpath.PathError, match="no .ends"):
        readpath.path_netlist(TOP, SELECT.replace(".ends tsb_select_drive\n", "", 1))

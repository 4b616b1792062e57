#!/usr/bin/env python3
#=====================================================================
# feedback_cap.py   effective C_FB of a drawn block, from an AC run
#=====================================================================
"""Effective feedback capacitance of the read loop in one block.

A read charges every capacitance from OUT to SUM (and to the read cell's
top plate) to VOUT - VCM, and that charge stays behind when RT opens, so
the cell loses e = C_FB / C of its distance from VCM each read. This
bench drives OUT with 1 V AC at 100 kHz and holds SUM at VCM through a
source whose current it measures; C_FB is the quadrature current over
omega, less the read cell's own T-to-B current.

array    cell 0 selected (RT0, RB0 and RBN0 on), every other switch off.
         The unselected cells float and couple through their plate pair.
         The cell's own current is j omega C_TB (V_B - V_T), where C_TB is the
         MIM device, measured on a reference cap_cmim of the same size in
         the same run, plus the netlist's capacitors from T to B. V_T - V_B
         and C_TB are exact to the solver's precision, so the subtraction
         holds well under 1 aF (a 2 pF cell carries 1.26 uA, 1 aF 0.63 pA).
readamp  ZR off, and the first stage's outputs TA and TB held at their
         operating point by sources, so only the wiring and ZR that the
         closed loop sees from OUT to SUM are counted, not the open-loop
         path through the input pair.

Prints cfb_ff, and for the array the parts c_tb_ff and c_mim_ff.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tsb import spice  # noqa: E402

# At 1 MHz the drop across RT0 lifts T by about 2 mV in phase with OUT, and T's
# 6 fF to VSS then reads as 10 aF of C_FB. That error falls with f squared, and
# 100 kHz still keeps the floating plates' coupling above their leakage at 125 C.
FREQ = 1e5                 # Hz
OMEGA = 2 * math.pi * FREQ
CELL_SIDE = "36.5u"        # cells/tsb_cell.spice
LINE_LEVEL = 1.5           # V on the channel lines, mid-scale
READ_CELL = 0


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------
def subcircuit_lines(text, name):
    """The element lines of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\s*\+", " ", text)
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif head == ".ends" and inside:
            return lines
        elif inside and not head.startswith("*"):
            lines.append(words)
    raise BenchError(f"the netlist has no subcircuit {name}" + (" (no .ends)" if inside else ""))


def cell_plates(lines, cell=READ_CELL):
    """(T, B) node names of one cell inside tsb_array, flat (extracted) or hierarchical."""
    nodes = {word.lower() for words in lines for word in words[1:] if "=" not in word}
    flat = (f"xcell{cell}_t", f"xcell{cell}_b")
    if all(node in nodes for node in flat):
        return flat
    if any(words[0].lower() == f"xcell{cell}" for words in lines):
        return f"xcell{cell}.t", f"xcell{cell}.b"
    raise BenchError(f"tsb_array holds neither nodes {flat[0]} and {flat[1]} nor an instance xcell{cell}")


def plate_capacitors(lines, plates):
    """Sum of the C lines from T to B of the read cell, in farads."""
    total = 0.0
    pair = set(plates)
    for words in lines:
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        if {words[1].lower(), words[2].lower()} == pair:
            try:
                total += spice.spice_number(words[3])
            except ValueError:
                raise BenchError(f"capacitor {words[0]}: {words[3]!r} is not a value") from None
    return total


def mim_count(lines, plates):
    """MIM devices from T to B of the read cell: one in a drawn cell."""
    count = 0
    for words in lines:
        nets = [word.lower() for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x" and nets and nets[-1] == "cap_cmim" and set(nets[:2]) == set(plates):
            count += 1
    return count


# ---------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------
def array_deck(header, netlist, vdd, vcm):
    gates = []
    for row in range(4):
        gates += [f"VWT{row} wt{row} 0 0", f"VWB{row} wb{row} 0 0", f"VWBN{row} wbn{row} 0 {vdd}"]
    for cell in range(16):
        on = cell == READ_CELL
        gates += [f"VRT{cell} rt{cell} 0 {vdd if on else 0}", f"VRB{cell} rb{cell} 0 {vdd if on else 0}",
                  f"VRBN{cell} rbn{cell} 0 {0 if on else vdd}"]
    ports = (["vcm", "sum", "out", "lin", "lin", "lin", "lin"]
             + [f"wt{r}" for r in range(4)] + [f"wb{r}" for r in range(4)] + [f"wbn{r}" for r in range(4)]
             + [f"rt{c}" for c in range(16)] + [f"rb{c}" for c in range(16)] + [f"rbn{c}" for c in range(16)]
             + ["vdd", "0"])
    return "\n".join([
        "feedback_cap: effective C_FB of the array, cell 0 selected",
        f".include {header}",
        f".include {netlist}",
        ".options rshunt=1e12",               # floating plates of the unselected cells get a DC path
        f"VDD  vdd 0 {vdd}",
        f"VCM  vcm 0 {vcm}",
        f"VLIN lin 0 {LINE_LEVEL}",
        f"VSUM sum 0 dc {vcm} ac 0",
        f"VOUT out 0 dc {vcm} ac 1",         # OUT at VCM: no DC across the cell, its C is the nominal one
        *gates,
        "Xarray " + " ".join(ports) + " tsb_array",
        # reference MIM of the cell's size, same corner, no DC across it
        f"VREF mref 0 dc 0 ac 1",
        f"Xref mref 0 cap_cmim w={CELL_SIDE} l={CELL_SIDE}",
        ".end",
    ])


def array_control(plates, omega=OMEGA, freq=FREQ):
    t, b = (f"v(xarray.{node})" for node in plates)
    return [
        f"ac lin 1 {freq} {freq}",
        f"let c_mim = -imag(i(vref))/{omega}",   # the source drives the cap: its current is negative
        f"let i_sum = i(vsum)",
        f"let v_bt = {b} - {t}",               # OUT drives B; T at SUM
        f"print c_mim",
        f"print real(i_sum) imag(i_sum) real(v_bt) imag(v_bt)",
    ]


def amplifier_deck(header, netlist, vdd, vcm, held=None, bias=None):
    """Read amplifier with its bias. held = (TA, TB, OUT) V for the AC run, None for the operating point.

    bias is the file holding tsb_bias where the netlist does not.
    """
    lines = [
        "feedback_cap: effective C_FB of the read amplifier",
        f".include {header}",
        f".include {netlist}",
        *([f".include {bias}"] if bias else []),
        f"VDD  vdd 0 {vdd}",
        f"VCM  vcm 0 {vcm}",
        "XBIAS vbp vbn 0 vdd vdd 0 tsb_bias",
    ]
    if held is None:
        # reset: ZR closed, OUT = SUM, the loop finds its own operating point
        lines += [f"VZR zr 0 {vdd}", "XAMP vcm sum out zr vbp ta tb 0 vdd vdd 0 tsb_readamp", "COUT out 0 4.5p"]
    else:
        ta, tb, out = held
        lines += [
            "VZR zr 0 0",                          # ZR open, as in a read
            f"VTA ta 0 {ta}",                      # first stage held: no open-loop path
            f"VTB tb 0 {tb}",
            f"VSUM sum 0 dc {out} ac 0",
            f"VOUT out 0 dc {out} ac 1",
            "XAMP vcm sum out zr vbp ta tb 0 vdd vdd 0 tsb_readamp",
        ]
    lines.append(".end")
    return "\n".join(lines)


# ---------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------
def feedback_ff(i_sum, v_bt, c_tb, omega=OMEGA):
    """C_FB in fF from the SUM source's current with OUT at 1 V AC, less the cell's own current.

    i_sum is the current from the block into the SUM source, v_bt = V_B - V_T
    across the read cell, both complex; c_tb in farads (0 where no cell is
    selected). The cell's own current into SUM is j omega C_TB (V_B - V_T).
    """
    own = 1j * omega * c_tb * v_bt
    return ((i_sum - own) / omega).imag * 1e15


def _complex(values, name):
    return complex(values[f"real({name})"], values[f"imag({name})"])


def printed(log, names):
    """Values that ngspice's print wrote as 'name = number'."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([\w().]+)\s*=\s*(\S+)\s*$", line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = match[2]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("ngspice printed no " + ", ".join(missing))
    values = {}
    for name, text in found.items():
        try:
            values[name] = float(text)
        except ValueError:
            raise BenchError(f"{name} = {text!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} = {text} is not finite")
    return values


def control_deck(deck, commands):
    body = deck.rstrip()
    if body.lower().endswith(".end"):
        body = body[:-4].rstrip()
    return "\n".join([body, ".control", "set noaskquit", *commands, ".endc", ".end"]) + "\n"


def run_array(folder, header, netlist, vdd, vcm):
    lines = subcircuit_lines(Path(netlist).read_text(errors="replace"), "tsb_array")
    plates = cell_plates(lines)
    flat = "_" in plates[0]
    if flat and mim_count(lines, plates) != 1:
        raise BenchError(f"tsb_array holds {mim_count(lines, plates)} MIM devices from {plates[0]} to {plates[1]}, 1 expected")
    wiring = plate_capacitors(lines, plates) if flat else 0.0
    deck = control_deck(array_deck(header, netlist, vdd, vcm), array_control(plates))
    log, _ = spice.run_deck(deck, folder, name="array_ac")
    names = ["c_mim", "real(i_sum)", "imag(i_sum)", "real(v_bt)", "imag(v_bt)"]
    values = printed(log, names)
    c_mim = values["c_mim"]
    if not 1.5e-12 < c_mim < 2.5e-12:
        raise BenchError(f"reference MIM reads {c_mim:.4g} F, not about 2 pF")
    c_tb = c_mim + wiring
    cfb = feedback_ff(_complex(values, "i_sum"), _complex(values, "v_bt"), c_tb)
    return {"cfb_ff": cfb, "c_tb_ff": c_tb * 1e15, "c_mim_ff": c_mim * 1e15, "c_tb_wiring_ff": wiring * 1e15}


def run_amplifier(folder, header, netlist, vdd, vcm):
    text = Path(netlist).read_text(errors="replace")
    subcircuit_lines(text, "tsb_readamp")
    given = re.search(r"(?im)^\s*\.subckt\s+tsb_bias\b", text)
    bias = None if given else Path(__file__).resolve().parents[2] / "cells" / "tsb_bias.spice"
    log, _ = spice.run_deck(control_deck(amplifier_deck(header, netlist, vdd, vcm, bias=bias),
                                         ["op", "print v(ta) v(tb) v(out)"]), folder, name="amp_op")
    point = printed(log, ["v(ta)", "v(tb)", "v(out)"])
    held = (point["v(ta)"], point["v(tb)"], point["v(out)"])
    if abs(held[2] - vcm) > 0.05:
        raise BenchError(f"OUT sits at {held[2]:.4f} V in reset, not near VCM {vcm} V")
    deck = control_deck(amplifier_deck(header, netlist, vdd, vcm, held, bias),
                        [f"ac lin 1 {FREQ} {FREQ}", "let i_sum = i(vsum)", "print real(i_sum) imag(i_sum)"])
    log, _ = spice.run_deck(deck, folder, name="amp_ac")
    values = printed(log, ["real(i_sum)", "imag(i_sum)"])
    return {"cfb_ff": feedback_ff(_complex(values, "i_sum"), 0j, 0.0),
            "ta_v": held[0], "tb_v": held[1]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("block", choices=("array", "readamp"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, seed and corner")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cells")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vcm", type=float, default=os.environ.get("SIGNOFF_VCM"))
    args = parser.parse_args(argv)
    for name in ("folder", "header", "netlist", "vdd", "vcm"):
        if getattr(args, name) is None:
            parser.error(f"--{name} or its SIGNOFF_ variable is needed")
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            parser.error(f"missing {path}")
    folder = Path(args.folder)
    try:
        run = run_array if args.block == "array" else run_amplifier
        figures = run(folder, Path(args.header).resolve(), Path(args.netlist).resolve(), args.vdd, args.vcm)
    except (BenchError, spice.SpiceError) as error:
        print(f"feedback_cap: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

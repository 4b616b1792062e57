# =====================================================================
# tsb_readamp.py   read amplifier layout from the kit's PCells
# =====================================================================
import os
import sys

import klayout.db as db

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(TECH, "python"),
                os.path.join(TECH, "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401

# ---------------------------------------------------------------------
# Devices of cells/tsb_readamp.spice
# ---------------------------------------------------------------------
# MOS: PCell, w, l, ng, units drawn in parallel
MOS = {
    "XLP":   ("pmosHV",  10.0,  2.0,   1, 1),
    "XLN":   ("nmosHV",   2.6,  4.0,   1, 1),
    "XLM":   ("nmosHV",  10.4,  4.0,   1, 1),
    "XLD":   ("pmosHV",  20.0,  2.0,   2, 1),
    "XLB":   ("pmosHV", 200.0, 20.0,  10, 2),
    "XTAIL": ("pmosHV", 160.0,  2.0,  16, 1),
    "XTB":   ("pmosHV", 200.0, 20.0,  10, 2),
    "XINM":  ("pmosHV",  80.0,  2.0,   8, 4),
    "XINP":  ("pmosHV",  80.0,  2.0,   8, 4),
    "XLDA":  ("nmosHV",  48.0,  6.0,   2, 2),
    "XLDB":  ("nmosHV",  48.0,  6.0,   2, 2),
    "XDRV":  ("nmosHV", 128.0,  2.0,  16, 1),
    "XSRC":  ("pmosHV", 160.0,  2.0,  16, 1),
    "XZRS":  ("nmosHV",   0.5,  0.45,  1, 1),
    "XZRO":  ("nmosHV",   2.0,  0.45,  1, 1),
    "XZM":   ("nmosHV",   1.0,  0.45,  1, 1),
    "XZIN":  ("nmosHV",   1.0,  0.45,  1, 1),
    "XZIP":  ("pmosHV",   1.0,  0.45,  1, 1),
    "XPDL":  ("pmosHV",   2.0,  0.45,  1, 1),
    "XPDN":  ("nmosHV",   0.5,  0.45,  1, 1),
    "XPDB":  ("nmosHV",   0.5,  0.45,  1, 1),
    "XPKO":  ("nmosHV",   1.0,  0.45,  1, 1),
    "XPKS":  ("nmosHV",   0.5,  0.45,  1, 1),
}

# resistors: PCell, w, l, straight segments in series
RES = {
    "XLR": ("rppd", 0.5, 300.0, 6),
    "XRZ": ("rsil", 1.0, 120.0, 4),
}

# MIM capacitors: w, l
CAP = {
    "XLC": (36.0, 36.0),
    "XCC": (68.0, 68.0),
}

# ---------------------------------------------------------------------
# Layers and drawing rules
# ---------------------------------------------------------------------
LAYER = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Metal3": 30, "NWell": 31, "ThickGateOx": 44, "Metal4": 50, "Metal5": 67,
    "TopMetal1": 126,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21}
LABEL = 25

BUS_GAP = 0.7            # active edge to first bus
BUS_PITCH = 0.9
BUS = 0.4
RISER = 0.4
TRUNK = 0.6
UNIT_GAP = 1.2
TAP = 1.0                # an ntap1 needs 1 um (NBL.a)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tsb_readamp")
kit_cells = {}
drawn = []               # (layer, net, box) in the top cell, for the short check


def layer(name, purpose=0):
    return layout.layer(LAYER[name], purpose)


def kit(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in kit_cells:
        kit_cells[key] = layout.create_cell(name, "SG13_dev", params)
    return kit_cells[key]


def rect(cell, name, x0, y0, x1, y1, net=None):
    shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(layer(name)).insert(shape)
    if net is not None and cell is top and name in SPACE:
        drawn.append((name, net, shape))
    return shape


def put(cell, child, x=0.0, y=0.0, mirror=False):
    trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
    cell.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


def via(cell, x, y, bottom, upper, columns=1, rows=1, net=None):
    params = {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows}
    put(cell, kit("via_stack", **params), x, y)

    # The stack's own landings are below the minimum metal area (M2.d).
    for name in METALS[METALS.index(bottom) + 1:min(METALS.index(upper) + 1, METALS.index("TopMetal1"))]:
        rect(cell, name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    if net is not None and cell is top:
        for name in METALS[METALS.index(bottom):METALS.index(upper) + 1]:
            if name in SPACE:
                drawn.append((name, net, db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2)))


# ---------------------------------------------------------------------
# Parts: a cell and its pins (layer, net, box)
# ---------------------------------------------------------------------
class Part:
    def __init__(self, cell, pins):
        self.cell, self.pins = cell, pins
        self.width = self.top = 0.0
        self.bars = []

    def place(self, x, y, mirror=False):
        trans = put(top, self.cell, x, y, mirror)
        placed = [(name, net, shape.transformed(trans)) for name, net, shape in self.pins]
        drawn.extend(pin for pin in placed if pin[0] in SPACE)
        return Placed(placed)


class Placed:
    def __init__(self, pins):
        self.pins = pins

    def pin(self, net, name=None, index=0):
        found = [p for p in self.pins if p[1] == net and (name is None or p[0] == name)]
        return sorted(found, key=lambda p: p[2].left)[index]


# ---------------------------------------------------------------------
# Transistor rows
# ---------------------------------------------------------------------
def mos(cell, kind, w, l, ng, x, gate, source, drain, base, order, pmos):
    device = kit(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    put(cell, device, x, 0)
    strips = sorted((s.dbbox() for s in device.shapes(layer("Metal1")).each()), key=lambda b: b.left)
    polys = [s.dbbox() for s in device.shapes(layer("GatPoly")).each()]
    left, right = x + min(p.left for p in polys), x + max(p.right for p in polys)
    height = w / ng

    # The kit's MOS PCells draw no gate contact, so every unit gets a
    # poly bar under its fingers with a row of contacts.
    rect(cell, "GatPoly", left, -0.95, right, -0.18)
    count = max(1, int((right - left - 0.3) / 0.5) + 1)
    start = (left + right) / 2 - (count - 1) * 0.25
    for k in range(count):
        xc = start + 0.5 * k
        rect(cell, "Cont", xc - 0.08, -0.76, xc + 0.08, -0.60)
    gate_bar = rect(cell, "Metal1", left - 0.05, -0.86, right + 0.05, -0.50)
    if pmos:
        rect(cell, "pSD", x - 0.18, -1.15, x + strips[-1].right + 0.25, 0)

    # strips to buses
    ybus = {net: base + BUS_PITCH * k for k, net in enumerate(order)}
    spans = {}
    for index, strip in enumerate(strips):
        net = source if index % 2 == 0 else drain
        xc = x + strip.center().x
        rect(cell, "Metal1", xc - 0.13, height - 0.3, xc + 0.13, ybus[net] + 0.2)
        put(cell, kit("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1), xc, ybus[net])
        spans.setdefault(net, []).append(xc)

    # dummy: gate tied to its first strip
    if gate == source:
        xc = x + strips[0].center().x
        rect(cell, "Metal1", xc - 0.08, -0.6, left + 0.2, 0.2)
    return gate_bar, spans, ybus, x + strips[-1].right + 0.07


def row(name, units, base=None, full=False, pmos=False):
    cell = layout.create_cell(name)
    base = base if base is not None else max(u[1] / u[3] for u in units) + BUS_GAP
    x, bars, spans, ybus = 0.0, [], {}, {}
    for kind, w, l, ng, gate, source, drain, order in units:
        bar, unit_spans, unit_ybus, x_end = mos(cell, kind, w, l, ng, x, gate, source, drain, base, order, pmos)
        bars.append((gate, bar, gate == source))
        for net, xs in unit_spans.items():
            spans.setdefault(net, []).extend(xs)
        ybus.update(unit_ybus)
        x = x_end + UNIT_GAP
    width = x - UNIT_GAP
    pins = []
    for net, xs in spans.items():
        x0, x1 = (0, width) if full else (min(xs) - 0.2, max(xs) + 0.2)
        pins.append(("Metal2", net, rect(cell, "Metal2", x0, ybus[net] - BUS / 2, x1, ybus[net] + BUS / 2)))

    # join gate bars of one net
    merged = []
    for gate, bar, tied in bars:
        if merged and not tied and merged[-1][0] == gate and not merged[-1][2]:
            merged[-1][1] = rect(cell, "Metal1", merged[-1][1].left, bar.bottom, bar.right, bar.top)
        else:
            merged.append([gate, bar, tied])
    pins += [("Metal1", gate, bar) for gate, bar, tied in merged if not tied]
    rect(cell, "ThickGateOx", -0.8, -1.3, width + 0.8, max(u[1] / u[3] for u in units) + 0.8)
    part = Part(cell, pins)
    part.width, part.bars = width, merged
    part.top = max(ybus.values()) + BUS / 2
    return part


def tap(cell, kind, x0, y0, x1, y1):
    put(cell, kit(kind, w=f"{x1 - x0:g}u", l=f"{y1 - y0:g}u"), x0, y0)
    return db.DBox(x0 + 0.16, y0 + 0.08, x1 - 0.16, y1 - 0.08)


def ring(cell, kind, x0, y0, x1, y1):
    # Side strips stop short of the corners, where abutting PCells put
    # contacts too close (Cnt.b). Metal1 and pSD close the ring.
    strips = [tap(cell, kind, x0, y0, x1, y0 + TAP), tap(cell, kind, x0, y1 - TAP, x1, y1)]
    for left in (x0, x1 - TAP):
        strips.append(tap(cell, kind, left, y0 + TAP + 0.3, left + TAP, y1 - TAP - 0.3))
        rect(cell, "Metal1", left + 0.2, y0 + 0.2, left + TAP - 0.2, y1 - 0.2)
        if kind == "ptap1":
            rect(cell, "pSD", left - 0.03, y0, left + TAP + 0.03, y1)
    return strips


def finger(name):
    kind, w, l, ng, units = MOS[name]
    return w / ng


def unit(name, gate, source, drain, order):
    kind, w, l, ng, units = MOS[name]
    return (kind, w / units, l, ng // units, gate, source, drain, order)


def dummy(name, net, order):
    kind, w, l, ng, units = MOS[name]
    return (kind, w / units, l, ng // units, net, net, net, order)


# ---------------------------------------------------------------------
# Passives
# ---------------------------------------------------------------------
# Resistors are straight segments strapped on Metal1, because
# extraction reads a bent resistor as longer than drawn.
def resistor(name, pitch):
    kind, w, l, segments = RES[name]
    cell = layout.create_cell(name)
    device = kit(kind, w=f"{w:g}u", l=f"{l / segments:g}u")
    pads = sorted((s.dbbox() for s in device.shapes(layer("Metal1")).each()), key=lambda b: b.bottom)
    for k in range(segments):
        put(cell, device, k * pitch, 0)
    for k in range(segments - 1):
        pad = pads[1] if k % 2 == 0 else pads[0]
        rect(cell, "Metal1", k * pitch + pad.left, pad.bottom, (k + 1) * pitch + pad.right, pad.top)
    low = pads[0]
    ends = [db.DBox(low.left, low.bottom, low.right, low.top),
            db.DBox(low.left + (segments - 1) * pitch, low.bottom, low.right + (segments - 1) * pitch, low.top)]
    return cell, ends


def capacitor(name):
    w, l = CAP[name]
    cell = layout.create_cell(name)
    put(cell, kit("cmim", w=f"{w:g}u", l=f"{l:g}u"), 0, 0)
    return cell


# ---------------------------------------------------------------------
# Routing: M3 risers from pins to M4 trunks
# ---------------------------------------------------------------------
def riser(net, x, y0, y1, width=RISER):
    rect(top, "Metal3", x - width / 2, min(y0, y1) - 0.2, x + width / 2, max(y0, y1) + 0.2, net)


def land(pin, x):
    name, net, shape = pin
    y = shape.center().y
    if name != "Metal3":
        low, high = sorted((name, "Metal3"), key=METALS.index)
        via(top, x, y, low, high, 1, 1, net)
    return y


def link(pin_a, pin_b, x):
    riser(pin_a[1], x, land(pin_a, x), land(pin_b, x))


def trunk(net, y, *drops):
    xs = []
    for pin, x in drops:
        riser(net, x, land(pin, x), y)
        via(top, x, y, "Metal3", "Metal4", 1, 1, net)
        xs.append(x)
    rect(top, "Metal4", min(xs) - 0.3, y - TRUNK / 2, max(xs) + 0.3, y + TRUNK / 2, net)


def label(net, name, x, y):
    top.shapes(layer(name, LABEL)).insert(db.DText(net, db.DTrans(x, y)))


# short check on the top cell's metal
def check():
    found = []
    for i, (name, net, shape) in enumerate(drawn):
        grown = shape.enlarged(SPACE[name] - 0.001, SPACE[name] - 0.001)
        for other_name, other_net, other in drawn[i + 1:]:
            if other_name == name and other_net != net and grown.overlaps(other):
                found.append(f"{name}: {net} {shape} and {other_net} {other}")
    return found


# ---------------------------------------------------------------------
# Mirror loads, interdigitated, in a substrate ring
# ---------------------------------------------------------------------
order = ["VSS", "TA", "TB"]
loads = row("loads", [
    dummy("XLDA", "VSS", order),
    unit("XLDA", "TA", "VSS", "TA", order), unit("XLDB", "TA", "VSS", "TB", order),
    unit("XLDB", "TA", "VSS", "TB", order), unit("XLDA", "TA", "VSS", "TA", order),
    dummy("XLDA", "VSS", order)], full=True)
loads_ring = ring(loads.cell, "ptap1", -2.5, -3.0, loads.width + 2.5, loads.top + 1.5)
loads.pins.append(("Metal1", "VSS", loads_ring[0]))
vss_y = finger("XLDA") + BUS_GAP
rect(loads.cell, "Metal2", -2.5, vss_y - BUS / 2, 0, vss_y + BUS / 2)
put(loads.cell, kit("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=2), -2.0, vss_y)

# ---------------------------------------------------------------------
# Input pair, common centroid with dummies, in a TAIL well ring
# ---------------------------------------------------------------------
order = ["TAIL", "TA", "TB"]
minus = unit("XINM", "SUM", "TAIL", "TA", order)
plus = unit("XINP", "VCM", "TAIL", "TB", order)
edge = dummy("XINM", "TAIL", order)
pair = row("pair", [edge, minus, plus, plus, minus, minus, plus, plus, minus, edge], full=True, pmos=True)

# gate buses under the gate bars
gate_y = {"SUM": -1.7, "VCM": -2.6}
for net, y in gate_y.items():
    pair.pins.append(("Metal2", net, rect(pair.cell, "Metal2", 0, y - BUS / 2, pair.width, y + BUS / 2)))
for net, bar, tied in pair.bars:
    if not tied:
        xc = bar.center().x
        rect(pair.cell, "Metal1", xc - 0.13, gate_y[net] - 0.2, xc + 0.13, bar.top)
        put(pair.cell, kit("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1), xc, gate_y[net])
pair.pins = [pin for pin in pair.pins if not (pin[0] == "Metal1" and pin[1] in gate_y)]

# ring and well
well_bottom, well_top = -5.0, pair.top + 2.3
ring(pair.cell, "ntap1", -2.5, well_bottom + 0.5, pair.width + 2.5, well_top - 0.5)
rect(pair.cell, "NWell", -3.0, well_bottom, pair.width + 3.0, well_top)
tail_y = finger("XINM") + BUS_GAP
rect(pair.cell, "Metal2", -2.5, tail_y - BUS / 2, 0, tail_y + BUS / 2)
put(pair.cell, kit("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=2), -2.0, tail_y)

# ---------------------------------------------------------------------
# Second stage, local bias
# ---------------------------------------------------------------------
# The OUT park switch shares the driver's OUT bus and takes VCM on a bus
# of its own above it, so it sits at the far end of the block from SUM.
stage = row("stage", [
    unit("XDRV", "TB", "VSS", "OUT", ["VSS", "OUT"]),
    unit("XPKO", "PD", "VCM", "OUT", ["VSS", "OUT", "VCM"]),
    unit("XPDB", "PD", "VSS", "TB", ["VSS", "TB"]),
    unit("XLN", "LN", "VSS", "LN", ["VSS", "LN"]),
    unit("XPDN", "PD", "VSS", "LN", ["VSS", "LN"]),
    unit("XLM", "LNF", "VSS", "VBPL", ["VSS", "VBPL"])], base=vss_y)

# ---------------------------------------------------------------------
# Reset switch, a T with its middle clamped to VCM
# ---------------------------------------------------------------------
# The two halves face each other with their ZM strips, so the SUM and
# OUT strips are shielded from each other and the buses never overlap.
order = ["SUM", "ZM", "OUT"]
tswitch = row("tswitch", [unit("XZRS", "ZR", "SUM", "ZM", order), unit("XZRO", "ZR", "ZM", "OUT", order)])
clamp = row("clamp", [unit("XZM", "ZRN", "VCM", "ZM", ["VCM", "ZM"])])
inverter_n = row("inverter_n", [unit("XZIN", "ZR", "VSS", "ZRN", ["VSS", "ZRN"])])
inverter_p = row("inverter_p", [unit("XZIP", "ZR", "VDD", "ZRN", ["VDD", "ZRN"])], pmos=True)

# ---------------------------------------------------------------------
# pMOS sources and bypass devices
# ---------------------------------------------------------------------
sources = row("sources", [
    unit("XTAIL", "VBP", "VDD", "TAIL", ["VDD", "TAIL"]),
    unit("XSRC", "VBPL", "VDD", "OUT", ["VDD", "OUT"]),
    unit("XLD", "VBPL", "VDD", "VBPL", ["VDD", "VBPL"]),
    unit("XPDL", "PDN", "VDD", "VBPL", ["VDD", "VBPL"]),
    unit("XLP", "VBP", "VDD", "LN", ["VDD", "LN"])], pmos=True)
bypass = {name: row(name.lower(), [unit(name, gate, "VDD", "VDD", ["VDD"])] * MOS[name][4], pmos=True)
          for name, gate in (("XTB", "VBP"), ("XLB", "VBPL"))}

park_sum = row("park_sum", [unit("XPKS", "PD", "SUM", "VCM", ["SUM", "VCM"])])

rz, rz_ends = resistor("XRZ", 2.5)
lr, lr_ends = resistor("XLR", 2.0)
cc = capacitor("XCC")
lc = capacitor("XLC")

# ---------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------
# Rows from the bottom: loads and second stage, the pair turned over so
# its drains face the loads, the pMOS sources turned over, two bypass rows.
# Wells of different nets are kept 3 um apart.
PAIR_X = 9.5
PAIR_Y = loads.top + 1.5 + 2.5 + well_top
centre = PAIR_X + pair.width / 2
LOADS_X = centre - loads.width / 2
STAGE_X = LOADS_X + loads.width + 5.5
SOURCES_Y = PAIR_Y - well_bottom + 3.0 + finger("XTAIL") + 1.0
STRIPS_Y, BYPASS_Y = [SOURCES_Y + 2.0], []
for name in bypass:
    BYPASS_Y.append(STRIPS_Y[-1] + 3.0)
    STRIPS_Y.append(BYPASS_Y[-1] + finger(name) + 1.7)
RIGHT = 2.0 + max(part.width for part in bypass.values()) + 2.0

p_loads = loads.place(LOADS_X, 0)
p_pair = pair.place(PAIR_X, PAIR_Y, mirror=True)
p_stage = stage.place(STAGE_X, 0)

# The switch sits right of the pair on the SUM bus's own track, away
# from every OUT wire but the one at its far side.
TSW_X = PAIR_X + pair.width + 7.0
CLAMP_Y = PAIR_Y - 6.7
INVERTER_X = TSW_X + 8.0
p_tswitch = tswitch.place(TSW_X, PAIR_Y - gate_y["SUM"] - finger("XZRO") - BUS_GAP)
p_clamp = clamp.place(TSW_X, CLAMP_Y)
p_inverter_n = inverter_n.place(TSW_X + 3.0, CLAMP_Y)
p_inverter_p = inverter_p.place(INVERTER_X, CLAMP_Y)

# clamp and inverter nMOS under one ThickGateOx (TGO.e)
rect(top, "ThickGateOx", TSW_X - 0.8, CLAMP_Y - 1.3, TSW_X + 3.0 + inverter_n.width + 0.8, CLAMP_Y + 1.8)

p_sources = sources.place(3.0, SOURCES_Y, mirror=True)
p_tb, p_lb = (part.place(2.0, y) for part, y in zip(bypass.values(), BYPASS_Y))

OUT_Y = PAIR_Y - well_bottom
RZ_X = STAGE_X + stage.width + 4.0
LR_X = RZ_X + RES["XRZ"][3] * 2.5 + 2.0
CC_X, CC_Y = LR_X + RES["XLR"][3] * 2.0 + 6.0, OUT_Y + 2.0 - CAP["XCC"][1]
LC_X, LC_Y = CC_X + CAP["XCC"][0] + 6.0, CC_Y
put(top, rz, RZ_X, 0)
put(top, lr, LR_X, 0)
put(top, cc, CC_X, CC_Y)
put(top, lc, LC_X, LC_Y)
rz_pins = [("Metal1", net, end.moved(db.DVector(RZ_X, 0))) for net, end in zip(("TB", "CZ"), rz_ends)]
lr_pins = [("Metal1", net, end.moved(db.DVector(LR_X, 0))) for net, end in zip(("LN", "LNF"), lr_ends)]

# ---------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------
vdd_taps = [("Metal1", "VDD", tap(top, "ntap1", 0, y, RIGHT, y + TAP)) for y in STRIPS_Y]
rect(top, "NWell", -0.5, SOURCES_Y - finger("XTAIL") - 1.0, RIGHT + 0.5, STRIPS_Y[-1] + TAP + 0.5)
SPINE = 0.6
for placed in (p_sources, p_tb, p_lb):
    bus = placed.pin("VDD", "Metal2")
    rect(top, "Metal2", SPINE - 0.4, bus[2].bottom, bus[2].left + 0.5, bus[2].top, "VDD")
    land(bus, SPINE)
for pin in vdd_taps:
    land(pin, SPINE)
riser("VDD", SPINE, p_sources.pin("VDD", "Metal2")[2].center().y, STRIPS_Y[-1] + 0.5, 0.8)
label("VDD", "Metal3", SPINE, STRIPS_Y[-1] + 0.5)

vss_loads, vss_stage = p_loads.pin("VSS", "Metal2"), p_stage.pin("VSS", "Metal2")
rect(top, "Metal2", vss_loads[2].right - 0.5, vss_loads[2].bottom, vss_stage[2].left + 0.5, vss_loads[2].top, "VSS")
ring_bottom = p_loads.pin("VSS", "Metal1")[2]
STRAP_Y = ring_bottom.center().y
STRAP_END = CC_X - 2.5
rect(top, "Metal2", ring_bottom.left, STRAP_Y - 0.3, STRAP_END + 0.3, STRAP_Y + 0.3, "VSS")
x = ring_bottom.left + 1.0
while x < ring_bottom.right - 1.0:
    via(top, x, STRAP_Y, "Metal1", "Metal2", 2, 1, "VSS")
    x += 5.0
tap(top, "ptap1", STAGE_X - 1.0, STRAP_Y - TAP / 2, STAGE_X + stage.width + 1.0, STRAP_Y + TAP / 2)
for x in (STAGE_X + 1.0, STAGE_X + stage.width - 1.0):
    via(top, x, STRAP_Y, "Metal1", "Metal2", 2, 1, "VSS")

rect(top, "Metal2", ring_bottom.left, STRAP_Y - 0.3, ring_bottom.left + 0.5, STRAP_Y + 0.3, "VSS")
label("VSS", "Metal2", ring_bottom.left + 0.5, STRAP_Y)

strap = ("Metal2", "VSS", db.DBox(STRAP_END - 0.3, STRAP_Y - 0.3, STRAP_END + 0.3, STRAP_Y + 0.3))
lc_vss = ("Metal5", "VSS", rect(top, "Metal5", LC_X + 30.0, LC_Y - 4.0, LC_X + 34.0, LC_Y, "VSS"))
trunk("VSS", LC_Y - 3.5, (strap, STRAP_END), (lc_vss, LC_X + 32.0))

# ---------------------------------------------------------------------
# First stage
# ---------------------------------------------------------------------
# TA and TB rise symmetrically about the pair's centre.
link(p_loads.pin("TA", "Metal2"), p_pair.pin("TA", "Metal2"), centre - 6.0)
link(p_loads.pin("TB", "Metal2"), p_pair.pin("TB", "Metal2"), centre + 6.0)
link(p_loads.pin("TA", "Metal1"), p_loads.pin("TA", "Metal2"), centre - 12.0)
tail_bus, tail_drain = p_pair.pin("TAIL", "Metal2"), p_sources.pin("TAIL", "Metal2")
link(tail_bus, tail_drain, (max(tail_bus[2].left, tail_drain[2].left) + min(tail_bus[2].right, tail_drain[2].right)) / 2)

sum_bus = p_pair.pin("SUM", "Metal2")[2]
vcm_bus = p_pair.pin("VCM", "Metal2")[2]
rect(top, "Metal2", vcm_bus.right - 0.5, vcm_bus.bottom, vcm_bus.right + 4.0, vcm_bus.top, "VCM")
label("VCM", "Metal2", vcm_bus.right + 3.5, vcm_bus.center().y)
for net in ("TA", "TB"):
    bus = p_loads.pin(net, "Metal2")[2]
    label(net, "Metal2", bus.left + 0.2, bus.center().y)

# ---------------------------------------------------------------------
# Second stage, compensation and output
# ---------------------------------------------------------------------
tb_bus = p_loads.pin("TB", "Metal2")[2]
drive_gate = p_stage.pin("TB", "Metal1")
tb_x = drive_gate[2].left + 1.5
tb_extension = ("Metal2", "TB", rect(top, "Metal2", tb_bus.right - 0.5, tb_bus.bottom, tb_x + 0.5, tb_bus.top, "TB"))
link(drive_gate, tb_extension, tb_x)
pull_tb = p_stage.pin("TB", "Metal2")
trunk("TB", 0.4 * vss_y, (drive_gate, tb_x), (pull_tb, pull_tb[2].center().x),
      (rz_pins[0], rz_pins[0][2].center().x))

rect(top, "TopMetal1", CC_X - 6.0, CC_Y + 3.0, CC_X + 1.5, CC_Y + 7.0)
cz_pin = ("TopMetal1", "CZ", db.DBox(CC_X - 5.0, CC_Y + 4.2, CC_X - 4.0, CC_Y + 5.8))
trunk("CZ", CC_Y + 5.0, (rz_pins[1], rz_pins[1][2].center().x), (cz_pin, CC_X - 4.5))

cc_top = CC_Y + CAP["XCC"][1]
out_tab = ("Metal5", "OUT", rect(top, "Metal5", CC_X - 4.5, cc_top - 4.0, CC_X + 1.0, cc_top))
drain_out = p_stage.pin("OUT", "Metal2")

# OUT comes down right of the reset switch, clear of the pair
OUT_X = TSW_X + 19.0
trunk("OUT", OUT_Y, (drain_out, OUT_X), (out_tab, CC_X - 2.5))
label("OUT", "Metal4", CC_X - 2.5, OUT_Y)

# ---------------------------------------------------------------------
# Reset switch wiring
# ---------------------------------------------------------------------
switch_sum = p_tswitch.pin("SUM", "Metal2")[2]
rect(top, "Metal2", sum_bus.right - 0.5, sum_bus.bottom, switch_sum.right, sum_bus.top, "SUM")
label("SUM", "Metal2", switch_sum.left - 2.0, sum_bus.center().y)

switch_out = p_tswitch.pin("OUT", "Metal2")[2]
out_stub = ("Metal2", "OUT", rect(top, "Metal2", switch_out.left, switch_out.bottom, OUT_X + 0.3, switch_out.top, "OUT"))
land(out_stub, OUT_X)

# XSRC's drains join past the pair's end and drop onto the switch's far
# side, so no OUT wire crosses the pair.
source_out = p_sources.pin("OUT", "Metal2")[2]
SOURCE_DROP = switch_out.right + 0.9
source_end = ("Metal2", "OUT", rect(top, "Metal2", source_out.right - 0.5, source_out.bottom, SOURCE_DROP + 0.2,
                                    source_out.top, "OUT"))
link(source_end, out_stub, SOURCE_DROP)

zm_top, zm_clamp = p_tswitch.pin("ZM", "Metal2"), p_clamp.pin("ZM", "Metal2")
link(zm_clamp, zm_top, zm_clamp[2].center().x)

# VCM to the clamp, and a VCM line over the SUM wire
# Past the VCM bus's end, XSRC's drain bus looks down onto the SUM wire
# to the switch (27 aF), so a VCM line runs between them.
vcm_clamp = p_clamp.pin("VCM", "Metal2")[2]
VCM_DROP = vcm_bus.right + 3.6
SHIELD_Y = PAIR_Y - well_bottom + 0.5
rect(top, "Metal2", vcm_bus.right - 0.5, SHIELD_Y - 0.2, switch_out.right + 0.2, SHIELD_Y + 0.2, "VCM")
rect(top, "Metal2", VCM_DROP - 0.2, vcm_clamp.bottom, vcm_clamp.right, vcm_clamp.top, "VCM")
riser("VCM", VCM_DROP, SHIELD_Y, vcm_clamp.center().y)
for y in (SHIELD_Y, vcm_bus.center().y, vcm_clamp.center().y):
    via(top, VCM_DROP, y, "Metal2", "Metal3", net="VCM")

# ZR in Metal1 between the clamp and the inverter
switch_gate = p_tswitch.pin("ZR", "Metal1")[2]
inverter_gate = p_inverter_n.pin("ZR", "Metal1")[2]
pmos_gate = p_inverter_p.pin("ZR", "Metal1")[2]
ZR_X = TSW_X + 2.18
rect(top, "Metal1", ZR_X - 0.18, inverter_gate.bottom, ZR_X + 0.18, switch_gate.top, "ZR")
rect(top, "Metal1", ZR_X - 0.18, inverter_gate.bottom, pmos_gate.left + 0.2, inverter_gate.top, "ZR")
label("ZR", "Metal1", ZR_X, switch_gate.center().y)

# ZRN runs under the clamp row in Metal1
clamp_gate = p_clamp.pin("ZRN", "Metal1")[2]
ZRN_Y = CLAMP_Y - 2.2
rect(top, "Metal1", clamp_gate.left + 0.1, ZRN_Y - 0.2, clamp_gate.left + 0.46, clamp_gate.top, "ZRN")
zrn_line = ("Metal1", "ZRN", rect(top, "Metal1", clamp_gate.left + 0.1, ZRN_Y - 0.2, INVERTER_X + 1.2, ZRN_Y + 0.2, "ZRN"))
for pin in (p_inverter_n.pin("ZRN", "Metal2"), p_inverter_p.pin("ZRN", "Metal2")):
    link(pin, zrn_line, pin[2].center().x)

# The switch devices are over 20 um from the substrate rings (LU.b), so
# they get a tie of their own on the second stage's VSS bus.
switch_tap = ("Metal1", "VSS", tap(top, "ptap1", TSW_X, ZRN_Y - 1.6, TSW_X + 5.0, ZRN_Y - 0.6))
inverter_vss = p_inverter_n.pin("VSS", "Metal2")
stage_vss = p_stage.pin("VSS", "Metal2")
vss_x = inverter_vss[2].center().x
link(stage_vss, inverter_vss, vss_x)
land(switch_tap, vss_x)

# inverter pMOS in a well of its own, tied to the source row's VDD bus
well_x0, well_x1 = INVERTER_X - 1.2, INVERTER_X + 2.6
rect(top, "NWell", well_x0, CLAMP_Y - 1.8, well_x1, CLAMP_Y + 6.4)
well_tap = ("Metal1", "VDD", tap(top, "ntap1", well_x0 + 0.5, CLAMP_Y + 4.9, well_x1 - 0.5, CLAMP_Y + 5.9))
pmos_vdd = p_inverter_p.pin("VDD", "Metal2")
vdd_x = pmos_vdd[2].center().x
link(pmos_vdd, p_sources.pin("VDD", "Metal2"), vdd_x)
land(well_tap, vdd_x)

# ---------------------------------------------------------------------
# Bias
# ---------------------------------------------------------------------
tail_gate, load_gate = p_sources.pin("VBP", "Metal1", 0), p_sources.pin("VBP", "Metal1", 1)
bypass_gate = p_tb.pin("VBP", "Metal1")
vbp_x = tail_gate[2].center().x
link(tail_gate, bypass_gate, vbp_x)
link(load_gate, bypass_gate, load_gate[2].center().x)
label("VBP", "Metal3", vbp_x, (tail_gate[2].center().y + bypass_gate[2].center().y) / 2)

source_gate = p_sources.pin("VBPL", "Metal1")
diode = p_sources.pin("VBPL", "Metal2")
diode_x = diode[2].left + 0.2           # XLD's drain, clear of XPDL's gate
link(source_gate, p_lb.pin("VBPL", "Metal1"), source_gate[2].center().x - 5.0)
link(diode, source_gate, diode_x)
mirror_out = p_stage.pin("VBPL", "Metal2")
trunk("VBPL", SOURCES_Y - 7.0, (mirror_out, mirror_out[2].center().x), (diode, diode_x))

ln_gate = p_stage.pin("LN", "Metal1")
ln_bus = p_stage.pin("LN", "Metal2")
ln_x = ln_gate[2].center().x
ln_extension = ("Metal2", "LN", rect(top, "Metal2", ln_x - 0.3, ln_bus[2].bottom, ln_bus[2].right, ln_bus[2].top, "LN"))
link(ln_gate, ln_extension, ln_x)
ln_source = p_sources.pin("LN", "Metal2")
trunk("LN", 0.6 * vss_y, (ln_gate, ln_x), (ln_source, ln_source[2].center().x),
      (lr_pins[0], lr_pins[0][2].center().x))

rect(top, "TopMetal1", LC_X + 4.0, LC_Y - 7.0, LC_X + 8.0, LC_Y + 1.0)
lnf_pin = ("TopMetal1", "LNF", db.DBox(LC_X + 5.0, LC_Y - 6.8, LC_X + 7.0, LC_Y - 5.2))
mirror_gate = p_stage.pin("LNF", "Metal1")
trunk("LNF", LC_Y - 6.0, (mirror_gate, mirror_gate[2].center().x), (lr_pins[1], lr_pins[1][2].center().x),
      (lnf_pin, LC_X + 6.0))

# ---------------------------------------------------------------------
# Power-down
# ---------------------------------------------------------------------
# PD reaches the pull-downs and the park switches on one trunk under the
# second stage.
pd_y = 0.2 * vss_y
pd_drops = [(pin, pin[2].center().x) for pin in p_stage.pins if pin[:2] == ("Metal1", "PD")]

# The SUM park switch hangs on the far end of the pair's SUM and VCM buses,
# away from every OUT wire. Its tie is its own (LU.b).
PARK_X = 3.0
PARK_Y = PAIR_Y - gate_y["SUM"] - finger("XPKS") - BUS_GAP
p_park = park_sum.place(PARK_X, PARK_Y)
for net in ("SUM", "VCM"):
    bus = p_pair.pin(net, "Metal2")[2]
    end = p_park.pin(net, "Metal2")[2]
    rect(top, "Metal2", end.left, bus.bottom, bus.left + 0.5, bus.top, net)
tap(top, "ptap1", PARK_X - 2.6, PARK_Y - 2.0, PARK_X - 1.6, PARK_Y + 2.0)
park_gate = p_park.pin("PD", "Metal1")
pd_drops.append((park_gate, park_gate[2].center().x))

# VCM to the OUT park switch, from the clamp's VCM drop
vcm_corner = ("Metal2", "VCM", db.DBox(VCM_DROP - 0.2, vcm_clamp.bottom, VCM_DROP + 0.2, vcm_clamp.top))
park_vcm = p_stage.pin("VCM", "Metal2")
trunk("VCM", 0.5 * (vss_y + CLAMP_Y), (vcm_corner, VCM_DROP), (park_vcm, park_vcm[2].center().x))

trunk("PD", pd_y, *pd_drops)
label("PD", "Metal4", (pd_drops[0][1] + pd_drops[1][1]) / 2, pd_y)

pull_gate = p_sources.pin("PDN", "Metal1")
pdn_x = pull_gate[2].center().x
pdn_y = land(pull_gate, pdn_x)
riser("PDN", pdn_x, pdn_y, pdn_y + 1.0)
label("PDN", "Metal3", pdn_x, pdn_y + 1.0)

# ---------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------
shorts = check()
if shorts:
    sys.exit("nets too close:\n" + "\n".join(shorts[:20]))
os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])

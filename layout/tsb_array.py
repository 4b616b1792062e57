# =====================================================================
# tsb_array.py   4 x 4 sample cells in a dummy ring
# =====================================================================
import os
import sys

import klayout.db as db

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(TECH, "python"),
                os.path.join(TECH, "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ---------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------
ACTIV, GATPOLY, CONT, METAL1, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0)
METAL2, METAL3, NWELL, THICKOX = (10, 0), (30, 0), (31, 0), (44, 0)
METAL4, VIA3 = (50, 0), (49, 0)
METAL5, VIA4, TOPMETAL1 = (67, 0), (66, 0), (126, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}

# ---------------------------------------------------------------------
# Floorplan, um
# ---------------------------------------------------------------------
PITCH_X, PITCH_Y = 48.0, 64.0
COLUMNS, ROWS     = 4, 4                 # cells; the dummy ring adds one on each side
STRIP_Y           = 12.8                 # transistor strip above the row's track band
NODE_Y            = STRIP_Y + 11.0       # T and B bars and their stacks
CAP_X, CAP_Y      = 0.6, 26.4            # MIM origin, Metal5 plate 0.6 beyond
CAP_SIDE          = 36.5
TRACK_TOP, TRACK_PITCH = 12.0, 0.8
LEFT_EDGE         = -3.0

# channel lines on Metal2, x in the pitch cell and width
CHANNEL = {
    "VDD":    (39.0, 0.6),
    "L":      (40.4, 0.3),
    "VCM":    (41.6, 0.3),
    "OUT":    (42.8, 0.3),
    "VSS":    (44.2, 0.6),
}

# strip runs on Metal3 at the foot of the strip, y above STRIP_Y
RUN_Y = {"OUT": 2.8, "L": 3.7}

# SUM tube over each row's strip, SUM on Metal4 between Metal4 walls over
# a Metal3 floor and under a Metal5 roof, all on VCM
SUM_Y      = 7.69                        # above STRIP_Y, on RT's source stack
SUM_WIDTH  = 0.2
TUBE_GAP   = 0.8                         # SUM to walls, floor hole edge
WALL       = 0.3
EAVES      = (1.8, 1.25)                 # floor and roof beyond a row's walls, below and above
HOLE       = 0.3                         # floor opening around SUM's stack
TRUNK_X    = 46.1                        # in the last column's channel, clear of the dummy tab
VIA_SIZE, VIA_STEP = 0.19, 2.0

# devices: name, kind, w, l, active x and y above STRIP_Y, left and right terminals
DEVICES = [
    ("WT",  "nmosHV", "1.7u", "0.45u", 3.0,  2.5, "VCM", "T"),
    ("RT",  "nmosHV", "1.2u", "0.45u", 5.5,  6.8, "T",   "SUM"),  # raised so SUM climbs straight into the tube
    ("WB",  "nmosHV", "2u",   "0.45u", 9.0,  2.5, "L",   "B"),
    ("RB",  "nmosHV", "2u",   "0.45u", 11.5, 2.5, "B",   "OUT"),
    ("WBN", "pmosHV", "4u",   "0.4u",  19.5, 2.5, "L",   "B"),
    ("RBN", "pmosHV", "4u",   "0.4u",  22.5, 2.5, "B",   "OUT"),
]

# gate lines of a row, top track first
ROW_LINES = ["WT", "WB", "WBN"]
CELL_LINES = ["RT", "RB", "RBN"]


def track_y(gate, column):
    if gate in ROW_LINES:
        index = ROW_LINES.index(gate)
    else:
        index = 3 + 3 * column + CELL_LINES.index(gate)
    return TRACK_TOP - TRACK_PITCH * index


def gate_y(y_device):
    return STRIP_Y + y_device - 0.67      # gate contacts, below the device


def device(name):
    return next(entry for entry in DEVICES if entry[0] == name)


# ---------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


def via(cell, bottom, top, x, y):
    place(cell, pcell("via_stack", b_layer=bottom, t_layer=top), x, y)


def label(cell, layer, name, x1, y1, x2, y2):
    box(cell, PIN[layer], x1, y1, x2, y2)
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def hline(cell, layer, x1, x2, y, width):
    box(cell, layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vline(cell, layer, x, y1, y2, width):
    box(cell, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def tap_ring(cell, kind, x1, y1, x2, y2, bar, inset):
    # The bars abut at the corners, so no contacts overlap. One Metal1 ring
    # over them closes the notches that the bars' own Metal1 leaves there.
    ring = db.Region(db.DBox(x1 + inset, y1 + inset, x2 - inset, y2 - inset).to_itype(layout.dbu))
    ring -= db.Region(db.DBox(x1 + bar - inset, y1 + bar - inset, x2 - bar + inset, y2 - bar + inset).to_itype(layout.dbu))
    cell.shapes(layout.layer(*METAL1)).insert(ring)
    width = f"{bar:.2f}u"
    place(cell, pcell(kind, w=f"{x2 - x1:.2f}u", l=width), x1, y1)
    place(cell, pcell(kind, w=f"{x2 - x1:.2f}u", l=width), x1, y2 - bar)
    side = f"{y2 - y1 - 2 * bar:.2f}u"
    place(cell, pcell(kind, w=width, l=side), x1, y1 + bar)
    place(cell, pcell(kind, w=width, l=side), x2 - bar, y1 + bar)


def gate_x(kind, x):
    return x + (0.565 if kind == "nmosHV" else 0.54)


def terminal_x(kind, x, side):
    return x + (0.15 if side == 0 else (0.98 if kind == "nmosHV" else 0.93))


# ---------------------------------------------------------------------
# Sample cell
# ---------------------------------------------------------------------
def draw_cell():
    cell = layout.create_cell("tsb_cell")
    capacitor = pcell("cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    place(cell, capacitor, CAP_X, CAP_Y)

    # guard rings and thick oxide
    tap_ring(cell, "ptap1", 1.0, STRIP_Y + 0.3, 14.5, STRIP_Y + 12.7, 0.78, 0.14)
    tap_ring(cell, "ntap1", 17.0, STRIP_Y + 0.2, 26.0, STRIP_Y + 12.9, 1.0, 0.08)
    box(cell, NWELL, 16.3, STRIP_Y - 0.45, 26.7, STRIP_Y + 13.55)
    box(cell, THICKOX, 0.5, STRIP_Y - 0.6, 27.0, STRIP_Y + 13.7)

    # devices with their gate contacts
    ends = {}
    for name, kind, width, length, x, y, left, right in DEVICES:
        y_device, y_gate = STRIP_Y + y, gate_y(y)
        place(cell, pcell(kind, w=width, l=length, ng="1"), x, y_device)
        poly_right = 0.79 if kind == "nmosHV" else 0.74
        box(cell, GATPOLY, x + 0.34, y_gate - 0.28, x + poly_right, y_device)
        xg = gate_x(kind, x)
        box(cell, CONT, xg - 0.08, y_gate - 0.08, xg + 0.08, y_gate + 0.08)
        via(cell, "Metal1", "Metal2", xg, y_gate)
        top = y_device + float(width[:-1])
        for side, net in ((0, left), (1, right)):
            ends.setdefault(net, []).append((terminal_x(kind, x, side), y_device, top))

    # OUT and L runs to their channel lines
    for net, level in RUN_Y.items():
        y = STRIP_Y + level
        for xt, _, _ in ends[net]:
            via(cell, "Metal1", "Metal3", xt, y)
        x_line = CHANNEL[net][0]
        hline(cell, METAL3, min(xt for xt, _, _ in ends[net]), x_line, y, 0.3)
        via(cell, "Metal2", "Metal3", x_line, y)

    # SUM straight up from RT into the tube
    (x_sum, _, _), = ends["SUM"]
    via(cell, "Metal1", "Metal4", x_sum, STRIP_Y + SUM_Y)

    # VCM guard between SUM's stack and WB's B side, tied to the floor
    x_guard = (x_sum + min(xt for xt, _, _ in ends["B"])) / 2
    vline(cell, METAL1, x_guard, STRIP_Y + 4.9, STRIP_Y + SUM_Y + 1.9, 0.3)
    via(cell, "Metal1", "Metal3", x_guard, STRIP_Y + SUM_Y + 1.6)

    # WT's VCM side up to the tube floor
    (x_vcm, _, top), = ends["VCM"]
    y_vcm = STRIP_Y + SUM_Y - 0.6
    box(cell, METAL1, x_vcm - 0.08, top - 0.1, x_vcm + 0.08, y_vcm)
    via(cell, "Metal1", "Metal3", x_vcm, y_vcm)

    # top plate T, joined at RT's foot away from SUM's stack, then up
    # under the tube to TopMetal1
    (x_t, _, top_wt), (x_rt, foot_rt, _) = sorted(ends["T"])
    hline(cell, METAL1, x_t - 0.08, x_rt + 0.08, foot_rt + 0.2, 0.3)
    box(cell, METAL1, x_t - 0.08, top_wt - 0.1, x_t + 0.08, NODE_Y + 0.15)
    via(cell, "Metal1", "TopMetal1", x_t, NODE_Y)
    box(cell, TOPMETAL1, x_t - 0.82, NODE_Y, x_t + 0.82, CAP_Y + 0.6)

    # bottom plate B, one stack for each pair of switches
    b_ends = sorted(ends["B"])
    for pair in (b_ends[0:2], b_ends[2:4]):
        for xt, _, top in pair:
            box(cell, METAL1, xt - 0.08, top - 0.1, xt + 0.08, NODE_Y + 0.15)
        left, right = pair[0][0], pair[1][0]
        hline(cell, METAL1, left - 0.08, right + 0.08, NODE_Y, 0.3)
        x_b = (left + right) / 2
        via(cell, "Metal1", "Metal5", x_b, NODE_Y)
        box(cell, METAL5, x_b - 0.35, NODE_Y - 0.3, x_b + 0.35, CAP_Y - 0.5)

    # ring taps to the supply lines
    x_vss, y_vss = 14.11, STRIP_Y + 12.31
    via(cell, "Metal1", "Metal3", x_vss, y_vss)
    hline(cell, METAL3, x_vss, CHANNEL["VSS"][0], y_vss, 0.3)
    via(cell, "Metal2", "Metal3", CHANNEL["VSS"][0], y_vss)
    hline(cell, METAL1, 25.5, CHANNEL["VDD"][0], STRIP_Y + 5.0, 0.4)
    via(cell, "Metal1", "Metal2", CHANNEL["VDD"][0], STRIP_Y + 5.0)
    return cell


# ---------------------------------------------------------------------
# Dummy cell, both plates on VSS
# ---------------------------------------------------------------------
def draw_dummy():
    cell = layout.create_cell("tsb_dummy")
    place(cell, pcell("cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u"), CAP_X, CAP_Y)
    x_vss, y_tab = CHANNEL["VSS"][0], CAP_Y + CAP_SIDE / 2
    box(cell, METAL5, CAP_X + CAP_SIDE, y_tab - 0.8, x_vss + 0.35, y_tab + 0.8)
    box(cell, TOPMETAL1, CAP_X + CAP_SIDE - 0.1, y_tab - 0.82, x_vss + 0.82, y_tab + 0.82)
    via(cell, "Metal2", "TopMetal1", x_vss, y_tab)
    return cell


# ---------------------------------------------------------------------
# SUM tube
# ---------------------------------------------------------------------
def region(*boxes):
    result = db.Region()
    for x1, y1, x2, y2 in boxes:
        result.insert(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
    return result


def grown(shapes, distance):
    return shapes.sized(round(distance / layout.dbu), round(distance / layout.dbu), 5)


def stitch(top, walls, via_layer, lines):
    # single vias along the wall centre lines, kept where the wall holds them whole
    holder = grown(walls, -0.05)
    half = VIA_SIZE / 2
    placed = []
    for (x1, y1), (x2, y2) in lines:
        steps = int(max(abs(x2 - x1), abs(y2 - y1)) / VIA_STEP)
        for k in range(steps + 1):
            x = round((x1 + (x2 - x1) * k / max(steps, 1)) / 0.005) * 0.005
            y = round((y1 + (y2 - y1) * k / max(steps, 1)) / 0.005) * 0.005
            if any(abs(x - u) < 1.0 and abs(y - v) < 1.0 for u, v in placed):
                continue
            cut = region((x - half, y - half, x + half, y + half))
            if (cut - holder).is_empty():
                top.shapes(layout.layer(*via_layer)).insert(cut)
                placed.append((x, y))


def draw_tube(top):
    half = SUM_WIDTH / 2
    x_trunk = COLUMNS * PITCH_X + TRUNK_X
    y_port = -6.0
    rows = [(d + 1) * PITCH_Y + STRIP_Y + SUM_Y for d in range(ROWS)]
    _, kind, _, _, x_rt, _, _, _ = device("RT")
    x_stack = terminal_x(kind, x_rt, 1)
    x_first = PITCH_X - 2.0                 # every cell sees the tube pass over WT

    # SUM itself, with the stacks' pads
    trunk = region((x_trunk - half, y_port, x_trunk + half, rows[-1] + half))
    pads, runs = db.Region(), db.Region()
    for y in rows:
        runs += region((x_first, y - half, x_trunk + half, y + half))
        for c in range(COLUMNS):
            x = (c + 1) * PITCH_X + x_stack
            pads += region((x - 0.35, y - 0.305, x + 0.35, y + 0.305))
    sum_metal = (trunk + runs + pads).merged()
    top.shapes(layout.layer(*METAL4)).insert(sum_metal)
    label(top, METAL4, "SUM", x_trunk - half, y_port, x_trunk + half, y_port + 0.3)

    # walls, floor and roof on VCM, open only at the port
    keep = region((-20.0, y_port + 1.0, (COLUMNS + 3) * PITCH_X, (ROWS + 2) * PITCH_Y))
    outer = grown(sum_metal, TUBE_GAP + WALL) & keep
    walls = outer - grown(sum_metal, TUBE_GAP)
    cover = outer.dup()
    reach = TUBE_GAP + WALL + 0.305
    for y in rows:
        cover += region((x_first - TUBE_GAP - WALL, y - reach - EAVES[0],
                         x_trunk + TUBE_GAP + WALL, y + reach + EAVES[1]))
    cover = cover.merged() & keep
    top.shapes(layout.layer(*METAL4)).insert(walls)
    top.shapes(layout.layer(*METAL3)).insert(cover - grown(pads, HOLE))
    top.shapes(layout.layer(*METAL5)).insert(cover)

    offset = half + TUBE_GAP + WALL / 2
    lines = []
    for y in rows:
        for side in (-offset, offset):
            lines.append(((x_first - 1.0, y + side), (x_trunk + offset, y + side)))
    for side in (-offset, offset):
        lines.append(((x_trunk + side, y_port + 1.2), (x_trunk + side, rows[-1] + offset)))
    stitch(top, walls, VIA3, lines)
    stitch(top, walls, VIA4, lines)
    return rows


# ---------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------
def draw_array():
    top = layout.create_cell("tsb_array")
    cell, dummy = draw_cell(), draw_dummy()
    height = (ROWS + 2) * PITCH_Y

    def line_x(i, net):
        return i * PITCH_X + CHANNEL[net][0]

    # cells and dummy ring
    for j in range(ROWS + 2):
        for i in range(COLUMNS + 2):
            inside = 1 <= i <= COLUMNS and 1 <= j <= ROWS
            place(top, cell if inside else dummy, i * PITCH_X, j * PITCH_Y)

    # VSS lines in every column, joined below the array on Metal2
    for i in range(COLUMNS + 2):
        vline(top, METAL2, line_x(i, "VSS"), -4.5, height, CHANNEL["VSS"][1])
    for y in (-1.8, -4.2):
        hline(top, METAL2, line_x(0, "VSS") - 0.3, line_x(COLUMNS + 1, "VSS") + 0.3, y, 0.6)
    label(top, METAL2, "VSS", line_x(0, "VSS") - 0.3, -4.5, line_x(0, "VSS") + 0.3, -3.9)

    # SUM tube, tied to the VCM lines where it crosses them
    rows = draw_tube(top)
    for i in range(1, COLUMNS + 1):
        for y in rows:
            via(top, "Metal2", "Metal3", line_x(i, "VCM"), y)

    # VCM lid over the OUT and VCM lines between the track bands. Without
    # it every top plate couples to the OUT lines across the channel.
    lids = []
    for d in range(ROWS):
        base = (d + 1) * PITCH_Y
        end = height + 1.2 if d == ROWS - 1 else base + PITCH_Y + 0.4
        lids += [(base + STRIP_Y + RUN_Y["OUT"] + 0.555, base + 24.7), (base + 25.55, end)]
    for i in range(1, COLUMNS + 1):
        x_vcm = line_x(i, "VCM")
        for y1, y2 in lids:
            box(top, METAL3, x_vcm - 0.35, y1, line_x(i, "OUT") + 0.7, y2)
            via(top, "Metal2", "Metal3", x_vcm, y2 - 0.5)

    # OUT, VCM and VDD joined above the array, L lines to the top edge
    joins = {"OUT": height + 2.0, "VCM": height + 4.0, "VDD": height + 6.0}
    for i in range(1, COLUMNS + 1):
        for net, y in joins.items():
            vline(top, METAL2, line_x(i, net), PITCH_Y, y + 0.3, CHANNEL[net][1])
            via(top, "Metal2", "Metal3", line_x(i, net), y)
        vline(top, METAL2, line_x(i, "L"), PITCH_Y, height + 8.0, 0.3)
        label(top, METAL2, f"L{i - 1}", line_x(i, "L") - 0.15, height + 7.4, line_x(i, "L") + 0.15, height + 8.0)
    for net, y in joins.items():
        hline(top, METAL3, line_x(1, net) - 0.35, line_x(COLUMNS, net) + 0.35, y, 0.6)
        label(top, METAL3, net, line_x(1, net) - 0.35, y - 0.3, line_x(1, net) + 0.35, y + 0.3)

    # gate lines of each row, from the stubs to the left edge
    for d in range(ROWS):
        base = (d + 1) * PITCH_Y
        reach = {}
        for c in range(COLUMNS):
            x_cell = (c + 1) * PITCH_X
            for name, kind, _, _, x, y_device, _, _ in DEVICES:
                xg = x_cell + gate_x(kind, x)
                y = base + track_y(name, c)
                vline(top, METAL2, xg, y - 0.3, base + gate_y(y_device), 0.3)
                via(top, "Metal2", "Metal3", xg, y)
                net = f"{name}{d}" if name in ROW_LINES else f"{name}{4 * d + c}"
                reach[net] = (max(reach.get(net, (0, 0))[0], xg + 0.35), y)
        for net, (x_end, y) in reach.items():
            hline(top, METAL3, LEFT_EDGE, x_end, y, 0.24)
            label(top, METAL3, net, LEFT_EDGE, y - 0.12, LEFT_EDGE + 0.5, y + 0.12)
    return top


if __name__ == "__main__":
    draw_array()
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    layout.write(sys.argv[1])

import os
from collections import defaultdict

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "thickox": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METAL = {"metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50}

# floorplan in um, with the P side at x < 0 and mirrored
COLUMN = 67.34
TAIL_LEFT = -COLUMN / 2
LEFT = TAIL_LEFT - 5.0 - COLUMN
# Rows are 3.2 um apart, so each drain track (P) stays 0.85 um from the next row's source track.
# At 2.6 um that coupling put 160 fF of wiring on P instead of 70 fF.
PITCH = 3.2
TOPS = [0.6 + PITCH * row for row in range(9)]
SWITCH = TOPS[-1] + 2.6
RING = SWITCH + 6.9
STRIP = SWITCH + 9.0
CKB_LEVEL = SWITCH + 7.0
TRIMS = ["TRIM6", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "TRIMQ"]
LEVELS = {name: CKB_LEVEL + 0.7 * (index + 1) for index, name in enumerate(TRIMS)}
SPLIT = -38.0
BUS = -2.5
VBP_LEVEL = -1.3
OUTP_LEVEL, OUTN_LEVEL = -19.0, -19.7
BOTTOM = -21.2

# P-side mirrors: row, x offset, w, l, ng, source net
LEGS = [
    *[(row, 0.0, 4.8, 8, 8, "SP6") for row in range(4)],
    (4, 0.0, 4.8, 8, 8, "SP5"), (5, 0.0, 4.8, 8, 8, "SP5"),
    (6, 0.0, 4.8, 8, 8, "SP4"),
    (7, 0.0, 2.4, 8, 4, "SP3"), (7, 34.42, 1.2, 8, 2, "SP2"), (7, 52.08, 0.6, 8, 1, "SP1"),
    (8, 0.0, 0.6, 16, 1, "SP0"), (8, 17.28, 0.3, 16, 1, "SPQ"),
]
TRUNKS = {"SP0": 8.0, "SP6": 14.0, "SP5": 20.0, "SPQ": 25.0, "SP3": 31.0, "SP4": 37.0, "SP2": 43.0, "SP1": 56.0}
DRAINS = (17.0, 28.0)
SWITCHES = [("SP6", 4.8, 1, "TRIM6"), ("SP5", 2.4, 1, "TRIM5"), ("SP4", 1.2, 1, "TRIM4"), ("SP3", 0.6, 1, "TRIM3"),
            ("SP2", 0.3, 1, "TRIM2"), ("SP1", 0.15, 2, "TRIM1"), ("SP0", 0.15, 2, "TRIM0"), ("SPQ", 0.15, 2, "TRIMQ")]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator_core")
side = layout.create_cell("comparator_side")
variants = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, low, high, pads=None):
    for level in range(low, high):
        square(cell, f"via{level}", x, y, 0.19)
    for level in range(low, high + 1) if pads is None else pads:
        square(cell, f"metal{level}", x, y, 0.31 if level == 1 else 0.38)


def wire(cell, layer, x, y1, y2, width=0.3):
    box(cell, layer, x - width / 2, min(y1, y2) - 0.15, x + width / 2, max(y1, y2) + 0.15)


def track(cell, layer, y, x1, x2, width=0.3):
    box(cell, layer, min(x1, x2) - 0.15, y - width / 2, max(x1, x2) + 0.15, y + width / 2)


def contact(cell, x, y):
    square(cell, "poly", x, y, 0.30)
    square(cell, "cont", x, y, 0.16)
    square(cell, "metal1", x, y, 0.31)


def tie(cell, x1, y1, x2, y2, substrate):
    box(cell, "activ", x1, y1, x2, y2)
    box(cell, "metal1", x1, y1, x2, y2)
    if substrate:
        box(cell, "psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    columns, rows = int((x2 - x1 - 0.3) / 0.36) + 1, int((y2 - y1 - 0.3) / 0.36) + 1
    for column in range(columns):
        for row in range(rows):
            square(cell, "cont", (x1 + x2) / 2 + 0.36 * (column - (columns - 1) / 2),
                   (y1 + y2) / 2 + 0.36 * (row - (rows - 1) / 2), 0.16)


def ring(cell, x1, y1, x2, y2, substrate, sides=("bottom", "top", "left", "right")):
    width = 0.6
    parts = {"bottom": (x1, y1, x2, y1 + width), "top": (x1, y2 - width, x2, y2),
             "left": (x1, y1 + width, x1 + width, y2 - width), "right": (x2 - width, y1 + width, x2, y2 - width)}
    for name in sides:
        tie(cell, *parts[name], substrate)


def label(layer, text, x, y):
    top.shapes(layout.layer(METAL[layer], 25)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def variant(kind, **sizes):
    key = (kind, *sorted(sizes.items()))
    if key not in variants:
        cell = layout.create_cell(kind, "SG13_dev", {name: str(value) if name == "ng" else f"{value}u"
                                                     for name, value in sizes.items()})

        def boxes(layer):
            found = {(item.left, item.bottom, item.right, item.top) for item in
                     (shape.dbbox() for shape in cell.shapes(layout.layer(*LAYERS[layer])).each())}
            return [db.DBox(*corners) for corners in sorted(found)]

        variants[key] = cell, boxes("metal1"), boxes("poly"), cell.dbbox_per_layer(layout.layer(*LAYERS["activ"]))
    return variants[key]


class Device:
    def __init__(self, cell, kind, x, y, **sizes):
        variant_cell, stripes, gates, active = variant(kind, **sizes)
        shift = db.DVector(x, y)
        cell.insert(db.DCellInstArray(variant_cell.cell_index(), db.DTrans(shift)))
        self.stripes = [item.moved(shift) for item in stripes]
        self.gates = [item.moved(shift) for item in gates]
        self.active = active.moved(shift)


def mirror_row(cell, left, top_edge, pieces, shared_source, taps):
    devices = [Device(cell, "pmos", left + offset, top_edge - w / ng, w=w, l=l, ng=ng) for offset, w, l, ng in pieces]
    box(cell, "poly", left - 0.6, top_edge + 0.18, left + COLUMN + 0.6, top_edge + 0.48)
    bottom = min(device.active.bottom for device in devices)
    box(cell, "psd", left - 0.18, bottom - 0.3, left + COLUMN + 0.18, top_edge + 0.3)
    for end, outward in ((left, -1), (left + COLUMN, 1)):
        contact(cell, end + 0.4 * outward, top_edge + 0.33)
        box(cell, "metal1", end + 0.245 * outward, top_edge + 0.175, end + 1.355 * outward, top_edge + 0.485)
        via(cell, end + 1.2 * outward, top_edge + 0.33, 1, 3)
    for device in devices:
        for index, stripe in enumerate(device.stripes):
            x = stripe.center().x
            if index % 2 == 0:
                box(cell, "metal1", stripe.left, stripe.top, stripe.right, top_edge + 0.95)
                via(cell, x, top_edge + 0.95, 1, 2, pads=(1,))
            else:
                box(cell, "metal1", stripe.left, top_edge - 1.10, stripe.right, stripe.bottom)
                via(cell, x, top_edge - 1.10, 1, 2, pads=(1,))
        if not shared_source:
            box(cell, "metal2", device.active.left, top_edge + 0.80, device.active.right, top_edge + 1.10)
    if shared_source:
        box(cell, "metal2", left, top_edge + 0.80, left + COLUMN, top_edge + 1.10)
    drains = [stripe.center().x for device in devices for stripe in device.stripes[1::2]] + list(taps)
    track(cell, "metal2", top_edge - 1.10, min(drains), max(drains))
    return devices


def gate_trunks(cell, left):
    for x in (left - 1.2, left + COLUMN + 1.2):
        wire(cell, "metal3", x, VBP_LEVEL, TOPS[-1] + 0.33)
        via(cell, x, VBP_LEVEL, 3, 4, pads=())


# P side: mirrors, switches, capacitor, latch half and resets
def draw_side(cell):
    rows = defaultdict(list)
    sources = defaultdict(list)
    for row, offset, w, l, ng, net in LEGS:
        rows[row].append((offset, w, l, ng))
        sources[net].append(row)
    for row, pieces in rows.items():
        mirror_row(cell, LEFT, TOPS[row], pieces, shared_source=False, taps=[LEFT + x for x in DRAINS])
    gate_trunks(cell, LEFT)

    for offset in DRAINS:
        x = LEFT + offset
        wire(cell, "metal3", x, BUS, TOPS[-1] - 1.10)
        for top_edge in TOPS:
            via(cell, x, top_edge - 1.10, 2, 3, pads=())
        via(cell, x, BUS, 3, 4, pads=())
    track(cell, "metal4", BUS, LEFT + DRAINS[0], -3.0)

    # switches, drain on the right stripe above its trunk
    sup_left = 0
    for net, w, l, trim in SWITCHES:
        x_trunk = LEFT + TRUNKS[net]
        x_device = x_trunk - variant("pmos", w=w, l=l, ng=1)[1][1].center().x
        device = Device(cell, "pmos", x_device, SWITCH, w=w, l=l, ng=1)
        source, drain = device.stripes
        gate = device.gates[0]
        box(cell, "metal1", drain.left, SWITCH - 0.5, drain.right, drain.bottom)
        via(cell, x_trunk, SWITCH - 0.5, 1, 3)
        wire(cell, "metal3", x_trunk, min(TOPS[row] for row in sources[net]) + 0.95, SWITCH - 0.5)
        for row in sources[net]:
            via(cell, x_trunk, TOPS[row] + 0.95, 2, 3, pads=())
        x_gate = gate.center().x
        box(cell, "poly", gate.left, gate.top, gate.right, SWITCH + 5.30)
        contact(cell, x_gate, SWITCH + 5.15)
        via(cell, x_gate, SWITCH + 5.15, 1, 3)
        wire(cell, "metal3", x_gate, SWITCH + 5.15, LEVELS[trim])
        via(cell, x_gate, LEVELS[trim], 3, 4, pads=())
        track(cell, "metal4", LEVELS[trim], x_gate, SPLIT)
        x_source = source.center().x
        box(cell, "metal1", source.left, source.top, source.right, SWITCH + 6.05)
        via(cell, x_source, SWITCH + 6.05, 1, 2, pads=(1,))
        sup_left = min(sup_left, source.left)
    box(cell, "metal2", sup_left - 0.2, SWITCH + 5.90, 0, SWITCH + 6.20)

    # clock of the resets
    x_clock = LEFT + COLUMN + 2.5
    wire(cell, "metal3", x_clock, -16.37, CKB_LEVEL)
    via(cell, x_clock, CKB_LEVEL, 3, 4, pads=())
    via(cell, x_clock, -16.37, 2, 3, pads=())

    # integration capacitor, top plate on the bus
    Device(cell, "cmim", -28.9, -7.6, w=1.2, l=1.2)
    box(cell, "topmetal1", -29.0, -7.63, -27.34, -1.68)
    # bottom plate out to the vss via stack
    box(cell, "metal5", -30.6, -8.3, -29.3, -7.3)
    square(cell, "topvia1", -28.0, BUS, 0.42)
    square(cell, "metal5", -28.0, BUS, 0.62)
    square(cell, "via4", -28.0, BUS, 0.19)
    via(cell, -30.3, -8.0, 3, 5)
    wire(cell, "metal3", -30.3, -8.0, -20.4)
    via(cell, -30.3, -20.4, 1, 3)

    # latch half and resets
    latch_n = Device(cell, "nmos", -8.38, -17.0, w=0.5, l=0.2, ng=1)
    latch_p = Device(cell, "pmos", -8.38, -15.3, w=0.5, l=0.2, ng=1)
    reset_out = Device(cell, "nmos", -11.18, -17.0, w=0.3, l=1, ng=1)
    reset_node = Device(cell, "nmos", -13.68, -17.0, w=0.3, l=1, ng=1)
    gate = latch_n.gates[0]
    box(cell, "poly", gate.left, gate.top, gate.right, latch_p.gates[0].bottom)
    box(cell, "poly", -8.39, -16.05, gate.right, -15.75)
    square(cell, "cont", -8.24, -15.9, 0.16)
    square(cell, "metal1", -8.24, -15.9, 0.31)
    via(cell, -8.24, -15.9, 1, 3)
    wire(cell, "metal3", -8.24, -15.9, OUTN_LEVEL)
    drain = latch_n.stripes[1]
    box(cell, "metal1", drain.left, drain.top, drain.right, latch_p.stripes[1].bottom)
    via(cell, drain.center().x, -15.35, 1, 3)
    wire(cell, "metal3", drain.center().x, -15.35, OUTN_LEVEL)
    via(cell, drain.center().x, -17.5, 2, 3, pads=(2,))
    source = latch_p.stripes[0]
    box(cell, "metal1", source.left, source.top, source.right, -14.3)
    via(cell, source.center().x, -14.3, 1, 2)
    x_node = reset_node.stripes[0].center().x
    track(cell, "metal2", -14.3, source.center().x, x_node)
    via(cell, x_node, -14.3, 2, 3, pads=(2,))
    drain = reset_out.stripes[0]
    box(cell, "metal1", drain.left, -17.5, drain.right, drain.bottom)
    via(cell, drain.center().x, -17.5, 1, 2)
    track(cell, "metal2", -17.5, drain.center().x, latch_n.stripes[1].center().x)
    drain = reset_node.stripes[0]
    box(cell, "metal1", drain.left, drain.top, drain.right, -15.6)
    via(cell, x_node, -15.6, 1, 3)
    wire(cell, "metal3", x_node, -15.6, BUS)
    via(cell, x_node, BUS, 3, 4, pads=())
    for stripe in (latch_n.stripes[0], reset_out.stripes[1], reset_node.stripes[1]):
        box(cell, "metal1", stripe.left, -17.9, stripe.right, stripe.bottom)
    box(cell, "poly", reset_node.gates[0].left, -16.52, reset_out.gates[0].right, -16.22)
    square(cell, "cont", -11.59, -16.37, 0.16)
    square(cell, "metal1", -11.59, -16.37, 0.31)
    via(cell, -11.59, -16.37, 1, 2)
    track(cell, "metal2", -16.37, -11.59, x_clock)

    # latch wells and ties
    box(cell, "nwell", -10.3, -15.8, -7.0, -14.2)
    tie(cell, -10.0, -15.5, -9.4, -14.6, substrate=False)
    via(cell, -9.7, -15.05, 1, 3)
    wire(cell, "metal3", -9.7, -15.05, VBP_LEVEL)
    via(cell, -9.7, VBP_LEVEL, 1, 3)
    tie(cell, -14.2, -18.5, -7.3, -17.9, substrate=True)
    box(cell, "metal1", -14.2, -20.1, -13.6, -18.5)


draw_side(side)
top.insert(db.DCellInstArray(side.cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(side.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(0, 0))))

# tail
for row, top_edge in enumerate(TOPS):
    pieces = [(0.0, 4.8, 8, 8)] if row < 8 else [((COLUMN - 33.82) / 2, 2.4, 8, 4)]
    mirror_row(top, TAIL_LEFT, top_edge, pieces, shared_source=True, taps=(-5.0, 5.0))
gate_trunks(top, TAIL_LEFT)
track(top, "metal4", VBP_LEVEL, LEFT - 1.2, -LEFT + 1.2)
for x in (-29.0, 29.0):
    wire(top, "metal3", x, VBP_LEVEL, RING)
    via(top, x, VBP_LEVEL, 1, 3)
    via(top, x, RING, 1, 3)
    for top_edge in TOPS:
        via(top, x, top_edge + 0.95, 2, 3, pads=())
for x in (-5.0, 5.0):
    wire(top, "metal3", x, -14.5, TOPS[-1] - 1.10)
    for top_edge in TOPS:
        via(top, x, top_edge - 1.10, 2, 3, pads=())

# switch sources to the vdda row
box(top, "metal1", -0.77, TOPS[-1] + 0.95, -0.61, 29.6)
box(top, "metal1", -0.77, 29.0, 0.77, 29.6)
box(top, "metal1", 0.61, 29.0, 0.77, SWITCH + 6.05)
via(top, -0.69, TOPS[-1] + 0.95, 1, 2, pads=(1,))
via(top, 0.69, SWITCH + 6.05, 1, 2, pads=(1,))
track(top, "metal4", CKB_LEVEL, LEFT + COLUMN + 2.5, -(LEFT + COLUMN + 2.5))

# trim and clock inverters
slots = {name: (index - 4 + (index >= 4)) * 2.6 for index, name in enumerate(TRIMS)}
slots["CK"] = 0.0
for name, x in slots.items():
    nmos = Device(top, "nmos", x - 0.405, STRIP, w=0.3, l=0.13, ng=1)
    pmos = Device(top, "pmos", x - 0.405, STRIP + 1.5, w=0.6 if name == "CK" else 0.3, l=0.13, ng=1)
    gate = nmos.gates[0]
    box(top, "poly", gate.left, gate.top, gate.right, pmos.gates[0].bottom)
    box(top, "poly", x - 0.5, STRIP + 0.75, gate.right, STRIP + 1.05)
    square(top, "cont", x - 0.35, STRIP + 0.9, 0.16)
    square(top, "metal1", x - 0.35, STRIP + 0.9, 0.31)
    via(top, x - 0.35, STRIP + 0.9, 1, 3)
    drain = nmos.stripes[1]
    box(top, "metal1", drain.left, drain.top, drain.right, pmos.stripes[1].bottom)
    via(top, x + 0.255, STRIP + 1.65, 1, 3)
    box(top, "metal1", nmos.stripes[0].left, STRIP - 0.6, nmos.stripes[0].right, nmos.stripes[0].bottom)
    box(top, "metal1", pmos.stripes[0].left, pmos.stripes[0].top, pmos.stripes[0].right, STRIP + 2.7)
    if name == "CK":
        wire(top, "metal3", x - 0.35, STRIP + 0.9, STRIP + 4.2)
        label("metal3", "CK", x - 0.35, STRIP + 4.2)
        wire(top, "metal3", x + 0.255, STRIP + 1.65, CKB_LEVEL)
        via(top, x + 0.255, CKB_LEVEL, 3, 4, pads=())
        continue
    level = LEVELS[name]
    wire(top, "metal3", x - 0.35, STRIP + 0.9, level)
    via(top, x - 0.35, level, 3, 4, pads=())
    wire(top, "metal3", x + 0.255, STRIP + 1.65, level)
    via(top, x + 0.255, level, 3, 4, pads=())
    track(top, "metal4", level, SPLIT, x - 0.35)
    track(top, "metal4", level, x + 0.255, -SPLIT)
    label("metal4", name, SPLIT + 1.0, level)
box(top, "nwell", -12.3, STRIP + 0.9, 12.3, STRIP + 3.6)
tie(top, -12.0, STRIP + 2.7, 12.0, STRIP + 3.3, substrate=False)
for x in (-11.7, 11.7):
    via(top, x, STRIP + 3.0, 1, 3)
    wire(top, "metal3", x, RING, STRIP + 3.0)
    via(top, x, RING, 1, 3)

# input pair, common centroid in two rows with a shorted dummy at each end
upper = Device(top, "pmosHV", -1.91, -10.8, w=20, l=0.5, ng=4)
lower = Device(top, "pmosHV", -1.91, -17.0, w=20, l=0.5, ng=4)
for device, nets in ((upper, ("P", "P", "TAIL", "Q", "Q")), (lower, ("Q", "Q", "TAIL", "P", "P"))):
    bottom = device.active.bottom
    levels = {nets[0]: bottom + 1.0, "TAIL": bottom + 2.5, nets[-1]: bottom + 4.0}
    for stripe, net in zip(device.stripes, nets):
        via(top, stripe.center().x, levels[net], 1, 2, pads=(1,))
    track(top, "metal2", levels["P"], -3.0, 3.0)
    track(top, "metal2", levels["Q"], -3.0, 3.0)
    track(top, "metal2", levels["TAIL"], -5.0, 5.0)
    via(top, -3.0, levels["P"], 2, 3, pads=())
    via(top, 3.0, levels["Q"], 2, 3, pads=())
    for x in (-5.0, 5.0):
        via(top, x, levels["TAIL"], 2, 3, pads=())
    for x in (-3.9, 3.9):
        via(top, x, levels["TAIL"], 1, 2, pads=())
for x in (-3.0, 3.0):
    wire(top, "metal3", x, lower.active.bottom + 1.0, BUS)
    via(top, x, BUS, 3, 4, pads=())

top_edge = upper.active.top
for gate in upper.gates:
    box(top, "poly", gate.left, gate.top, gate.right, top_edge + 0.55)
    square(top, "cont", gate.center().x, top_edge + 0.4, 0.16)
    square(top, "metal1", gate.center().x, top_edge + 0.4, 0.31)
bottom = lower.active.bottom
for index, gate in enumerate(lower.gates):
    depth = 1.2 if index == 2 else 0.4
    box(top, "poly", gate.left, bottom - depth - 0.15, gate.right, gate.bottom)
    square(top, "cont", gate.center().x, bottom - depth, 0.16)
    square(top, "metal1", gate.center().x, bottom - depth, 0.31)
for device, edge, sign in ((upper, top_edge, 1), (lower, bottom, -1)):
    for stripe, gate in ((device.stripes[0], device.gates[0]), (device.stripes[-1], device.gates[-1])):
        box(top, "metal1", stripe.left, edge, stripe.right, edge + 0.555 * sign)
        inner = gate.center().x + 0.155 * (1 if stripe.left < 0 else -1)
        box(top, "metal1", stripe.left if stripe.left < 0 else stripe.right, edge + 0.245 * sign, inner, edge + 0.555 * sign)
for gate, y, x in ((upper.gates[1], top_edge + 0.4, -1.3), (upper.gates[2], top_edge + 0.4, 1.3),
                   (lower.gates[1], bottom - 0.4, 1.3), (lower.gates[2], bottom - 1.2, -1.3)):
    via(top, gate.center().x, y, 1, 2)
    track(top, "metal2", y, gate.center().x, x)
    via(top, x, y, 2, 3, pads=(2,))
for x, name in ((-1.3, "INP"), (1.3, "INN")):
    wire(top, "metal3", x, top_edge + 0.4, BOTTOM)
    label("metal3", name, x, BOTTOM)
box(top, "thickox", -2.9, bottom - 1.6, 2.9, top_edge + 0.75)
box(top, "nwell", -4.5, -19.8, 4.5, -3.8)
ring(top, -4.2, -19.5, 4.2, -4.1, substrate=False)

# latch cross-coupling
track(top, "metal4", OUTP_LEVEL, -8.24, 7.65)
track(top, "metal4", OUTN_LEVEL, -7.65, 8.24)
for x, y in ((-8.24, OUTP_LEVEL), (7.65, OUTP_LEVEL), (-7.65, OUTN_LEVEL), (8.24, OUTN_LEVEL)):
    via(top, x, y, 3, 4, pads=())
label("metal4", "OUTP", 0.0, OUTP_LEVEL)
label("metal4", "OUTN", 0.0, OUTN_LEVEL)

# wells and guard rings
box(top, "nwell", LEFT - 2.7, -1.9, -LEFT + 2.7, RING + 0.6)
ring(top, LEFT - 2.4, -1.6, -LEFT + 2.4, RING + 0.3, substrate=False)
ring(top, LEFT - 3.6, -2.8, -LEFT + 3.6, RING + 1.5, substrate=True)
ring(top, -34.0, -20.7, 34.0, -2.2, substrate=True, sides=("bottom", "left", "right"))
label("metal1", "VDDA", 0.0, -1.3)
label("metal1", "VSS", 0.0, -20.4)
label("metal4", "VBP", 0.0, VBP_LEVEL)

os.makedirs("build/gds", exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write("build/gds/comparator_core.gds", options)

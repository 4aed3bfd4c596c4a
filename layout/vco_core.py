"""Draws the ring core vco_core and writes its well-junction subcircuit."""

import math
import os
import sys

import klayout.db as db

# SIZES
# Taken from circuit/vco_stage.spice, circuit/vco_bank.spice and circuit/vco_core.spice. Finger width is
# w / nf; rows split a device into equal rows of fingers.
SIZES = {
    "pair": dict(w=60, l=0.25, nf=12),
    "tail": dict(w=625, l=1.0, nf=125, rows=5),
    "follow": dict(w=200, l=0.5, nf=40, rows=2),
    "tune": dict(w=8, l=0.15, nf=2),
    "cross": dict(w=40, l=0.15, nf=8),
    "ctail": dict(w=125, l=1.0, nf=25),
    "shunt": dict(w=80, l=0.15, nf=16),
    "switch": dict(w=6, l=0.15, nf=1),
    "run_p": dict(w=12, l=0.15, nf=4),
    "run_n": dict(w=8, l=0.15, nf=2),
    "bit_p": dict(w=1, l=0.15, nf=1),
    "bit_n": dict(w=0.5, l=0.15, nf=1),
    "gate_res": dict(w=0.69, l=20),
    "mid_res": dict(w=0.35, l=22),
    "drain_res": dict(w=0.35, l=22),
    "unit": dict(w=4.1, l=4.1),
}
BITS = [1, 2, 4, 8]  # units a bit

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut layer between a metal and the next: size, space, margin inside both metals
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085),
    "met2": ("via2", 0.2, 0.2, 0.085),
    "met3": ("via3", 0.2, 0.2, 0.09),
    "met4": ("via4", 0.8, 0.8, 0.31),
}

SD = 0.29  # source and drain strip width
GATE_GAP = 0.35  # diff edge to gate bar
BAR = 0.33  # gate bar height
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# DRAWING

class Draw:
    """Boxes in um on one cell, through a stack of transformations."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.trans = [db.DCplxTrans()]
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_index = {name: layout.layer(*spec) for name, spec in LABELS.items()}

    def push(self, trans):
        self.trans.append(self.trans[-1] * trans)

    def pop(self):
        self.trans.pop()

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        if box.width() <= 0 or box.height() <= 0:
            return
        self.cell.shapes(self.index[layer]).insert(box.transformed(self.trans[-1]))

    def label(self, layer, text, x, y):
        point = self.trans[-1] * db.DPoint(x, y)
        self.cell.shapes(self.label_index[layer]).insert(db.DText(text, point.x, point.y))
        # keep the label's own metal under it
        self.cell.shapes(self.index[layer]).insert(db.DBox(point.x - 0.01, point.y - 0.01,
                                                          point.x + 0.01, point.y + 0.01))

    def place(self, child, trans):
        self.cell.insert(db.DCellInstArray(child.cell_index(), self.trans[-1] * trans))


def cut_positions(lo, hi, size, space, margin):
    """Centres of as many cuts as fit between lo and hi, centred."""
    room = hi - lo - 2 * margin
    if room < size - 1e-9:
        return []
    count = int(math.floor((room - size) / (size + space) + 1e-9)) + 1
    span = count * size + (count - 1) * space
    start = lo + (hi - lo - span) / 2 + size / 2
    return [snap(start + k * (size + space)) for k in range(count)]


def cuts(d, layer, x1, y1, x2, y2, size, space, margin):
    xs = cut_positions(x1, x2, size, space, margin)
    ys = cut_positions(y1, y2, size, space, margin)
    for x in xs:
        for y in ys:
            d.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return len(xs) * len(ys)


def stack(d, x1, y1, x2, y2, lo, hi, margins=None):
    """Metals lo..hi over one box, with the cuts between them."""
    first, last = METALS.index(lo), METALS.index(hi)
    for k in range(first, last + 1):
        d.rect(METALS[k], x1, y1, x2, y2)
    for k in range(first, last):
        layer, size, space, margin = CUTS[METALS[k]]
        if margins and METALS[k] in margins:
            margin = margins[METALS[k]]
        cuts(d, layer, x1, y1, x2, y2, size, space, margin)


# DEVICES

def licon_column(d, x, y1, y2):
    """Licons, li and mcons up a strip centred at x; the met1 is the caller's."""
    ys = cut_positions(y1, y2, 0.17, 0.17, 0.06)
    ms = cut_positions(y1, y2, 0.17, 0.19, 0.06)
    for y in ys:
        d.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    for y in ms:
        d.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    d.rect("li", x - 0.085, min(ys[0] - 0.165, ms[0] - 0.085), x + 0.085, max(ys[-1] + 0.165, ms[-1] + 0.085))


def mos(d, x0, y0, kind, l, fw, strips, gates, bars, tracks=(), track_ext=(0.0, 0.0), implant=True):
    """One row of fingers with the diff's lower-left corner at (x0, y0).

    strips: net of every source or drain strip, left to right (nf + 1).
    gates: net of every finger; None is a dummy, tied to its outer strip.
    bars: side ("top" or "bottom") of each gate net's poly bar.
    tracks: (net, y1, y2) of the met2 straps across the row; vias drop onto the strips of that net.
    """
    nf = len(gates)
    assert len(strips) == nf + 1
    pitch = l + SD
    width = nf * l + (nf + 1) * SD
    x1, y1, x2, y2 = x0, y0, x0 + width, y0 + fw
    info = dict(x1=x1, x2=x2, y1=y1, y2=y2, strip_x={}, bar={}, finger_x=[])

    d.rect("diff", x1, y1, x2, y2)
    if implant:
        d.rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "nlvt":
        d.rect("lvtn", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)

    # strips
    for k, net in enumerate(strips):
        sx = x0 + k * pitch + SD / 2
        info["strip_x"].setdefault(net, []).append(sx)
        licon_column(d, sx, y1, y2)
        d.rect("met1", sx - 0.13, y1, sx + 0.13, y2)

    # bars
    top_band = (y2 + GATE_GAP, y2 + GATE_GAP + BAR)
    bottom_band = (y1 - GATE_GAP - BAR, y1 - GATE_GAP)
    for net, side in bars.items():
        fingers = [i for i, g in enumerate(gates) if g == net]
        bx1 = x0 + SD + fingers[0] * pitch
        bx2 = x0 + SD + fingers[-1] * pitch + l
        if bx2 - bx1 < BAR:
            grow = (BAR - (bx2 - bx1)) / 2
            bx1, bx2 = bx1 - grow, bx2 + grow
        band = top_band if side == "top" else bottom_band
        d.rect("poly", bx1, band[0], bx2, band[1])
        xs = cut_positions(bx1, bx2, 0.17, 0.17, 0.08)
        cy = (band[0] + band[1]) / 2
        for x in xs:
            d.rect("licon", x - 0.085, cy - 0.085, x + 0.085, cy + 0.085)
        d.rect("npc", xs[0] - 0.185, cy - 0.185, xs[-1] + 0.185, cy + 0.185)
        d.rect("li", xs[0] - 0.165, cy - 0.085, xs[-1] + 0.085 + 0.08, cy + 0.085)
        mx = cut_positions(xs[0] - 0.165, xs[-1] + 0.165, 0.17, 0.19, 0.0)
        for x in mx:
            d.rect("mcon", x - 0.085, cy - 0.085, x + 0.085, cy + 0.085)
        d.rect("met1", mx[0] - 0.145, cy - 0.145, mx[-1] + 0.145, cy + 0.145)
        info["bar"][net] = (mx[0] - 0.145, cy - 0.145, mx[-1] + 0.145, cy + 0.145)

    # fingers
    for i, net in enumerate(gates):
        gx = x0 + SD + i * pitch
        info["finger_x"].append(gx)
        lo, hi = y1 - 0.13, y2 + 0.13
        if net is None:
            hi = top_band[1]
        elif bars[net] == "top":
            hi = top_band[1]
        else:
            lo = bottom_band[0]
        d.rect("poly", gx, lo, gx + l, hi)
        if net is None:
            # dummy: pad at the top band, li to the outer strip
            cx = gx + l / 2
            outer = 0 if i == 0 else nf
            sx = x0 + outer * pitch + SD / 2
            cy = (top_band[0] + top_band[1]) / 2
            d.rect("poly", cx - 0.135, top_band[0], cx + 0.135, top_band[1])
            d.rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            d.rect("npc", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
            d.rect("li", min(sx, cx) - 0.085, cy - 0.165, max(sx, cx) + 0.085, cy + 0.165)
            d.rect("li", sx - 0.085, y2 - 0.2, sx + 0.085, cy)

    # straps
    for net, ty1, ty2 in tracks:
        d.rect("met2", x1 - track_ext[0], ty1, x2 + track_ext[1], ty2)
        for sx in info["strip_x"].get(net, []):
            for y in cut_positions(max(ty1, y1), min(ty2, y2), 0.15, 0.17, 0.085):
                d.rect("via", sx - 0.075, y - 0.075, sx + 0.075, y + 0.075)
    return info


def tap(d, x1, y1, x2, y2, kind, metal=True):
    """A p+ (kind "p") or n+ tap box with licons, li and met1."""
    d.rect("tap", x1, y1, x2, y2)
    d.rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    n = cuts(d, "licon", x1, y1, x2, y2, 0.17, 0.17, 0.12)
    assert n > 0
    d.rect("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    if metal:
        cuts(d, "mcon", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04, 0.17, 0.19, 0.06)
        d.rect("met1", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)


def resistor(d, x, y, w, l):
    """res_high_po along y from (x, y), the body's centre line at x; returns the two head met1 boxes."""
    head = 2.0
    py1, py2 = y - head - 0.08, y + l + head + 0.08
    d.rect("poly", x - w / 2, py1, x + w / 2, py2)
    d.rect("rpm", x - 0.635, py1 - 0.2, x + 0.635, py2 + 0.2)
    d.rect("psdm", x - 0.635, py1 - 0.2, x + 0.635, py2 + 0.2)
    d.rect("npc", x - w / 2 - 0.095, py1 - 0.095, x + w / 2 + 0.095, py2 + 0.095)
    d.rect("polyres", x - w / 2, y, x + w / 2, y + l)
    heads = []
    for s1, s2 in ((y - head, y), (y + l, y + l + head)):
        d.rect("licon", x - 0.095, s1, x + 0.095, s2)
        d.rect("li", x - 0.175, s1 - 0.08, x + 0.175, s2 + 0.08)
        for my in cut_positions(s1, s2, 0.17, 0.19, 0.0):
            d.rect("mcon", x - 0.085, my - 0.085, x + 0.085, my + 0.085)
        d.rect("met1", x - 0.125, s1 - 0.055, x + 0.125, s2 + 0.055)
        heads.append((x - 0.125, s1 - 0.055, x + 0.125, s2 + 0.055))
    return heads


def mim(d, cx, cy, contact, dummy=False, riser=False):
    """A MIM unit centred at (cx, cy): capm over met3, top plate met4 over via3.

    contact is the side ("top" or "bottom") of the met3 ledge beyond the capm that carries the
    bottom plate's via2 row. A dummy carries via3 there instead, tying both plates together, and with
    riser a via2 row on the ledge's right half as well.
    Returns the ledge box and the met4 top plate box.
    """
    half = SIZES["unit"]["w"] / 2
    d.rect("capm", cx - half, cy - half, cx + half, cy + half)
    ledge = 0.5
    sign = 1 if contact == "top" else -1
    if contact == "top":
        d.rect("met3", cx - half - 0.14, cy - half - 0.14, cx + half + 0.14, cy + half + 0.14 + ledge)
        lx1, ly1, lx2, ly2 = cx - half - 0.14, cy + half + 0.14, cx + half + 0.14, cy + half + 0.14 + ledge
    else:
        d.rect("met3", cx - half - 0.14, cy - half - 0.14 - ledge, cx + half + 0.14, cy + half + 0.14)
        lx1, ly1, lx2, ly2 = cx - half - 0.14, cy - half - 0.14 - ledge, cx + half + 0.14, cy - half - 0.14
    cuts(d, "via3", cx - half, cy - half, cx + half, cy + half, 0.2, 0.2, 0.35)
    top = (cx - half + 0.195, cy - half + 0.195, cx + half - 0.195, cy + half - 0.195)
    d.rect("met4", *top)
    # cuts on the ledge, clear of the capm edge
    edge = cy + sign * half
    cy1, cy2 = sorted((edge + sign * 0.25, edge + sign * 0.45))
    if dummy:
        for x in cut_positions(cx - half + 0.2, cx - 0.05, 0.2, 0.2, 0.1):
            d.rect("via3", x - 0.1, cy1, x + 0.1, cy2)
        if riser:
            for x in cut_positions(cx + 0.05, cx + half, 0.2, 0.2, 0.1):
                d.rect("via2", x - 0.1, cy1, x + 0.1, cy2)
        d.rect("met4", top[0], min(top[1], ly1), cx, max(top[3], ly2))
    else:
        for x in cut_positions(cx - half, cx + half, 0.2, 0.2, 0.1):
            d.rect("via2", x - 0.1, cy1, x + 0.1, cy2)
    return (lx1, ly1, lx2, ly2), top


# BANK
# Slots of the MIM array: rows 1 and 2 hold the units, the ring around them holds dummies. Every bottom
# plate's met2 runs up a column gap, under no other plate, to its switch in the row above the array.

PITCH_X = 5.6
PITCH_Y = 6.1
COLUMNS = 10
ROWS = 4
LOWER_BITS = [0, 1, 1, 2, 2, 2, 2, None]  # row 1, columns 1 to 8; row 2 is all bit 3
LINE_ORDER = ["sw3", "sw2", "sw1", "sw0", "swb3", "swb2", "swb1", "swb0"]
SWITCH_Y = 25.1  # bottom of the switch diffs
LINE_Y = 32.2  # lowest control line
LINE_PITCH = 0.6
RES_Y = (38.4, 40.51)  # centre lines of the two resistor rows
# resistor of each bit: row, left end of the body, which head (0 left, 1 right) meets the bottom plates
# and the column gap of the switch it meets there
BANK_RES = {2: (0, 2.6, 1, 4), 3: (0, 30.0, 0, 5), 0: (1, 2.6, 0, 1), 1: (1, 30.0, 0, 3)}


def ledge_pad(d, ledge, contact, x1, x2):
    """met2 under a ledge's via2 row, from x1 to x2."""
    if contact == "top":
        d.rect("met2", x1, ledge[1] + 0.07, x2, ledge[1] + 0.35)
        return ledge[1] + 0.07, ledge[1] + 0.35
    d.rect("met2", x1, ledge[3] - 0.35, x2, ledge[3] - 0.07)
    return ledge[3] - 0.35, ledge[3] - 0.07


def horizontal_resistor(d, x, y, w, l):
    """res_high_po along x with its body from (x, y) to (x + l, y); returns left and right head met1."""
    d.push(db.DCplxTrans(1, 270, False, x, y))
    heads = resistor(d, 0, 0, w, l)
    d.pop()
    return [(x + h[1], y - h[2], x + h[3], y - h[0]) for h in heads]


def draw_bank(d):
    """One vco_bank; returns the node strap's box at the bank's lower edge and the control lines."""
    half = SIZES["unit"]["w"] / 2
    width = COLUMNS * PITCH_X
    centre = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            bit = None
            if 1 <= column <= 8 and row == 2:
                bit = 3
            elif 1 <= column <= 8 and row == 1:
                bit = LOWER_BITS[column - 1]
            cx, cy = PITCH_X * (column + 0.5), PITCH_Y * (row + 0.5)
            contact = "top" if row >= 1 else "bottom"
            riser = row == 3 and 1 <= column <= 8
            ledge, top = mim(d, cx, cy, contact, dummy=bit is None, riser=riser)
            centre[row, column] = (cx, cy, ledge, top, bit)

    # bottom plates of one bit merged in met3
    for row in (1, 2):
        for column in range(1, 8):
            a, b = centre[row, column][4], centre[row, column + 1][4]
            if a is not None and a == b:
                cx, cy = centre[row, column][:2]
                d.rect("met3", cx + half + 0.1, cy - half - 0.14, cx + PITCH_X - half - 0.1, cy + half + 0.14)

    # dummy top plates tied in a met4 ring
    for (row, column), (cx, cy, ledge, top, bit) in centre.items():
        if bit is not None:
            continue
        right = centre.get((row, column + 1))
        if right and right[4] is None:
            d.rect("met4", top[2] - 0.1, cy - 0.5, right[3][0] + 0.1, cy + 0.5)
        upper = centre.get((row + 1, column))
        if upper and upper[4] is None:
            d.rect("met4", cx - 0.5, top[3] - 0.1, cx + 0.5, upper[3][1] + 0.1)

    # top plates of the units on met5
    for (row, column), (cx, cy, ledge, top, bit) in centre.items():
        if bit is None:
            continue
        d.rect("met5", *top)
        cuts(d, "via4", *top, 0.8, 0.8, 0.31)
        right = centre.get((row, column + 1))
        if right and right[4] is not None:
            d.rect("met5", top[2] - 0.1, cy - 0.8, right[3][0] + 0.1, cy + 0.8)
        if row == 1 and centre[2, column][4] is not None:
            d.rect("met5", cx - 0.8, top[3] - 0.1, cx + 0.8, centre[2, column][3][1] + 0.1)
    node_bottom = -1.0
    d.rect("met5", centre[1, 4][3][2] - 0.1, node_bottom, centre[1, 5][3][0] + 0.1, centre[1, 4][1] + 0.8)

    # switch row above the array, one switch a unit beside its column gap
    tap(d, 0.3, SWITCH_Y - 0.8, width - 0.3, SWITCH_Y - 0.39, "p")
    d.rect("met1", -1.0, SWITCH_Y - 0.76, width + 1.0, SWITCH_Y - 0.43)
    fw, l = SIZES["switch"]["w"], SIZES["switch"]["l"]
    d.rect("nsdm", 0.3, SWITCH_Y - 0.125, width - 0.3, SWITCH_Y + fw + 0.125)
    drains = {}
    for row, column in [(1, c) for c in range(1, 9)] + [(2, c) for c in range(1, 9)]:
        cx, cy, ledge, top, bit = centre[row, column]
        if bit is None:
            continue
        if row == 1:
            dx = PITCH_X * column + 0.3
            x0 = dx - SD / 2
            strips = ["b", "vss"]
            source_x = x0 + SD + l + SD / 2
        else:
            dx = PITCH_X * (column + 1) - 0.3
            x0 = dx + SD / 2 - (2 * SD + l)
            strips = ["vss", "b"]
            source_x = x0 + SD / 2
        info = mos(d, x0, SWITCH_Y, "n", l, fw, strips, ["g"], {"g": "top"},
                   tracks=[("b", SWITCH_Y + 0.1, SWITCH_Y + 2.9)], implant=False)
        d.rect("met1", source_x - 0.13, SWITCH_Y - 0.76, source_x + 0.13, SWITCH_Y)
        drains.setdefault(bit, []).append(dx)

        # bottom plate along its ledge and up the column gap
        py1, py2 = ledge_pad(d, ledge, "top", cx - half, cx + half)
        d.rect("met2", min(dx - 0.15, cx - half), py1, max(dx + 0.15, cx + half), py2)
        d.rect("met2", dx - 0.15, py1, dx + 0.15, SWITCH_Y + 2.9)

        # gate to its line
        bx1, by1, bx2, by2 = info["bar"]["g"]
        ly = LINE_Y + LINE_ORDER.index("sw%d" % bit) * LINE_PITCH
        gx = (bx1 + bx2) / 2
        d.rect("met1", gx - 0.13, by1, gx + 0.13, ly + 0.32)
        d.rect("via", gx - 0.075, ly + 0.075, gx + 0.075, ly + 0.225)

    # dummies of row 3 to the tap row
    for column in range(1, 9):
        cx, cy, ledge, top, bit = centre[3, column]
        py1, py2 = ledge_pad(d, ledge, "top", cx, cx + half)
        d.rect("met2", cx + 0.6, py1, cx + 1.4, SWITCH_Y - 0.44)
        cuts(d, "via", cx + 0.6, SWITCH_Y - 0.76, cx + 1.4, SWITCH_Y - 0.43, 0.15, 0.17, 0.085)

    # control lines
    lines = {}
    for k, name in enumerate(LINE_ORDER):
        ly = LINE_Y + k * LINE_PITCH
        d.rect("met2", -1.0, ly, width + 1.0, ly + 0.3)
        lines[name] = (-1.0, ly, width + 1.0, ly + 0.3)
    lines["vss"] = (-1.0, SWITCH_Y - 0.76, width + 1.0, SWITCH_Y - 0.43)

    # drain resistors: bottom plates through met3, inverted bits down to their lines in met1
    spec = SIZES["drain_res"]
    for bit, (row, x, b_head, gap) in BANK_RES.items():
        y = RES_Y[row]
        heads = horizontal_resistor(d, x, y, spec["w"], spec["l"])
        head = heads[b_head]
        hx = (head[0] + head[2]) / 2
        d.rect("met1", hx - 0.6, y - 0.25, hx + 0.6, y + 0.25)
        stack(d, hx - 0.6, y - 0.25, hx + 0.6, y + 0.25, "met1", "met3")
        dx = min(drains[bit], key=lambda value: abs(value - PITCH_X * gap))
        d.rect("via2", dx - 0.1, SWITCH_Y + 2.5, dx + 0.1, SWITCH_Y + 2.7)
        d.rect("met3", dx - 0.25, SWITCH_Y + 2.4, dx + 0.25, y + 0.25)
        d.rect("met3", min(dx - 0.25, hx - 0.6), y - 0.25, max(dx + 0.25, hx + 0.6), y + 0.25)

        other = heads[1 - b_head]
        ox = (other[0] + other[2]) / 2
        ly = LINE_Y + LINE_ORDER.index("swb%d" % bit) * LINE_PITCH
        if bit == 2 or bit == 3:
            sx = ox
        elif bit == 0:
            sx = 27.3
        else:
            sx = 54.75
        d.rect("met1", min(other[0], sx - 0.2), y - 0.125, max(other[2], sx + 0.2), y + 0.125)
        d.rect("met1", sx - 0.2, ly, sx + 0.2, y + 0.125)
        d.rect("via", sx - 0.075, ly + 0.075, sx + 0.075, ly + 0.225)
    return (centre[1, 4][3][2] - 0.1, node_bottom, centre[1, 5][3][0] + 0.1, node_bottom + 1.0), lines

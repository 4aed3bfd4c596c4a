import math
import os
import sys

import klayout.db as db

# SIZES
# Taken from circuit/vco_stage.spice, circuit/vco_bank.spice and circuit/vco_core.spice. Finger width is
# w / nf; rows split a device into equal rows of fingers.
SIZES = {
    "pair": dict(w=60, l=0.25, nf=12),
    "tail": dict(w=750, l=1.0, nf=60, rows=2),
    "follow": dict(w=160, l=0.5, nf=32, rows=2),
    "tune": dict(w=8, l=0.15, nf=2),
    "cross": dict(w=40, l=0.15, nf=8),
    "ctail": dict(w=125, l=1.0, nf=10),
    "ctail_cap": dict(w=22.1, l=22.1),
    "shunt": dict(w=50, l=0.15, nf=10),
    "switch": dict(w=6, l=0.15, nf=1),
    "run_p": dict(w=12, l=0.15, nf=4),
    "run_n": dict(w=8, l=0.15, nf=2),
    "bit_p": dict(w=1, l=0.15, nf=1),
    "bit_n": dict(w=0.5, l=0.15, nf=1),
    "gate_res": dict(w=0.69, l=20),
    "mid_res": dict(w=0.35, l=22),
    "drain_res": dict(w=0.35, l=(88, 44, 22, 11)),  # bits 0 to 3
    "unit": dict(w=4.3, l=4.3),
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
    mx, my = margin if isinstance(margin, tuple) else (margin, margin)
    xs = cut_positions(x1, x2, size, space, mx)
    ys = cut_positions(y1, y2, size, space, my)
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


def mos(d, x0, y0, kind, l, fw, strips, gates, bars, tracks=(), track_ext=(0.0, 0.0), implant=True, bar_to=None):
    """One row of fingers with the diff's lower-left corner at (x0, y0).

    strips: net of every source or drain strip, left to right (nf + 1).
    gates: net of every finger; None is a dummy, tied to its outer strip.
    bars: side ("top" or "bottom") of each gate net's poly bar.
    tracks: (net, y1, y2) of the met2 straps across the row; vias drop onto the strips of that net.
    bar_to: x that every poly bar reaches at least, beyond the row's own last finger.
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
        if bar_to is not None:
            bx2 = max(bx2, bar_to)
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

    if None in gates:
        cy = (top_band[0] + top_band[1]) / 2
        d.rect("npc", x1 + SD / 2 - 0.2, cy - 0.185, x2 - SD / 2 + 0.2, cy + 0.185)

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


def mim_plates(d, x1, y1, x2, y2):
    """capm with its via3 array and the met4 top plate; the caller draws the met3 bottom plate."""
    d.rect("capm", x1, y1, x2, y2)
    cuts(d, "via3", x1, y1, x2, y2, 0.2, 0.2, 0.35)
    top = (x1 + 0.195, y1 + 0.195, x2 - 0.195, y2 - 0.195)
    d.rect("met4", *top)
    return top


def mim(d, cx, cy, contact, dummy=False, riser=False):
    """A MIM unit centred at (cx, cy): capm over met3, top plate met4 over via3.

    contact is the side ("top" or "bottom") of the met3 ledge beyond the capm that carries the
    bottom plate's via2 row. A dummy carries via3 there instead, tying both plates together, and with
    riser a via2 row on the ledge's right half as well.
    Returns the ledge box and the met4 top plate box.
    """
    half = SIZES["unit"]["w"] / 2
    top = mim_plates(d, cx - half, cy - half, cx + half, cy + half)
    ledge = 0.5
    sign = 1 if contact == "top" else -1
    if contact == "top":
        d.rect("met3", cx - half - 0.14, cy - half - 0.14, cx + half + 0.14, cy + half + 0.14 + ledge)
        lx1, ly1, lx2, ly2 = cx - half - 0.14, cy + half + 0.14, cx + half + 0.14, cy + half + 0.14 + ledge
    else:
        d.rect("met3", cx - half - 0.14, cy - half - 0.14 - ledge, cx + half + 0.14, cy + half + 0.14)
        lx1, ly1, lx2, ly2 = cx - half - 0.14, cy - half - 0.14 - ledge, cx + half + 0.14, cy - half - 0.14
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

# The pitch leaves 1.2 um between bottom plates (capm.2b) and 1.34 um from a capm to the next plate (capm.11).
PITCH_X = 5.8
PITCH_Y = 6.3
COLUMNS = 10
ROWS = 4
LOWER_BITS = [0, 1, 1, 2, 2, 2, 2, None]  # row 1, columns 1 to 8; row 2 is all bit 3
LINE_ORDER = ["sw3", "sw2", "sw1", "sw0", "swb3", "swb2", "swb1", "swb0"]
SWITCH_Y = ROWS * PITCH_Y + 0.7  # bottom of the switch diffs
LINE_Y = SWITCH_Y + 7.1  # lowest control line
LINE_PITCH = 0.6
RES_Y = tuple(LINE_Y + 6.2 + 2.11 * k for k in range(4))  # centre lines of the resistor rows
RES_SLOTS = (2.6, 30.0)  # left end of the body in each row's two slots
SEGMENT = 22.0  # longest body a slot holds; a longer resistor is drawn as segments in series
# Each bit's segments as (row, slot) in series order from the inverted bit's line to the bottom plates,
# the side of the first segment's head on the line, the x of the met1 lane down to the line (None: straight
# down from the head), and the column gap of the switch whose drain meets the last head.
BANK_RES = {
    0: ([(0, 0), (0, 1), (1, 1), (1, 0)], "left", None, 1),
    1: ([(2, 1), (2, 0)], "right", 55.2, 2),
    2: ([(3, 0)], "left", -0.4, 4),
    3: ([(3, 1)], "right", None, 5),
}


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
    for bit, (chain, side, lane, gap) in BANK_RES.items():
        length = spec["l"][bit] / len(chain)
        assert length <= SEGMENT
        heads = []  # (entry, exit) head boxes of every segment
        for k, (row, slot) in enumerate(chain):
            left, right = horizontal_resistor(d, RES_SLOTS[slot], RES_Y[row], spec["w"], length)
            heads.append((left, right) if side == "left" else (right, left))
            if k + 1 < len(chain) and chain[k + 1][0] == row:
                side = "left" if chain[k + 1][1] > slot else "right"
            else:
                side = "right" if side == "left" else "left"
        for (row, _), (_, out), (upper, _), (entry, _) in zip(chain, heads, chain[1:], heads[1:]):
            ox, ex = (out[0] + out[2]) / 2, (entry[0] + entry[2]) / 2
            y1, y2 = sorted((RES_Y[row], RES_Y[upper]))
            d.rect("met1", min(ox, ex) - 0.13, y1 - 0.125, max(ox, ex) + 0.13, y2 + 0.125)

        # last head up to met3 and over to a switch drain of the bit
        head = heads[-1][1]
        hx, y = (head[0] + head[2]) / 2, RES_Y[chain[-1][0]]
        stack(d, hx - 0.6, y - 0.25, hx + 0.6, y + 0.25, "met1", "met3")
        dx = min(drains[bit], key=lambda value: abs(value - PITCH_X * gap))
        d.rect("via2", dx - 0.1, SWITCH_Y + 2.5, dx + 0.1, SWITCH_Y + 2.7)
        d.rect("met3", dx - 0.25, SWITCH_Y + 2.4, dx + 0.25, y + 0.25)
        d.rect("met3", min(dx - 0.25, hx - 0.6), y - 0.25, max(dx + 0.25, hx + 0.6), y + 0.25)

        # first head down to the inverted bit's line
        head = heads[0][0]
        hx, y = (head[0] + head[2]) / 2, RES_Y[chain[0][0]]
        sx = hx if lane is None else lane
        ly = LINE_Y + LINE_ORDER.index("swb%d" % bit) * LINE_PITCH
        d.rect("met1", min(head[0], sx - 0.2), y - 0.125, max(head[2], sx + 0.2), y + 0.125)
        d.rect("met1", sx - 0.2, ly, sx + 0.2, y + 0.125)
        d.rect("via", sx - 0.075, ly + 0.075, sx + 0.075, ly + 0.225)
    return (centre[1, 4][3][2] - 0.1, node_bottom, centre[1, 5][3][0] + 0.1, node_bottom + 1.0), lines


# STAGE
# Local frame: x runs outward from the centre line of the core, y = 0 is the stage's p/n symmetry axis,
# outp above and outn below. Middle row: pair, cross pair, the deep n-well column (shunt hole between the
# two follower holes) and the tails. Free corners above and below the pairs hold Rg and the tuning pfet.

BUS = (1.0, 2.5)  # met4 ring-node bus above the axis, mirrored below
LANES = {"tail": (-0.7, -0.15), "ctail": (0.15, 0.7)}  # met3; ctail above, towards its row at the top of the tails
TRACK_OUT = (1.85, 2.3)  # met2 drain straps of the middle row, narrow since they cross the other drains
FOLLOW_STRAP = 1.0  # reach of a follower's met2 strap into its row
DIVIDER = 1.0
HOLE_MARGIN = 0.55
RING = 1.43  # n-well ring beyond a hole: 1.03 inside the deep n-well, 0.4 outside
CHANNEL_PITCH = 0.7


def row_width(nf, l):
    return nf * l + (nf + 1) * SD


def split_rows(nf, rows):
    """Fingers of each row, the longer rows first."""
    base, extra = divmod(nf, rows)
    return [base + 1 if k < extra else base for k in range(rows)]


def interdigitated(units):
    """Strips and gates of two devices in finger pairs, e.g. "ABBA", with a dummy at each end."""
    strips = ["s", "s"]
    gates = [None]
    for u in units:
        gates += [u, u]
        strips += ["d" + u, "s"]
    gates.append(None)
    strips.append("s")
    return strips, gates


def rename(strips, names):
    return [names.get(n, n) for n in strips]


def mirror_y(box):
    return (box[0], -box[3], box[2], -box[1])


class Stage:
    """Positions of the stage's blocks, all derived from SIZES."""

    def __init__(self):
        pair, cross = SIZES["pair"], SIZES["cross"]
        self.pair_x = 1.0
        self.pair_w = row_width(2 * pair["nf"] + 2, pair["l"])
        self.cross_x = self.pair_x + self.pair_w + 0.8
        self.cross_w = row_width(2 * cross["nf"] + 2, cross["l"])
        follow, shunt = SIZES["follow"], SIZES["shunt"]
        self.follow_nf = follow["nf"] // follow["rows"]
        self.follow_w = row_width(self.follow_nf, follow["l"])
        self.shunt_w = row_width(2 * shunt["nf"], shunt["l"])
        self.ring_x1 = self.cross_x + self.cross_w + 0.7
        self.hole_x1 = self.ring_x1 + RING
        self.hole_x2 = self.hole_x1 + max(self.follow_w, self.shunt_w) + 2 * HOLE_MARGIN
        self.ring_x2 = self.hole_x2 + RING
        self.shunt_hole = (-3.75, 3.75)
        fw = follow["w"] / follow["nf"]
        height = (HOLE_MARGIN - 0.15) + 0.41 + 0.3 + 2 * fw + 1.03 + 0.3 + 0.41 + (HOLE_MARGIN - 0.1)
        self.follow_hole = (3.75 + DIVIDER, 3.75 + DIVIDER + height)
        self.ring_y = self.follow_hole[1] + RING
        self.tail_x = self.ring_x2 + 0.95
        tail = SIZES["tail"]
        self.tail_rows = split_rows(tail["nf"], tail["rows"])
        self.tail_w = row_width(max(self.tail_rows), tail["l"])
        self.mid_x = self.tail_x + self.tail_w + 3.0
        self.channel_x = self.mid_x + 2.0
        self.bus_x = (self.hole_x1 + self.hole_x2) / 2
        self.bank_x = self.bus_x - COLUMNS * PITCH_X / 2
        self.bank_y = self.ring_y + 2.5


def draw_follower(d, st, gate_net):
    """Follower hole above the axis (the caller mirrors it for outn): two rows, body and source on out."""
    follow = SIZES["follow"]
    l, fw = follow["l"], follow["w"] / follow["nf"]
    h1 = st.follow_hole[0]
    x1, x2 = st.hole_x1 + 0.47, st.hole_x2 - 0.47
    x0 = (st.hole_x1 + st.hole_x2 - st.follow_w) / 2
    tap_a = (h1 + HOLE_MARGIN - 0.15, h1 + HOLE_MARGIN + 0.26)
    ya = tap_a[1] + 0.3
    yb = ya + fw + 1.03
    tap_b = (yb + fw + 0.3, yb + fw + 0.71)
    tap(d, x1, tap_a[0], x2, tap_a[1], "p")
    tap(d, x1, tap_b[0], x2, tap_b[1], "p")
    strips = ["out" if k % 2 == 0 else "vreg" for k in range(st.follow_nf + 1)]
    gates = [gate_net] * st.follow_nf
    vreg_ext = (0.0, st.ring_x2 - 0.4 - (x0 + st.follow_w))
    # The out and vreg straps each cross the other net's strips, so they are kept short and far apart.
    out_a, vreg_a = (tap_a[0] + 0.04, ya + FOLLOW_STRAP), (ya + fw - 0.2 - FOLLOW_STRAP, ya + fw - 0.2)
    vreg_b, out_b = (yb + 0.2, yb + 0.2 + FOLLOW_STRAP), (yb + fw - FOLLOW_STRAP, tap_b[1] - 0.04)
    mos(d, x0, ya, "nlvt", l, fw, strips, gates, {gate_net: "top"},
        tracks=[("out", out_a[0], out_a[1]), ("vreg", vreg_a[0], vreg_a[1])], track_ext=vreg_ext)
    info = mos(d, x0, yb, "nlvt", l, fw, strips, gates, {gate_net: "bottom"},
               tracks=[("vreg", vreg_b[0], vreg_b[1]), ("out", out_b[0], out_b[1])], track_ext=vreg_ext)
    # vreg tracks reach over the ring's right tap; out tracks over the well taps
    for ty1, ty2 in (vreg_a, vreg_b):
        d.rect("met2", x0, ty1, st.ring_x2 - 0.4, ty2)
        cuts(d, "via", st.hole_x2 + 0.41, ty1, st.ring_x2 - 0.41, ty2, 0.15, 0.17, 0.085)
    for ty1, ty2 in (tap_a, tap_b):
        d.rect("met2", x0, ty1 + 0.04, x0 + st.follow_w, ty2 - 0.04)
        cuts(d, "via", x0, ty1 + 0.04, x0 + st.follow_w, ty2 - 0.04, 0.15, 0.17, 0.085)
    # out tracks up to the met5 bus
    bx1, bx2 = st.bus_x - 1.045, st.bus_x + 1.045
    for ty1, ty2 in (out_a, out_b):
        stack(d, bx1, ty1, bx2, ty2, "met2", "met5")
    bar = info["bar"][gate_net]
    return bar


def draw_free_corner(d, st, bar, gate_net):
    """Rg and the tuning pfet beside a follower hole, above the axis."""
    gy = (bar[1] + bar[3]) / 2
    rg = SIZES["gate_res"]
    body_x = st.ring_x1 - 0.4 - 2.0 - rg["l"]
    heads = horizontal_resistor(d, body_x, gy, rg["w"], rg["l"])
    tune = SIZES["tune"]
    tune_drain = st.ring_x1 - 1.5 - row_width(tune["nf"], tune["l"]) + 1.5 * SD + tune["l"]
    d.rect("met1", min((heads[1][0] + heads[1][2]) / 2, tune_drain - 0.3), gy - 0.145, bar[0] + 0.2, gy + 0.145)

    # tuning pfet, its n-well merged into the ring
    tune = SIZES["tune"]
    fw = tune["w"] / tune["nf"]
    width = row_width(tune["nf"], tune["l"])
    x0 = st.ring_x1 - 1.5 - width
    top = st.follow_hole[1] - 0.05
    y0 = top - fw
    strips = ["vreg" if k % 2 == 0 else gate_net for k in range(tune["nf"] + 1)]
    info = mos(d, x0, y0, "p", tune["l"], fw, strips, ["vctrl"] * tune["nf"], {"vctrl": "bottom"},
               tracks=[(gate_net, y0 + 0.2, top - 0.2)])
    d.rect("nwell", x0 - 0.6, y0 - 1.0, st.ring_x1 + 0.2, st.ring_y)
    vreg_y = (st.follow_hole[1] + 0.41, st.ring_y - 0.41)
    for sx in info["strip_x"]["vreg"]:
        d.rect("met1", sx - 0.13, top, sx + 0.13, vreg_y[0] + 0.1)
    for sx in info["strip_x"][gate_net]:
        d.rect("met2", sx - 0.15, gy - 0.2, sx + 0.15, top - 0.2)
        cuts(d, "via", sx - 0.15, gy - 0.145, sx + 0.15, gy + 0.145, 0.15, 0.17, 0.0)
    vb = info["bar"]["vctrl"]
    vy = (vb[1] + vb[3]) / 2
    d.rect("met1", x0 - 0.8, vb[1], vb[2], vb[3])
    d.rect("via", x0 - 0.675, vy - 0.075, x0 - 0.525, vy + 0.075)
    d.rect("met2", 0.0, vy - 0.15, x0 - 0.4, vy + 0.15)

    # vreg line from the ring's top tap to Rg's far head
    hx = (heads[0][0] + heads[0][2]) / 2
    d.rect("met1", hx - 0.3, vreg_y[0], st.ring_x1 + 0.6, vreg_y[1])
    d.rect("met1", hx - 0.13, gy - 0.125, hx + 0.13, vreg_y[1])
    return (0.0, vy - 0.15, 1.0, vy + 0.15), (hx - 0.3, vreg_y[0], hx + 0.3, vreg_y[1])


def draw_tails(d, st):
    """Tail rows beside the column, centred on the axis: ctail on top, then the two tail rows."""
    tail = SIZES["tail"]
    l, fw = tail["l"], tail["w"] / tail["nf"]
    x0 = st.tail_x
    x2 = x0 + st.tail_w
    assert SIZES["ctail"]["w"] / SIZES["ctail"]["nf"] == fw
    # tap, ctail, shared gate band, tail, tap, tail, gate band, tap
    t0 = (3 * fw + 4.19) / 2 - 0.41
    yc = t0 - 0.3 - fw
    ya = yc - 1.03 - fw
    t1 = ya - 0.71
    yb = t1 - 0.3 - fw
    t2 = yb - 1.44
    fingers = list(st.tail_rows)
    rows = [(yc, "bottom", "ctail"), (ya, "top", "tail"), (yb, "bottom", "tail")]  # (bottom of diff, bar side, drain net)
    bars, drains = [], {}
    for y, side, net in rows:
        nf = SIZES["ctail"]["nf"] if net == "ctail" else fingers.pop(0)
        strips = ["vss" if k % 2 == 0 else net for k in range(nf + 1)]
        # The ctail strap runs along the row's top edge, towards its capacitor above the tails.
        if net == "ctail":
            drain, source = (y + fw - 2.3, y + fw - 0.2), (y + 0.2, y + fw - 2.7)
        else:
            drain, source = (y + 0.2, y + 2.3), (y + 2.7, y + fw - 0.2)
        # Rows share gate bands, so every bar spans the longest row and their contacts coincide.
        info = mos(d, x0, y, "n", l, fw, strips, ["nbias"] * nf, {"nbias": side},
                   tracks=[(net, *drain), ("vss", *source)], bar_to=x2 - SD)
        # a shorter row's vss strap runs on to the vss column at the right end
        d.rect("met2", info["x2"], source[0], x2, source[1])
        bars.append(info["bar"]["nbias"])
        drains.setdefault(net, []).append((info["x2"], drain))
        trunk = (x0 + 3.0, x0 + 4.0) if net == "tail" else (x0 + 1.0, x0 + 2.0)
        cuts(d, "via2", trunk[0], drain[0], trunk[1], drain[1], 0.2, 0.2, 0.09)
        cuts(d, "via2", x2 - 2.0, source[0], x2 - 0.5, source[1], 0.2, 0.2, 0.09)
    taps = [t0, t1, t2]
    for ty in taps:
        tap(d, x0, ty, x2, ty + 0.41, "p")
        stack(d, x2 - 2.0, ty + 0.04, x2 - 0.5, ty + 0.37, "met1", "met3", margins={"met2": 0.065})
    d.rect("met3", x0 + 3.0, yb + 0.2, x0 + 4.0, LANES["tail"][1])
    d.rect("met3", x0 + 1.0, LANES["ctail"][0], x0 + 2.0, yc + fw - 0.2)
    d.rect("met3", x2 - 2.0, t2, x2 - 0.5, t0 + 0.41)
    nb = x2 + 0.8
    for bar in bars:
        d.rect("met1", bar[2] - 0.2, bar[1], nb + 0.3, bar[3])
    draw_damping_cap(d, st, drains["ctail"][0], (x2 - 2.0, t0 + 0.41, x2 - 0.5))
    return nb, (t0, t0 + 0.41)


def draw_damping_cap(d, st, ctail, vss):
    """The ctail capacitor above the tails, between the bank and the channel.

    ctail: right end of the ctail row and its strap; vss: the vss trunk's top edge (x1, y, x2).
    The top plate (met4) is ctail and the bottom plate (met3) joins the vss trunk.
    """
    side = SIZES["ctail_cap"]["w"]
    unit = SIZES["unit"]["w"]
    left = st.bank_x + PITCH_X * (COLUMNS - 0.5) + unit / 2 + 0.14
    right = st.channel_x - 0.17
    room = (right - left - side) / 2
    assert room >= 1.34, room  # capm.11 to the bank's plates and the channel lines
    # an origin on a 0.01 um grid keeps every cut row evenly spaced after snapping
    x1, y1 = round(left + room, 2), round(vss[1] + 1.0, 2)
    x2, y2 = x1 + side, y1 + side
    mim_plates(d, x1, y1, x2, y2)
    d.rect("met3", x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
    d.rect("met3", vss[0], vss[1] - 0.1, vss[2], y1)

    # ctail strap out to a riser under the plate's left edge
    row_end, (ty1, ty2) = ctail
    rx1, rx2 = x1 + 0.5, x1 + 2.5
    d.rect("met2", row_end, ty1, rx2, ty2)
    stack(d, rx1, ty1, rx2, ty2, "met2", "met4")
    d.rect("met4", rx1, ty1, rx2, y1 + 1.0)


def matched_pair(d, x, size, source, drains, gates, bar_sides):
    """An interdigitated lvt pair (ABBA) on the stage's centre line, drains on the output tracks."""
    units = ("ABBA" * size["nf"])[:size["nf"]]
    strips, fingers = interdigitated(units)
    strips = rename(strips, {"s": source, "dA": drains[0], "dB": drains[1]})
    fingers = [{"A": gates[0], "B": gates[1]}.get(g, g) for g in fingers]
    fw = size["w"] / size["nf"]
    tracks = [("outp", TRACK_OUT[0], TRACK_OUT[1]), (source, -0.55, 0.55), ("outn", -TRACK_OUT[1], -TRACK_OUT[0])]
    return mos(d, x, -fw / 2, "nlvt", size["l"], fw, strips, fingers, bar_sides, tracks=tracks)


def draw_stage(d, st, bank):
    """One vco_stage; returns the boxes that the core connects and labels."""
    ports = {}
    mirror = db.DCplxTrans(1, 0, True, 0, 0)

    # INPUT PAIR
    info = matched_pair(d, st.pair_x, SIZES["pair"], "tail", ("outn", "outp"), ("inp", "inn"),
                        {"inp": "top", "inn": "bottom"})
    for net in ("inp", "inn"):
        bar = info["bar"][net]
        d.rect("met1", 0.0, bar[1], bar[2], bar[3])
        ports[net] = (0.0, bar[1], 0.5, bar[3])
    pair_box = (info["x1"], info["x2"])
    cuts(d, "via2", info["x1"], -0.55, info["x2"], LANES["tail"][1], 0.2, 0.2, 0.085)

    # CROSS PAIR
    info = matched_pair(d, st.cross_x, SIZES["cross"], "ctail", ("outp", "outn"), ("outn", "outp"),
                        {"outn": "bottom", "outp": "top"})
    for net, sign in (("outp", 1), ("outn", -1)):
        bar = info["bar"][net]
        y1, y2 = sorted((sign * TRACK_OUT[1], bar[3] if sign > 0 else bar[1]))
        d.rect("met2", bar[0], y1, bar[2], y2)
        cuts(d, "via", bar[0], bar[1], bar[2], bar[3], 0.15, 0.17, (0.1, 0.055))
    cross_box = (info["x1"], info["x2"])
    cuts(d, "via2", info["x1"], LANES["ctail"][0], info["x2"], 0.55, 0.2, 0.2, 0.085)

    # drain straps of both pairs up to the buses
    for x1, x2 in (pair_box, cross_box):
        for sign in (1, -1):
            y1, y2 = sorted((sign * TRACK_OUT[0], sign * TRACK_OUT[1]))
            stack(d, x1 + 0.2, y1, x2 - 0.2, y2, "met2", "met4")
    d.rect("met3", pair_box[0], LANES["tail"][0], st.tail_x + 4.0, LANES["tail"][1])
    d.rect("met3", cross_box[0], LANES["ctail"][0], st.tail_x + 2.0, LANES["ctail"][1])

    # substrate taps of both pairs, tied up and down to the banks' vss lines
    for sign in (1, -1):
        y1, y2 = sorted((sign * 3.6, sign * 4.01))
        tap(d, 0.05, y1, cross_box[1], y2, "p")
        v1, v2 = sorted((sign * 3.7, sign * (st.bank_y + SWITCH_Y - 0.6)))
        d.rect("met1", 0.05, v1, 0.3, v2)

    # COLUMN
    # One deep n-well under the three holes, its n-well ring and dividers on vreg.
    ry, hy = st.ring_y, st.follow_hole[1]
    d.rect("dnwell", st.ring_x1 + 0.4, -ry + 0.4, st.ring_x2 - 0.4, ry - 0.4)
    d.rect("nwell", st.ring_x1, -ry, st.hole_x1, ry)
    d.rect("nwell", st.hole_x2, -ry, st.ring_x2, ry)
    for sign in (1, -1):
        for y1, y2 in ((hy, ry), (st.shunt_hole[1], st.follow_hole[0])):
            d.rect("nwell", st.hole_x1, sign * y1, st.hole_x2, sign * y2)
    tx1, tx2 = st.hole_x2 + 0.37, st.ring_x2 - 0.37
    tap(d, tx1, -hy, tx2, hy, "n")
    for sign in (1, -1):
        y1, y2 = sorted((sign * (hy + 0.37), sign * (ry - 0.37)))
        tap(d, st.ring_x1 + 0.37, y1, tx2, y2, "n")
        b1, b2 = sorted((sign * (hy - 0.2), sign * (hy + 0.5)))
        d.rect("met1", tx1 + 0.04, b1, tx2 - 0.04, b2)
        d.rect("nsdm", tx1 - 0.125, b1, tx2 + 0.125, b2)

    # SHUNT HOLE
    shunt = SIZES["shunt"]
    n = 2 * shunt["nf"]
    order = ["outp", "mid", "outn", "mid"]
    strips = [order[k % 4] for k in range(n + 1)]
    x0 = (st.hole_x1 + st.hole_x2 - st.shunt_w) / 2
    fw = shunt["w"] / shunt["nf"]
    tracks = [("outp", TRACK_OUT[0], TRACK_OUT[1]), ("outn", -TRACK_OUT[1], -TRACK_OUT[0])]
    info = mos(d, x0, -fw / 2, "nlvt", shunt["l"], fw, strips, ["stop"] * n, {"stop": "top"}, tracks=tracks)
    mid_tap = (-fw / 2 - 0.95, -fw / 2 - 0.39)
    tap(d, st.hole_x1 + 0.47, mid_tap[0], st.hole_x2 - 0.47, mid_tap[1], "p")
    for sx in info["strip_x"]["mid"]:
        d.rect("met1", sx - 0.13, mid_tap[0] + 0.04, sx + 0.13, -fw / 2)
    for sign in (1, -1):
        y1, y2 = sorted((sign * TRACK_OUT[0], sign * TRACK_OUT[1]))
        stack(d, info["x1"] + 0.2, y1, info["x2"] - 0.2, y2, "met2", "met4")
    bar = info["bar"]["stop"]
    stop_x = st.ring_x1 - 0.3
    d.rect("met1", stop_x - 0.2, bar[1], bar[0] + 0.2, bar[3])
    d.rect("via", stop_x - 0.075, (bar[1] + bar[3]) / 2 - 0.075, stop_x + 0.075, (bar[1] + bar[3]) / 2 + 0.075)
    stop_y = -(st.ring_y + 0.75)
    d.rect("met2", stop_x - 0.2, stop_y - 0.2, stop_x + 0.2, bar[3])
    d.rect("met2", 0.0, stop_y - 0.2, stop_x + 0.2, stop_y + 0.2)
    ports["stop"] = (0.0, stop_y - 0.2, 0.5, stop_y + 0.2)
    # middle node: tap up to met4 and out to its resistor beyond the tails
    mx1 = st.hole_x2 - 1.6
    stack(d, mx1, mid_tap[0] + 0.04, mx1 + 1.0, mid_tap[1] - 0.04, "met1", "met4",
          margins={"met2": 0.065, "met3": 0.065})
    d.rect("met4", mx1, mid_tap[0] + 0.04, st.mid_x + 0.5, mid_tap[1] - 0.04)
    ports["mid"] = (mx1, mid_tap[0] + 0.04, mx1 + 1.0, mid_tap[1] - 0.04)

    # FOLLOWER HOLES, RG AND TUNING
    for sign, gate_net in ((1, "gp"), (-1, "gn")):
        if sign < 0:
            d.push(mirror)
        bar = draw_follower(d, st, gate_net)
        vctrl, vreg = draw_free_corner(d, st, bar, gate_net)
        if sign < 0:
            d.pop()
            vctrl, vreg = mirror_y(vctrl), mirror_y(vreg)
        ports["vctrl" if sign > 0 else "vctrl_n"] = vctrl
        ports["vreg" if sign > 0 else "vreg_n"] = vreg

    # BUSES
    bx1, bx2 = st.bus_x - 1.045, st.bus_x + 1.045
    for sign, net in ((1, "outp"), (-1, "outn")):
        y1, y2 = sorted((sign * BUS[0], sign * BUS[1]))
        d.rect("met4", 0.0, y1, st.hole_x2 - 0.2, y2)
        cuts(d, "via4", bx1, y1, bx2, y2, 0.8, 0.8, 0.31)
        v1, v2 = sorted((sign * BUS[0], sign * (st.bank_y + 0.5)))
        d.rect("met5", bx1, v1, bx2, v2)
        ports[net] = (0.0, y1, 1.0, y2)

    # TAILS AND THE MIDDLE NODE'S RESISTOR
    nb, top_tap = draw_tails(d, st)
    spec = SIZES["mid_res"]
    heads = resistor(d, st.mid_x, -spec["l"] / 2, spec["w"], spec["l"])
    low, high = heads
    d.rect("met4", st.mid_x - 0.5, (low[1] + low[3]) / 2 - 0.5, st.mid_x + 0.5, mid_tap[1] - 0.04)
    stack(d, st.mid_x - 0.5, (low[1] + low[3]) / 2 - 0.5, st.mid_x + 0.5, (low[1] + low[3]) / 2 + 0.5,
          "met1", "met4")
    d.rect("met1", st.mid_x - 0.13, high[1], st.mid_x + 0.13, top_tap[1] - 0.04)
    d.rect("met1", st.tail_x + st.tail_w - 0.5, top_tap[0] + 0.04, st.channel_x + CHANNEL_PITCH * len(LINE_ORDER) + 0.7, top_tap[1] - 0.04)

    # BANKS
    d.place(bank, db.DCplxTrans(1, 0, False, st.bank_x, st.bank_y))
    d.place(bank, db.DCplxTrans(1, 0, True, st.bank_x, -st.bank_y))
    vss_x = st.channel_x + CHANNEL_PITCH * len(LINE_ORDER) + 0.35
    for name in LINE_ORDER:
        cx = st.channel_x + CHANNEL_PITCH * LINE_ORDER.index(name)
        ly1 = LINE_Y + LINE_ORDER.index(name) * LINE_PITCH
        top = st.bank_y + ly1 + 0.3
        for sign in (1, -1):
            y1, y2 = sorted((sign * (st.bank_y + ly1), sign * top))
            d.rect("met2", 0.0, y1, cx + 0.3, y2)
            d.rect("via2", cx - 0.1, y1 + 0.05, cx + 0.1, y2 - 0.05)
        d.rect("met3", cx - 0.17, -top - 0.1, cx + 0.17, top + 0.1)
        ports[name] = (cx - 0.17, -0.15, cx + 0.17, 0.15)
    top = st.bank_y + SWITCH_Y - 0.43
    for sign in (1, -1):
        y1, y2 = sorted((sign * (st.bank_y + SWITCH_Y - 0.76), sign * top))
        end = st.bank_x + COLUMNS * PITCH_X + 0.8
        d.rect("met1", 0.0, y1, end, y2)
        stack(d, end - 0.8, y1, end, y2, "met1", "met2", margins={"met1": 0.09})
        d.rect("met2", end - 0.8, y1, vss_x + 0.3, y2)
        stack(d, vss_x - 0.3, y1, vss_x + 0.3, y2, "met2", "met3", margins={"met2": 0.065})
    d.rect("met3", vss_x - 0.3, -top, vss_x + 0.3, top)
    ports["vss"] = (vss_x - 0.3, -0.3, vss_x + 0.3, 0.3)
    # tails' vss to the channel
    stack(d, vss_x - 0.3, top_tap[0] + 0.04, vss_x + 0.3, top_tap[1] - 0.04, "met1", "met3",
          margins={"met2": 0.065})

    # nbias down the outer side and along the bottom edge
    nb_y = -(st.bank_y + RES_Y[-1] + 1.5)
    d.rect("met1", nb, nb_y - 0.2, nb + 0.3, 12.5)
    d.rect("met1", 0.0, nb_y - 0.2, nb + 0.3, nb_y + 0.2)
    ports["nbias"] = (0.0, nb_y - 0.2, 0.5, nb_y + 0.2)
    return ports


# CORE
# Stage i sits left of the centre gap, mirrored; stage q right. The gap carries the ring links,
# the vctrl spine, the lines that join the stages, and the run and bit inverters under the ring.

HALF_GAP = 7.0


def draw_links(d, st, ports):
    """Ring links across the gap: ip and in straight on met4, qp on met3 and qn on met5 crossed."""
    inp, inn = ports["inp"], ports["inn"]
    h = HALF_GAP
    for sign in (1, -1):
        # ip (sign 1) and in (sign -1): stage i's bus to stage q's pair gate
        b1, b2 = sorted((sign * BUS[0], sign * BUS[1]))
        d.rect("met4", -h - 0.1, b1, 3.5, b2)
        bar = inp if sign > 0 else inn
        p1, p2 = (bar[1], 3.5) if sign > 0 else (-3.5, bar[3])
        d.rect("met4", 2.5, min(b1, p1), 3.5, max(b2, p2))
        d.rect("met1", 2.5, bar[1], h + 0.1, bar[3])
        stack(d, 2.5, p1, 3.5, p2, "met1", "met4")

    # qp: stage q's outp bus down on met3 to stage i's inn gate
    stack(d, h + 0.1, BUS[0], h + 0.6, BUS[1], "met3", "met4")
    d.rect("met3", h + 0.1, -5.3, h + 0.6, BUS[1])
    d.rect("met3", -3.5, -5.3, h + 0.6, -4.5)
    d.rect("met3", -3.5, -5.3, -2.5, inn[3])
    d.rect("met1", -h - 0.1, inn[1], -2.5, inn[3])
    stack(d, -3.5, -3.5, -2.5, inn[3], "met1", "met3")

    # qn: stage q's outn bus up on met5 to stage i's inp gate
    d.rect("met4", 3.9, -BUS[1], h + 0.1, -BUS[0])
    cuts(d, "via4", 3.9, -BUS[1], 5.5, -BUS[0], 0.8, 0.8, 0.31)
    d.rect("met5", 3.9, -BUS[1] - 0.1, 5.5, 5.9)
    d.rect("met5", -3.6, 4.3, 5.5, 5.9)
    d.rect("met5", -3.6, inp[1], -2.0, 5.9)
    d.rect("met1", -h - 0.1, inp[1], -2.0, inp[3])
    stack(d, -3.6, inp[1], -2.0, inp[1] + 1.6, "met1", "met5")


def inverter(d, x, pfet, nfet, net_in, net_out, rows):
    """pfet above nfet, drains on met2, gates joined in met1; returns the gate pad and the output x."""
    p_top, n_top, ntap_bottom, ptap_top = rows
    pf, nf_ = pfet["w"] / pfet["nf"], nfet["w"] / nfet["nf"]
    ps = ["vreg" if k % 2 == 0 else net_out for k in range(pfet["nf"] + 1)]
    ns = ["vss" if k % 2 == 0 else net_out for k in range(nfet["nf"] + 1)]
    p = mos(d, x, p_top - pf, "p", pfet["l"], pf, ps, [net_in] * pfet["nf"], {net_in: "bottom"},
            tracks=[(net_out, p_top - pf, p_top)])
    n = mos(d, x, n_top - nf_, "n", nfet["l"], nf_, ns, [net_in] * nfet["nf"], {net_in: "top"},
            tracks=[(net_out, n_top - nf_, n_top)])
    pb, nb = p["bar"][net_in], n["bar"][net_in]
    if pb[1] - nb[3] < 0.6:
        d.rect("npc", max(pb[0], nb[0]) - 0.04, nb[1] - 0.04, min(pb[2], nb[2]) + 0.04, pb[3] + 0.04)
    pad = (x - 0.8, nb[1], x - 0.1, pb[3])
    d.rect("met1", pad[0], pad[1], min(pb[2], nb[2]), pad[3])
    ox = n["strip_x"][net_out][0]
    d.rect("met2", ox - 0.15, n_top - nf_, ox + 0.15, p_top - pf + min(pf, 1.0))
    for sx in p["strip_x"]["vreg"]:
        d.rect("met1", sx - 0.13, p_top, sx + 0.13, ntap_bottom + 0.1)
    for sx in n["strip_x"]["vss"]:
        d.rect("met1", sx - 0.13, ptap_top - 0.1, sx + 0.13, n_top - nf_)
    return pad, ox


def draw_inverters(d, st):
    """Run and bit inverters in the gap; returns the run input's pad."""
    def line_top(name):
        return -(st.bank_y + LINE_Y + LINE_ORDER.index(name) * LINE_PITCH)

    h = HALF_GAP - 0.1
    p_top = -(st.ring_y + 3.22)
    n_top = p_top - 4.6
    ntap = (p_top + 0.5, p_top + 0.91)
    deepest = n_top - SIZES["run_n"]["w"] / SIZES["run_n"]["nf"]
    ptap = (deepest - 0.71, deepest - 0.3)
    tallest = SIZES["run_p"]["w"] / SIZES["run_p"]["nf"]
    d.rect("nwell", -h, p_top - tallest - 0.5, h, ntap[1] + 0.4)
    tap(d, -h + 0.3, ntap[0], h - 0.3, ntap[1], "n")
    tap(d, -h + 0.3, ptap[0], h - 0.3, ptap[1], "p")
    rows = (p_top, n_top, ntap[0] + 0.04, ptap[1] - 0.04)

    # run inverter, its output up to the stop line
    pad, ox = inverter(d, -5.7, SIZES["run_p"], SIZES["run_n"], "run", "stop", rows)
    stop_y = -(st.ring_y + 0.75)
    d.rect("met2", ox - 0.15, p_top - 1.0, ox + 0.15, stop_y + 0.2)
    run_pad = pad

    # bit inverters: input from its sw line, output to its swb line, both on met3
    for k in range(4):
        x = -2.4 + 1.9 * k
        pad, ox = inverter(d, x, SIZES["bit_p"], SIZES["bit_n"], "sw%d" % k, "swb%d" % k, rows)
        stack(d, pad[0], pad[1], pad[2], pad[3], "met1", "met3")
        y_in = line_top("sw%d" % k)
        ix = (pad[0] + pad[2]) / 2
        d.rect("met3", pad[0], y_in - 0.35, pad[2], pad[3])
        d.rect("via2", ix - 0.1, y_in - 0.25, ix + 0.1, y_in - 0.05)
        y_out = line_top("swb%d" % k)
        oy = n_top - 0.25
        d.rect("via2", ox - 0.1, oy - 0.1, ox + 0.1, oy + 0.1)
        d.rect("met3", ox - 0.17, y_out - 0.35, ox + 0.17, oy + 0.2)
        d.rect("via2", ox - 0.1, y_out - 0.25, ox + 0.1, y_out - 0.05)

    # vss down to the bottom banks' vss line, vreg up to the gap's vreg line
    vss_top = -(st.bank_y + SWITCH_Y - 0.76)
    d.rect("met1", 4.6, vss_top - 0.2, 5.0, ptap[1] - 0.04)
    vreg_y = -(st.follow_hole[1] + st.ring_y) / 2
    d.rect("met3", 5.4, ntap[0] + 0.04, 6.0, vreg_y + 0.25)
    stack(d, 5.4, ntap[0] + 0.04, 6.0, ntap[1] - 0.04, "met1", "met3", margins={"met2": 0.065})
    d.rect("via2", 5.6, vreg_y - 0.1, 5.8, vreg_y + 0.1)
    return {"run": run_pad}


def draw_core(layout):
    """Both stages, the gap and the ports; returns the core cell."""
    bank = layout.create_cell("vco_bank")
    draw_bank(Draw(layout, bank))
    stage = layout.create_cell("vco_stage")
    st = Stage()
    ports = draw_stage(Draw(layout, stage), st, bank)
    core = layout.create_cell("vco_core")
    d = Draw(layout, core)
    h = HALF_GAP
    d.place(stage, db.DCplxTrans(1, 180, True, -h, 0))
    d.place(stage, db.DCplxTrans(1, 0, False, h, 0))

    # lines straight across the gap
    for name in LINE_ORDER:
        ly1 = LINE_Y + LINE_ORDER.index(name) * LINE_PITCH
        for sign in (1, -1):
            y1, y2 = sorted((sign * (st.bank_y + ly1), sign * (st.bank_y + ly1 + 0.3)))
            d.rect("met2", -h - 0.1, y1, h + 0.1, y2)
    for sign in (1, -1):
        y1, y2 = sorted((sign * (st.bank_y + SWITCH_Y - 0.76), sign * (st.bank_y + SWITCH_Y - 0.43)))
        d.rect("met1", -h - 0.1, y1, h + 0.1, y2)
    for name in ("stop", "nbias"):
        box = ports[name]
        d.rect("met2" if name == "stop" else "met1", -h - 0.1, box[1], h + 0.1, box[3])
    for name in ("vctrl", "vctrl_n"):
        box = ports[name]
        d.rect("met2", -h - 0.1, box[1], h + 0.1, box[3])
    d.rect("met2", -0.2, ports["vctrl_n"][1], 0.2, ports["vctrl"][3])
    for name in ("vreg", "vreg_n"):
        box = ports[name]
        for side in (-1, 1):
            x1, x2 = sorted((side * (h + box[0]), side * (h + box[2])))
            stack(d, x1, box[1], x2, box[3], "met1", "met2")
        d.rect("met2", -(h + box[2]), box[1], h + box[2], box[3])

    draw_links(d, st, ports)
    inv = draw_inverters(d, st)

    # PORTS
    labels = [("met4", "ip", (-h - 0.05, sum(BUS) / 2)), ("met4", "in", (-h - 0.05, -sum(BUS) / 2)),
              ("met4", "qp", (h + 0.5, sum(BUS) / 2)), ("met4", "qn", (h + 0.5, -sum(BUS) / 2)),
              ("met2", "vctrl", (0.0, 0.0)), ("met1", "nbias", (0.0, (ports["nbias"][1] + ports["nbias"][3]) / 2)),
              ("met2", "vreg", (0.0, (ports["vreg"][1] + ports["vreg"][3]) / 2)),
              ("met1", "vss", (0.0, -(st.bank_y + SWITCH_Y - 0.6))),
              ("met1", "run", ((inv["run"][0] + inv["run"][2]) / 2, (inv["run"][1] + inv["run"][3]) / 2))]
    for k in range(4):
        ly = LINE_Y + LINE_ORDER.index("sw%d" % k) * LINE_PITCH + 0.15
        labels.append(("met2", "sw%d" % k, (0.0, -(st.bank_y + ly))))
    mid = ports["mid"]
    labels.append(("met4", "mid_i", (-(h + (mid[0] + mid[2]) / 2), (mid[1] + mid[3]) / 2)))
    labels.append(("met4", "mid_q", (h + (mid[0] + mid[2]) / 2, (mid[1] + mid[3]) / 2)))
    for layer, name, (x, y) in labels:
        d.label(layer, name, x, y)
    return core, st


# WELL JUNCTIONS
# Magic extracts a p-well over deep n-well as 0.12 fF/um2 of area only. The kit's junction at tt is
# cj0 / (1 + V / pb)^mj of area and cjsw0 / (1 + V / php)^mjsw of perimeter; the generated file keeps the
# whole perimeter and the part of the area that Magic lacks at the well's reverse bias.

MAGIC_AREA = 0.12  # fF/um2
JUNCTION = dict(cj0=0.3824, mj=0.33982, pb=0.58758)  # tt, fF/um2
WELL_BIAS = {"follow": 0.75, "shunt": 1.8}  # reverse bias while the ring runs, V


def area_cap(volts):
    return JUNCTION["cj0"] / (1 + volts / JUNCTION["pb"]) ** JUNCTION["mj"]


def wells(layout, core):
    """(net, kind, area um2, perimeter um) of every isolated p-well."""
    dnwell = db.Region(core.begin_shapes_rec(layout.layer(*LAYERS["dnwell"])))
    nwell = db.Region(core.begin_shapes_rec(layout.layer(*LAYERS["nwell"])))
    holes = (dnwell - nwell).merged()
    found = []
    for poly in holes.each():
        box = poly.bbox()
        x, y = box.center().x * layout.dbu, box.center().y * layout.dbu
        stage = "i" if x < 0 else "q"
        if abs(y) < 4.0:
            net, kind = "mid_" + stage, "shunt"
        else:
            net, kind = stage + ("p" if y > 0 else "n"), "follow"
        found.append((net, kind, poly.area() * layout.dbu ** 2, poly.perimeter() * layout.dbu))
    order = ["ip", "in", "qp", "qn", "mid_i", "mid_q"]
    return sorted(found, key=lambda item: order.index(item[0]))


def write_wells(layout, core, path):
    lines = [
        "* Generated by layout/vco_core.py from the drawn p-wells; do not edit.",
        "* Each isolated p-well of vco_core as the kit's p-well to deep n-well junction on vreg, less the part",
        "* that the extraction already holds. Magic extracts only %.2f fF/um2 of area, so every well keeps its" % MAGIC_AREA,
        "* whole perimeter and the area times (1 - %.2f / Cj(V)), Cj being the kit's area capacitance at tt at the" % MAGIC_AREA,
        "* well's reverse bias: %.2f V for a follower well at its ring node (Cj %.3f fF/um2) and %.1f V for a" % (
            WELL_BIAS["follow"], area_cap(WELL_BIAS["follow"]), WELL_BIAS["shunt"]),
        "* shunt well at vss (Cj %.3f fF/um2). The deep n-well's junction to the substrate sits on vreg and is" % (
            area_cap(WELL_BIAS["shunt"])),
        "* left out, since the kit's ps2dn stalls ngspice's timestep.",
        ".subckt vco_core_wells vreg vss ip in qp qn mid_i mid_q",
        "",
    ]
    for net, kind, area, perimeter in wells(layout, core):
        share = 1 - MAGIC_AREA / area_cap(WELL_BIAS[kind])
        name = ("dfollow_" if kind == "follow" else "dshunt_") + net.replace("mid_", "")
        lines.append("%s %s vreg sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=%.1f pj=%.1f"
                     " ; drawn %.1f um2" % (name, net, area * share, perimeter, area))
    lines += ["", ".ends vco_core_wells", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


# PICTURE

def picture(gds, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(path, 1200, 900)


# MAIN

def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    gds = os.path.join(root, "build/layout/vco_core.gds")
    if "--picture" in sys.argv:
        picture(gds, sys.argv[sys.argv.index("--picture") + 1])
        return
    layout = db.Layout()
    layout.dbu = 0.001
    core, st = draw_core(layout)
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout.write(gds)
    write_wells(layout, core, os.path.join(root, "layout/vco_core_wells.spice"))


if __name__ == "__main__":
    main()

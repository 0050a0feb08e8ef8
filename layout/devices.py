from dataclasses import dataclass

import klayout.db as db

GRID = 0.005

# LAYERS (kit's KLayout layer map)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
RPM = (86, 20)
POLY_RES = (66, 13)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
BOUNDARY = (235, 4)

METALS = {1: MET1, 2: MET2, 3: MET3, 4: MET4, 5: MET5}
PINS = {level: (METALS[level][0], 16) for level in METALS}
LABELS = {level: (METALS[level][0], 5) for level in METALS}
MET3_LABEL = LABELS[3]
MET3_PIN = PINS[3]

# CUTS BETWEEN METALS: layer, size, spacing, enclosure below and above
CUTS = {
    1: (VIA1, 0.15, 0.17, 0.085, 0.085),
    2: (VIA2, 0.2, 0.2, 0.085, 0.065),
    3: (VIA3, 0.2, 0.2, 0.09, 0.065),
    4: (VIA4, 0.8, 0.8, 0.19, 0.31),
}
MIN_AREA = {1: 0.083, 2: 0.0676, 3: 0.24, 4: 0.24, 5: 4.0}

# DIMENSIONS in um
CUT = 0.17          # licon and mcon
SD = 0.36           # source or drain stripe between two gates
GATE_CUT = 0.35     # diffusion edge to the gate licon
CLEAR = 0.5         # devices to the inside of their guard ring
RING = 0.45         # tap ring width
STUB = 0.26         # met1 drop from a terminal to its track


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y, level=3, size=0.3):
        self.square(PINS[level], x, y, size)
        self.cell.shapes(self.layout.layer(*LABELS[level])).insert(db.DText(text, snap(x), snap(y)))

    def port_pad(self, net, x1, y1, x2, y2):
        """A metal3 pad that is the port's pin over its whole area, labelled at its centre."""
        self.box(MET3, x1, y1, x2, y2)
        self.box(PINS[3], x1, y1, x2, y2)
        text = db.DText(net, snap((x1 + x2) / 2), snap((y1 + y2) / 2))
        self.cell.shapes(self.layout.layer(*LABELS[3])).insert(text)


# FINGER ARRAY
@dataclass
class Fingers:
    kind: str     # nfet, nfet_lvt, pfet or pfet_lvt
    l: float
    w: float
    gates: list
    nodes: list
    spacing: float = 2 * CLEAR   # to the next array in the row

    @property
    def width(self):
        return len(self.gates) * self.l + (len(self.gates) + 1) * SD


@dataclass
class Stub:
    x: float
    y: float
    net: str
    channel: tuple
    width: float = STUB


def alternate(first, second, gates):
    return [first if k % 2 == 0 else second for k in range(gates + 1)]


def draw_fingers(canvas, f, x, anchor, sign, band, row, stubs):
    """One diffusion with gates across it. Local y is 0 on the gate side, -w on the far side."""
    Y = lambda y: anchor + sign * y
    right = x + f.width
    canvas.box(DIFF, x, Y(-f.w), right, Y(0))
    # across a broken diffusion the implant runs on to the next array, which is closer than the implant spacing
    reach = f.spacing if f.spacing < 2 * CLEAR else 0.125
    canvas.box(NSDM if f.kind[0] == "n" else PSDM, x - 0.125, Y(-f.w - 0.125), right + reach, Y(0.125))
    if f.kind.endswith("lvt"):
        canvas.box(LVTN, x - 0.18, Y(-f.w - 0.18), right + 0.18, Y(0.18))

    # SOURCE AND DRAIN
    cuts = int((f.w - 0.12 - CUT) / 0.34 + 1e-9) + 1
    span = (cuts - 1) * 0.34 + CUT
    low = snap(-f.w + (f.w - span) / 2)
    li_low, li_high = low - 0.08, low + span + 0.08
    contacts = int((li_high - li_low - CUT) / 0.36 + 1e-9) + 1
    contact_span = (contacts - 1) * 0.36 + CUT
    contact_low = snap(li_low + (li_high - li_low - contact_span) / 2)
    for k, net in enumerate(f.nodes):
        cx = x + SD / 2 + k * (f.l + SD)
        for i in range(cuts):
            canvas.box(LICON, cx - CUT / 2, Y(low + i * 0.34), cx + CUT / 2, Y(low + i * 0.34 + CUT))
        canvas.box(LI, cx - CUT / 2, Y(li_low), cx + CUT / 2, Y(li_high))
        for i in range(contacts):
            canvas.box(MCON, cx - CUT / 2, Y(contact_low + i * 0.36), cx + CUT / 2, Y(contact_low + i * 0.36 + CUT))
        stubs.append(Stub(cx, Y(contact_low + contact_span + 0.06), net, (band, "sd" + row)))

    # GATES
    for k, net in enumerate(f.gates):
        gx = x + SD + k * (f.l + SD)
        gc = gx + f.l / 2
        canvas.box(POLY, gx, Y(-f.w - 0.13), gx + f.l, Y(GATE_CUT + CUT + 0.08))
        if f.l < CUT + 0.1:
            canvas.box(POLY, gc - 0.135, Y(GATE_CUT - 0.08), gc + 0.135, Y(GATE_CUT + CUT + 0.08))
        canvas.box(LICON, gc - CUT / 2, Y(GATE_CUT), gc + CUT / 2, Y(GATE_CUT + CUT))
        canvas.box(LI, gc - CUT / 2, Y(GATE_CUT - 0.08), gc + CUT / 2, Y(GATE_CUT + CUT + 0.08))
        canvas.box(MCON, gc - CUT / 2, Y(GATE_CUT), gc + CUT / 2, Y(GATE_CUT + CUT))
        stubs.append(Stub(gc, Y(GATE_CUT - 0.06), net, (band, "g" + row)))
    first = x + SD + f.l / 2
    last = first + (len(f.gates) - 1) * (f.l + SD)
    canvas.box(NPC, first - 0.185, Y(GATE_CUT - 0.1), last + 0.185, Y(GATE_CUT + CUT + 0.1))


# TAP RING
def draw_ring(canvas, x1, y1, x2, y2, polarity, tie, channel, stubs):
    """Tap ring around a module. Only its sides carry met1, so the terminal drops can cross its top and bottom on li."""
    ox1, oy1, ox2, oy2 = x1 - RING, y1 - RING, x2 + RING, y2 + RING
    sides = [(ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2), (ox1, y1, x1, y2), (x2, y1, ox2, y2)]
    implant = PSDM if polarity == "n" else NSDM
    for sx1, sy1, sx2, sy2 in sides:
        canvas.box(TAP, sx1, sy1, sx2, sy2)
        canvas.box(LI, sx1, sy1, sx2, sy2)
    canvas.box(implant, ox1 - 0.125, oy1 - 0.125, ox2 + 0.125, y1 + 0.125)
    canvas.box(implant, ox1 - 0.125, y2 - 0.125, ox2 + 0.125, oy2 + 0.125)
    canvas.box(implant, ox1 - 0.125, y1 - 0.125, x1 + 0.125, y2 + 0.125)
    canvas.box(implant, x2 - 0.125, y1 - 0.125, ox2 + 0.125, y2 + 0.125)

    # licons all round, mcons on the sides only
    for cy in (oy1 + RING / 2, y2 + RING / 2):
        count = int((ox2 - ox1 - 0.4) / 0.5)
        start = snap((ox1 + ox2) / 2 - (count - 1) * 0.25)
        for i in range(count):
            canvas.square(LICON, start + i * 0.5, cy, CUT)
    count = int((y2 - y1 - 0.2) / 0.5)
    start = snap((y1 + y2) / 2 - (count - 1) * 0.25)
    for cx in (ox1 + RING / 2, x2 + RING / 2):
        for i in range(count):
            canvas.square(LICON, cx, start + i * 0.5, CUT)
            canvas.square(MCON, cx, start + i * 0.5, CUT)
        canvas.box(MET1, cx - RING / 2, oy1, cx + RING / 2, oy2)
        stubs.append(Stub(cx, oy1 if channel[1] == "sda" else oy2, tie, channel, RING))


def draw_bar(canvas, x1, x2, y, polarity):
    """Tap across a two-row module between its gate tracks, which keeps both rows within the latch-up distance."""
    canvas.box(TAP, x1, y - RING / 2, x2, y + RING / 2)
    canvas.box(LI, x1, y - RING / 2, x2, y + RING / 2)
    canvas.box(PSDM if polarity == "n" else NSDM, x1, y - RING / 2 - 0.125, x2, y + RING / 2 + 0.125)
    count = int((x2 - x1 - 0.4) / 0.5)
    start = snap((x1 + x2) / 2 - (count - 1) * 0.25)
    for i in range(count):
        canvas.square(LICON, start + i * 0.5, y, CUT)


# MIM PLATE
def mim_plate(canvas, x, y, size, count=None):
    """One square cap_mim_m3_1 plate with its lower left corner at (x, y), its top plate on metal4.
    The metal3 under it, which is the bottom plate, is the caller's."""
    if count is None:
        count = max(2, round((size - 2.0) / 2.66) + 1)
    canvas.box(CAPM, x, y, x + size, y + size)
    canvas.box(MET4, x + 0.3, y + 0.3, x + size - 0.3, y + size - 0.3)

    # The via3 pitch is snapped and the array centred, because an unsnapped pitch (2.52625 um on a
    # 22.21 um plate) snaps single cuts to 0.205 um, over via3's exact 0.2 um (via3.1_b).
    step = snap((size - 2.0) / (count - 1))
    first_x = snap(x + (size - (count - 1) * step) / 2)
    first_y = snap(y + (size - (count - 1) * step) / 2)
    for row in range(count):
        for col in range(count):
            canvas.square(VIA3, first_x + col * step, first_y + row * step, 0.2)


# VIA STACK
def via_stack(canvas, low, high, x1, y1, x2, y2):
    """Metal on every level from low to high over the box, and as many cuts as fit between each pair.
    A box too small for one cut and its enclosures, or for a level's least area, grows about its centre."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    for level in range(low, high):
        layer, size, space, below, above = CUTS[level]
        enclosure = max(below, above)
        bx1, by1, bx2, by2 = _grow(x1, y1, x2, y2, size + 2 * enclosure, MIN_AREA[level], MIN_AREA[level + 1])
        canvas.box(METALS[level], bx1, by1, bx2, by2)
        canvas.box(METALS[level + 1], bx1, by1, bx2, by2)
        columns = max(1, int((bx2 - bx1 - 2 * enclosure + space) / (size + space) + 1e-9))
        rows = max(1, int((by2 - by1 - 2 * enclosure + space) / (size + space) + 1e-9))
        cx = (bx1 + bx2) / 2 - (columns - 1) * (size + space) / 2
        cy = (by1 + by2) / 2 - (rows - 1) * (size + space) / 2
        for i in range(columns):
            for j in range(rows):
                canvas.square(layer, cx + i * (size + space), cy + j * (size + space), size)


def _grow(x1, y1, x2, y2, least, *areas):
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    width, height = max(x2 - x1, least), max(y2 - y1, least)
    area = max(areas)
    if width * height < area:
        scale = (area / (width * height)) ** 0.5 + 1e-3
        width, height = width * scale, height * scale
    width, height = snap(width / 2 + GRID) * 2, snap(height / 2 + GRID) * 2
    return cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2


# POLY RESISTOR
HEAD = 2.08         # res_high_po head, poly beyond the body


def res_high_po(canvas, x, y, w, l):
    """One res_high_po standing upright, its body (the poly resistor marker) from (x, y) to (x + w, y + l),
    with the kit's heads of 0.19 x 2.0 um licons. Returns the lower and the upper head's metal1 box.
    Units closer than 0.6 um need their p+ implant joined by the caller, and the marker implant always does."""
    x1, y1, x2, y2 = x, y - HEAD, x + w, y + l + HEAD
    canvas.box(POLY, x1, y1, x2, y2)
    canvas.box(POLY_RES, x, y, x + w, y + l)
    canvas.box(PSDM, x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    canvas.box(NPC, x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    grow = max(0.2, (1.27 - w) / 2)
    canvas.box(RPM, x1 - grow, y1 - 0.2, x2 + grow, y2 + 0.2)

    # HEADS
    centre = x + w / 2
    slots = int((w - 0.16 + 0.52) / 0.71 + 1e-9)
    columns = int((w - 0.16 + 0.19) / 0.36 + 1e-9)
    rows = int((HEAD + 0.08 - 0.16 + 0.19) / 0.36 + 1e-9)
    heads = []
    for edge, sign in ((y, -1), (y + l, 1)):
        outer = edge + sign * HEAD
        for i in range(slots):
            sx = centre + (i - (slots - 1) / 2) * 0.71
            canvas.box(LICON, sx - 0.095, edge, sx + 0.095, edge + sign * 2.0)
        canvas.box(LI, x1, edge - sign * 0.08, x2, outer)
        middle = (edge - sign * 0.08 + outer) / 2
        for i in range(columns):
            for j in range(rows):
                canvas.square(MCON, centre + (i - (columns - 1) / 2) * 0.36, middle + (j - (rows - 1) / 2) * 0.36, CUT)
        half_x = (columns - 1) * 0.18 + CUT / 2 + 0.06
        half_y = (rows - 1) * 0.18 + CUT / 2 + 0.06
        head = (snap(centre - half_x), snap(middle - half_y), snap(centre + half_x), snap(middle + half_y))
        canvas.box(MET1, *head)
        heads.append(head)
    return heads

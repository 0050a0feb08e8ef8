import sys
from dataclasses import dataclass, field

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
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)

# DIMENSIONS in um
CUT = 0.17          # licon and mcon
SD = 0.36           # source or drain stripe between two gates
GATE_CUT = 0.35     # diffusion edge to the gate licon
CLEAR = 0.5         # devices to the inside of their guard ring
RING = 0.45         # tap ring width
GAP = 1.2           # between guard rings
STUB = 0.26         # met1 drop from a terminal to its track
TRACK = 0.3         # met2 track
PITCH = 0.5         # met2 track pitch
RISER = 0.4         # met3 riser, one a net
RISER_PITCH = 0.8
BAND_GAP = 1.5
WELL = 0.4          # nwell beyond the n-tap rings
DUMMY_GAP = 0.3     # broken diffusion beside a pair dummy

PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "PD", "PDB"]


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

    def label(self, text, x, y):
        self.square(MET3_PIN, x, y, 0.3)
        self.cell.shapes(self.layout.layer(*MET3_LABEL)).insert(db.DText(text, snap(x), snap(y)))


# DEVICES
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
class Module:
    name: str
    a: list = field(default_factory=list)   # arrays in the lower row, gates up
    b: list = field(default_factory=list)   # arrays in the upper row, gates down

    @property
    def polarity(self):
        return (self.a + self.b)[0].kind[0]

    def depth(self, row):
        return max((f.w for f in getattr(self, row)), default=0) + CLEAR + RING


@dataclass
class Stub:
    x: float
    y: float
    net: str
    channel: tuple
    width: float = STUB


def alternate(first, second, gates):
    return [first if k % 2 == 0 else second for k in range(gates + 1)]


def quad(kind, l, w, pair, tail, drains):
    """Two rows, A B over B A, each unit two fingers on a shared drain, with a dummy at each end of a row."""
    (gate_a, gate_b), (drain_a, drain_b) = pair, drains

    # The dummies sit on diffusions of their own, wholly on VSS. Tied to the tail, their gates put about
    # 0.2 pF on it, which rectifies the inputs' common-mode ripple.
    dummy = lambda spacing: Fingers(kind, l, w, ["VSS"], ["VSS", "VSS"], spacing)

    def row(first, second, d1, d2):
        core = Fingers(kind, l, w, [first, first, second, second], [tail, d1, tail, d2, tail], DUMMY_GAP)
        return [dummy(DUMMY_GAP), core, dummy(2 * CLEAR)]

    return row(gate_a, gate_b, drain_a, drain_b), row(gate_b, gate_a, drain_b, drain_a)


def mirror_row(kind, l, w, order, supply):
    """Interdigitated two-finger units on shared supply stripes, with a supply-tied dummy at each end."""
    gates, nodes = [supply], [supply, supply]
    for gate, drain in order:
        gates += [gate, gate]
        nodes += [drain, supply]
    return Fingers(kind, l, w, gates + [supply], nodes + [supply])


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


# FLOORPLAN
def band_input():
    lower, upper = quad("nfet_lvt", 8, 5, ("INP", "INN"), "tail1", ("n1", "m1"))
    pair = Module("pair", a=lower, b=upper)
    lower, upper = quad("nfet_lvt", 0.5, 10, ("INP", "INN"), "tail3", ("fa", "fb"))
    feedforward = Module("feedforward_pair", a=lower, b=upper)
    tail3 = Module("tail3", a=[Fingers("nfet", 2, 7, ["IBIAS"] * 4, alternate("VSS", "tail3", 4))])
    bias = Module("bias", a=[
        Fingers("nfet", 2, 3.2, ["IBIAS"], ["tail1", "VSS"]),
        Fingers("nfet", 2, 4, ["IBIAS"], ["IBIAS", "VSS"]),
        Fingers("nfet", 0.15, 1, ["PD"], ["IBIAS", "VSS"]),
    ])
    wake = Module("wake", b=[
        Fingers("nfet", 2, 4, ["IBIAS"], ["nr", "sr"]),
        Fingers("nfet", 0.15, 1, ["wake"], ["sr", "VSS"]),
        Fingers("nfet", 0.15, 2, ["wake"], ["nr", "n1"]),
        Fingers("nfet", 2, 4, ["IBIAS"], ["hold", "VSS"]),
        Fingers("nfet", 2, 0.42, ["hold"], ["wakeb", "VSS"]),
        Fingers("nfet", 0.15, 0.42, ["wakeb"], ["VSS", "wake"]),
    ])
    return [pair, feedforward, tail3, bias, wake]


def band_loads():
    mirror = Module("mirror", a=[mirror_row("pfet_lvt", 8, 3.5, [("m1", "m1"), ("m1", "n1"), ("m1", "n1"), ("m1", "m1")], "VDD")])
    feedforward = Module("feedforward_mirror", b=[mirror_row(
        "pfet_lvt", 0.75, 4.25, [("fa", "fa"), ("fb", "fb"), ("fb", "fc"), ("fb", "fc"), ("fb", "fb"), ("fa", "fa")], "VDD")])
    replica = Module("replica", b=[Fingers("pfet_lvt", 2, 7, ["nr"] * 4, alternate("VDD", "nr", 4))])
    clamps = Module("clamps", b=[
        Fingers("pfet", 0.15, 1, ["PDB", "PDB"], ["n1", "VDD", "m1"]),
        Fingers("pfet", 0.15, 1, ["PDB", "PDB"], ["fa", "VDD", "fb"]),
        Fingers("pfet", 0.15, 1, ["PDB"], ["hold", "VDD"]),
        Fingers("pfet", 0.15, 2, ["wakeb"], ["nr", "n1"]),
        Fingers("pfet", 2, 0.42, ["hold"], ["wakeb", "VDD"]),
        Fingers("pfet", 0.15, 0.42, ["wakeb"], ["VDD", "wake"]),
    ])
    header = Module("header", b=[
        Fingers("pfet", 0.5, 12, ["PD"] * 20, alternate("VDD", "vddh", 20)),
        Fingers("pfet", 1, 10, ["n1"] * 4, alternate("VDD", "n1", 4)),   # overload clamp
    ])
    return [mirror, feedforward, replica, clamps, header]


def band_sinks(ratio):
    sink = Module("output_sink", a=[
        Fingers("nfet", 4, 14, ["IBIAS"] * 8, alternate("VSS", "OUT", 8)),
        Fingers("nfet", 1, 10, ["fc"] * ratio, alternate("VSS", "OUT", ratio)),
        Fingers("nfet", 1, 5, ["fc"] * 2, alternate("VSS", "fc", 2)),
    ])
    timer = Module("timer", a=[Fingers("nfet", 8, 15, ["hold"] * 4, ["VSS"] * 5)])
    return [sink, timer]


def band_output(ratio):
    driver = Module("driver", a=[Fingers("pfet_lvt", 2, 20, ["n1"] * 32, alternate("vddh", "OUT", 32))])
    feedforward = Module("feedforward_driver", a=[
        Fingers("pfet_lvt", 0.75, 17, ["fa"] * ratio, alternate("vddh", "OUT", ratio))])
    return [driver, feedforward]


# ROUTING
def channel_nets(modules):
    """Nets of the four channels of a band: source-drain below, gates of each row, source-drain above."""
    nets = {"sda": [], "ga": [], "gb": [], "sdb": []}
    add = lambda key, names: nets[key].extend(n for n in names if n not in nets[key])
    for module in modules:
        tie = "VSS" if module.polarity == "n" else "VDD"
        for f in module.a:
            add("sda", f.nodes)
            add("ga", f.gates)
        for f in module.b:
            add("sdb", f.nodes)
            add("gb", f.gates)
        add("sda" if module.a else "sdb", [tie])
    return nets


def place_tracks(index, modules, y0, tracks):
    """Track heights of a band's channels, and the band's row edges. A band with no upper row stops at its gate tracks."""
    nets = channel_nets(modules)
    depth_a = max((m.depth("a") for m in modules if m.a), default=0)
    depth_b = max((m.depth("b") for m in modules if m.b), default=0)
    gate_zone = GATE_CUT + CUT + 0.1 + CLEAR + RING + 0.55   # diffusion edge to the first gate track

    # track heights, from the bottom up
    y = y0 + 0.45
    for k, net in enumerate(nets["sda"]):
        tracks[(index, "sda", net)] = y + (len(nets["sda"]) - 1 - k) * PITCH
    top_a = y + (len(nets["sda"]) - 1) * PITCH + TRACK / 2 + 0.4 + depth_a
    y = top_a + gate_zone
    for k, net in enumerate(nets["ga"]):
        tracks[(index, "ga", net)] = y + k * PITCH
    y += (len(nets["ga"]) - 1) * PITCH
    if not depth_b:
        return top_a, None, None, y + TRACK / 2 + 0.3
    middle = y + 0.7
    y += 1.4
    for k, net in enumerate(reversed(nets["gb"])):
        tracks[(index, "gb", net)] = y + k * PITCH
    bottom_b = y + (len(nets["gb"]) - 1) * PITCH + gate_zone
    y = bottom_b + depth_b + TRACK / 2 + 0.4
    for k, net in enumerate(nets["sdb"]):
        tracks[(index, "sdb", net)] = y + k * PITCH
    return top_a, middle, bottom_b, y + (len(nets["sdb"]) - 1) * PITCH + TRACK / 2 + 0.3


def draw_band(canvas, index, modules, y0, stubs, tracks):
    top_a, middle, bottom_b, top = place_tracks(index, modules, y0, tracks)

    # modules, packed left to right
    cursor = {"a": WELL, "b": WELL}
    extent = []
    for module in modules:
        rows = [r for r in "ab" if getattr(module, r)]
        x = max(cursor[r] for r in rows)
        inner = x + CLEAR + RING
        xs, ys = [inner], []
        for row in rows:
            anchor, sign = (top_a, 1) if row == "a" else (bottom_b, -1)
            position = inner
            for f in getattr(module, row):
                draw_fingers(canvas, f, position, anchor, sign, index, row, stubs)
                xs.append(position + f.width)
                ys += [anchor - sign * f.w, anchor + sign * (GATE_CUT + CUT + 0.1)]
                position += f.width + f.spacing
        x1, y1, x2, y2 = min(xs) - CLEAR, min(ys) - CLEAR, max(xs) + CLEAR, max(ys) + CLEAR
        draw_ring(canvas, x1, y1, x2, y2, module.polarity, "VSS" if module.polarity == "n" else "VDD",
                  (index, "sda" if module.a else "sdb"), stubs)
        if len(rows) == 2:
            draw_bar(canvas, x1, x2, middle, module.polarity)
        extent.append((x1 - RING, y1 - RING, x2 + RING, y2 + RING))
        for r in rows:
            cursor[r] = x2 + RING + GAP

    if modules[0].polarity == "p":
        canvas.box(NWELL, min(e[0] for e in extent) - WELL, min(e[1] for e in extent) - WELL,
                   max(e[2] for e in extent) + WELL, max(e[3] for e in extent) + WELL)
    return top


def draw_stubs(canvas, stubs, tracks):
    for stub in stubs:
        ty = tracks[(stub.channel[0], stub.channel[1], stub.net)]
        end = ty - 0.16 if ty < stub.y else ty + 0.16
        canvas.box(MET1, stub.x - stub.width / 2, stub.y, stub.x + stub.width / 2, end)
        canvas.square(VIA1, stub.x, ty, 0.15)


def draw_tracks(canvas, stubs, tracks, riser_x):
    drops = {}
    for stub in stubs:
        drops.setdefault((stub.channel[0], stub.channel[1], stub.net), []).append(stub.x)
    for key, ty in tracks.items():
        xs = drops.get(key, [])
        if key[2] in riser_x:
            xs = xs + [riser_x[key[2]]]
            canvas.square(VIA2, riser_x[key[2]], ty, 0.2)
        canvas.box(MET2, min(xs) - 0.3, ty - TRACK / 2, max(xs) + 0.3, ty + TRACK / 2)


def draw_risers(canvas, tracks, riser_x, reach):
    """Each riser runs from its net's lowest track to its highest, or on to a height that reach asks for."""
    for net, x in riser_x.items():
        ys = [ty for (_, _, name), ty in tracks.items() if name == net] + reach.get(net, [])
        low, high = min(ys) - 0.2, max(max(ys) + 0.2, min(ys) + 1.0)
        canvas.box(MET3, x - RISER / 2, low, x + RISER / 2, high)
        if net in PORTS:
            canvas.label(net, x, low + 0.3)


# CN1
PLATE = 28.6
PLATE_GAP = 2.0
PLATE_MARGIN = 0.5


def draw_cn1(canvas, x, y, riser_x, reach, bottom, top):
    """Three MIM plates on one metal3 sheet. The sheet is the bottom plate, the top plates meet on metal4."""
    width = 3 * PLATE + 2 * PLATE_GAP + 2 * PLATE_MARGIN
    canvas.box(MET3, x, y, x + width, y + PLATE + 2 * PLATE_MARGIN)
    for i in range(3):
        px = x + PLATE_MARGIN + i * (PLATE + PLATE_GAP)
        py = y + PLATE_MARGIN
        canvas.box(CAPM, px, py, px + PLATE, py + PLATE)
        canvas.box(MET4, px + 0.3, py + 0.3, px + PLATE - 0.3, py + PLATE - 0.3)
        count = 11
        step = (PLATE - 2.0) / (count - 1)
        for row in range(count):
            for col in range(count):
                canvas.square(VIA3, px + 1.0 + col * step, py + 1.0 + row * step, 0.2)
        if i:
            canvas.box(MET4, px - PLATE_GAP - 0.3, py + PLATE / 2 - 1.0, px + 0.3, py + PLATE / 2 + 1.0)

    # bottom plate through its net's riser
    reach.setdefault(bottom, []).append(y + PLATE_MARGIN)

    # The top-plate riser stops 1.6 um short of the sheet and the strap goes on in metal4, because Magic wants
    # unrelated metal3 1.34 um from a MIM plate (capm.11).
    tx, ty = riser_x[top], y - 1.6
    reach.setdefault(top, []).append(ty)
    canvas.square(VIA3, tx, ty, 0.2)
    canvas.box(MET4, tx - 0.4, ty - 0.3, tx + 0.4, y + PLATE_MARGIN + 1.5)


def main(path, ratio=4):
    """ratio is B, the feedforward output mirror's count of units; A1 has 4 and A2 (ncff_opamp_b7) has 7."""
    canvas = Canvas("ncff_opamp" if ratio == 4 else f"ncff_opamp_b{ratio}")
    stubs, tracks, reach = [], {}, {}
    y = 0.0
    for index, modules in enumerate([band_input(), band_loads(), band_sinks(ratio), band_output(ratio)]):
        y = draw_band(canvas, index, modules, y, stubs, tracks) + BAND_GAP

    # The risers are placed over the bias side, clear of the input pairs, and under the third plate, where the
    # top-plate strap lands.
    counts = {}
    for _, _, net in tracks:
        counts[net] = counts.get(net, 0) + 1
    nets = sorted(net for net, count in counts.items() if count > 1 or net in PORTS)
    centre = PLATE_MARGIN + 2.5 * PLATE + 2 * PLATE_GAP
    riser_x = {net: snap(centre + (k - (len(nets) - 1) / 2) * RISER_PITCH) for k, net in enumerate(nets)}
    draw_cn1(canvas, 0.0, y + 1.5, riser_x, reach, bottom="VDD", top="n1")

    draw_stubs(canvas, stubs, tracks)
    draw_tracks(canvas, stubs, tracks, riser_x)
    draw_risers(canvas, tracks, riser_x, reach)
    canvas.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1], *map(int, sys.argv[2:3]))

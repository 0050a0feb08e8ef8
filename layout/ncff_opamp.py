import sys
from dataclasses import dataclass, field

from devices import (
    CLEAR, CUT, GATE_CUT, MET1, MET2, MET3, MET4, NWELL, RING, VIA1, VIA2, VIA3,
    Canvas, Fingers, Stub, alternate, draw_bar, draw_fingers, draw_ring, mim_plate, snap,
)

# DIMENSIONS in um
GAP = 1.2           # between guard rings
TRACK = 0.3         # met2 track
PITCH = 0.5         # met2 track pitch
RISER = 0.4         # met3 riser, one a net
RISER_PITCH = 0.8
BAND_GAP = 1.5
WELL = 0.4          # nwell beyond the n-tap rings
DUMMY_GAP = 0.3     # broken diffusion beside a pair dummy


PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "PD", "PDB"]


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
        mim_plate(canvas, px, py, PLATE, count=11)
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

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from devices import BOUNDARY, LABELS, METALS, PINS, VIA3, snap, via_stack

GDS = Path("build/gds")
DBU = 0.001

# DIMENSIONS in um
EDGE = 4.0          # pin strip along every side
CHANNEL = 9.0       # vertical channel between an op-amp and the array
GAP = 3.0           # between leaves
WIRE = 0.5          # top-level signal wire, metal3 and metal4
WIRE_PITCH = 1.1
STRAP = 3.2         # VDD and VSS straps on metal5
PIN = 1.0           # pin depth from the edge and pin width

# NETS of cells/leeshift.spice, leaf port by leaf port
CONNECTIONS = {
    "a1": {"VDD": "VDD", "VSS": "VSS", "INP": "INN", "INN": "fb1", "OUT": "v1", "IBIAS": "ib1", "PD": "pd_buf", "PDB": "pdb_buf"},
    "a2": {"VDD": "VDD", "VSS": "VSS", "INP": "INP", "INN": "fb2", "OUT": "OUT", "IBIAS": "ib2", "PD": "pd_buf", "PDB": "pdb_buf"},
    "bias": {"VDD": "VDD", "VSS": "VSS", "PDIN": "PD", "PD": "pd_buf", "PDB": "pdb_buf", "IB1": "ib1", "IB2": "ib2"},
    "rnet": {"REF": "REF", "FB1": "fb1", "V1": "v1", "FB2": "fb2", "OUT": "OUT", "VSS": "VSS"},
    "hold": {"VDD": "VDD", "VSS": "VSS", "OUT": "OUT", "REF": "REF", "PD": "pd_buf", "PDB": "pdb_buf"},
}
SUPPLIES = ("VDD", "VSS")


def dbox(box):
    return box.to_dtype(DBU) if isinstance(box, db.Box) else box


@dataclass
class Port:
    name: str
    level: int
    pin: db.DBox        # the labelled pin shape
    metal: db.Region    # the leaf's metal under the label, in the leaf's own frame


@dataclass
class Leaf:
    name: str
    cell: db.Cell
    ports: dict = field(default_factory=dict)
    trans: db.DCplxTrans = None

    @property
    def box(self):
        return self.trans * self.cell.dbbox()

    def port(self, name):
        return self.ports[name]

    def pin(self, name):
        return self.trans * self.ports[name].pin

    def metal(self, name):
        return self.ports[name].metal.transformed(self.trans.to_itrans(DBU))


def load(layout, name):
    """Copy a drawn leaf into the top layout and find its ports from the labels of its top cell."""
    source = db.Layout()
    source.read(str(GDS / f"{name}.gds"))
    top = source.top_cell()
    cell = layout.create_cell(top.name)
    cell.copy_tree(top)
    leaf = Leaf(top.name, cell)
    for level in METALS:
        labels = [s for s in cell.shapes(layout.layer(*LABELS[level])).each() if s.is_text()]
        if not labels:
            continue
        pins = db.Region(cell.shapes(layout.layer(*PINS[level])))
        metal = db.Region(cell.shapes(layout.layer(*METALS[level]))).merged()
        for shape in labels:
            text = shape.text
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            pin = pins.interacting(spot)
            under = metal.interacting(spot)
            if pin.is_empty() or under.is_empty():
                raise SystemExit(f"leeshift: label {text.string} of {top.name} lies on no {METALS[level]} pin")
            leaf.ports[text.string] = Port(text.string, level, dbox(pin.bbox()), under)
    return leaf


class Top:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell("leeshift")
        self.leaves = {}
        self.shapes = {}        # (net, level) -> Region of top-level metal
        self.taps = {}          # net -> leaf metal that the net may touch: (instance, port)
        self.pins = []          # (net, level, DBox)

    def place(self, key, name, x, y, mirror=False):
        leaf = load(self.layout, name)
        box = leaf.cell.dbbox()
        if mirror:
            leaf.trans = db.DCplxTrans(1, 180, True, x + box.right, y - box.bottom)
        else:
            leaf.trans = db.DCplxTrans(1, 0, False, x - box.left, y - box.bottom)
        self.cell.insert(db.DCellInstArray(leaf.cell.cell_index(), leaf.trans))
        self.leaves[key] = leaf
        return leaf

    # DRAWING
    def metal(self, net, level, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        box = db.DBox(x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(*METALS[level])).insert(box)
        region = self.shapes.setdefault((net, level), db.Region())
        region.insert(box.to_itype(DBU))

    def via3(self, net, x, y):
        self.metal(net, 3, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
        self.metal(net, 4, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
        self.cell.shapes(self.layout.layer(*VIA3)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))

    def stack(self, net, low, x, y, size):
        """Via stack from a leaf's pad on metal `low` up to a metal5 strap or stub."""
        scratch = _Scratch()
        via_stack(scratch, low, 5, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for layer, box in scratch.boxes:
            level = next((k for k, v in METALS.items() if v == layer), None)
            if level is None:
                self.cell.shapes(self.layout.layer(*layer)).insert(box)
            else:
                self.metal(net, level, box.left, box.bottom, box.right, box.top)

    def horizontal(self, net, x1, x2, y):
        x1, x2 = sorted((x1, x2))
        self.metal(net, 4, x1 - WIRE / 2, y - WIRE / 2, x2 + WIRE / 2, y + WIRE / 2)

    def vertical(self, net, x, y1, y2):
        y1, y2 = sorted((y1, y2))
        self.metal(net, 3, x - WIRE / 2, y1 - WIRE / 2, x + WIRE / 2, y2 + WIRE / 2)

    def tap(self, net, key, port):
        self.taps.setdefault(net, []).append((key, port))

    # ROUTES
    def riser(self, net, key, port, y, toward):
        """A metal4 wire from a leaf's metal3 riser or pad at height y, along x toward a channel."""
        leaf = self.leaves[key]
        strip = leaf.metal(port) & db.Region(db.DBox(-1e4, y - 0.01, 1e4, y + 0.01).to_itype(DBU))
        if strip.is_empty():
            raise SystemExit(f"leeshift: {key}.{port} has no metal at y = {y:.3f}")
        span = dbox(strip.bbox())
        x = snap(span.center().x) if leaf.port(port).level == 3 and span.width() < 2 else snap(
            span.right - WIRE if toward > span.center().x else span.left + WIRE)
        if leaf.port(port).level == 3:
            self.cell.shapes(self.layout.layer(*VIA3)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.horizontal(net, x, toward, y)
        self.tap(net, key, port)
        return x

    def dogleg(self, net, channel, y1, y2):
        """A metal3 vertical in a channel between two metal4 wires."""
        self.vertical(net, channel, min(y1, y2), max(y1, y2))
        for y in (y1, y2):
            self.via3(net, channel, y)

    def pin(self, net, side, position, level=4, span=PIN):
        """A pin on the macro's edge, PIN deep and `span` long, centred on `position` along the edge."""
        width, height = self.size
        half = span / 2
        if side == "left":
            box = db.DBox(0, position - half, PIN, position + half)
        elif side == "right":
            box = db.DBox(width - PIN, position - half, width, position + half)
        elif side == "bottom":
            box = db.DBox(position - half, 0, position + half, PIN)
        else:
            box = db.DBox(position - half, height - PIN, position + half, height)
        self.metal(net, level, box.left, box.bottom, box.right, box.top)
        self.cell.shapes(self.layout.layer(*PINS[level])).insert(box)
        self.cell.shapes(self.layout.layer(*LABELS[level])).insert(db.DText(net, box.center().x, box.center().y))
        self.pins.append((net, level, box))
        return box

    # CHECKS
    def check(self):
        """Top-level metal of different nets must not touch, and must touch a leaf's metal only at its own taps."""
        nets = sorted({net for net, _ in self.shapes})
        problems = []
        for level in (3, 4, 5):
            for i, a in enumerate(nets):
                for b in nets[i + 1:]:
                    ra, rb = self.shapes.get((a, level)), self.shapes.get((b, level))
                    if ra is not None and rb is not None and not ra.merged().interacting(rb.merged()).is_empty():
                        problems.append(f"{a} touches {b} on {METALS[level]}")
            for key, leaf in self.leaves.items():
                flat = db.Region(leaf.cell.begin_shapes_rec(self.layout.layer(*METALS[level])))
                flat.transform(leaf.trans.to_itrans(DBU))
                for net in nets:
                    region = self.shapes.get((net, level))
                    if region is None:
                        continue
                    allowed = db.Region()
                    for tap_key, port in self.taps.get(net, []):
                        if tap_key == key and self.leaves[key].port(port).level == level:
                            allowed += leaf.metal(port)
                    touched = flat.merged().interacting(region.merged()) - allowed.merged()
                    if not touched.is_empty():
                        problems.append(f"{net} touches {key}'s {METALS[level]} at {dbox(touched.bbox())}")
        if problems:
            raise SystemExit("leeshift: wiring faults\n  " + "\n  ".join(problems))


class _Scratch:
    """Collects what devices.via_stack draws, so the top level can file each metal under its net."""

    def __init__(self):
        self.boxes = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.boxes.append((layer, db.DBox(x1, y1, x2, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# OP-AMP TAPS: the height on each metal3 riser, in the op-amp's own frame, where the top level lands
OPAMP_TAPS = {"IBIAS": 1.0, "INN": 23.2, "INP": 18.4, "OUT": 95.0, "PD": 40.0, "PDB": 57.9}
OPAMP_SUPPLY = {"VSS": 8.0, "VDD": 115.0}
OPAMP_OUT_PIN = 100.0   # A2's OUT riser again, for the OUT pin


def floorplan(top):
    """A1 and A2 as mirror images about the macro's vertical axis, rnet on the axis, bias and out_hold under it."""
    a1 = top.place("a1", "ncff_opamp", EDGE, EDGE)
    channel_left = a1.box.right
    bias = load_size("bias")
    hold = load_size("out_hold")
    rnet = load_size("rnet")
    lower = bias.width() + GAP + CHANNEL + GAP + hold.width()
    centre = max(rnet.width(), lower)
    x0 = channel_left + CHANNEL
    # The lower leaves sit clear of the VSS strap, so that VDD stubs down to their pads never cross it.
    base = EDGE + OPAMP_SUPPLY["VSS"] + STRAP + 2.0
    bus = base + max(bias.height(), hold.height()) + GAP
    top.place("bias", "bias", x0 + (centre - lower) / 2, base)
    top.place("hold", "out_hold", x0 + centre - (centre - lower) / 2 - hold.width(), base)
    top.place("rnet", "rnet", x0 + (centre - rnet.width()) / 2, bus + 4 * WIRE_PITCH + GAP)
    a2_left = x0 + centre + CHANNEL
    top.place("a2", "ncff_opamp_b7", a2_left, EDGE, mirror=True)
    width = top.leaves["a2"].box.right + EDGE
    height = max(leaf.box.top for leaf in top.leaves.values()) + EDGE
    top.size = (snap(width), snap(height))
    top.bus = bus
    top.channels = {"left": channel_left, "right": a2_left - CHANNEL}
    top.centre = (x0, x0 + centre)


def load_size(name):
    layout = db.Layout()
    layout.read(str(GDS / f"{name}.gds"))
    return layout.top_cell().dbbox()


def track(top, side, k):
    """The k-th metal3 track of a channel, counted from its op-amp."""
    if side == "left":
        return snap(top.channels["left"] + 1.5 + k * WIRE_PITCH)
    return snap(top.channels["right"] + CHANNEL - 1.5 - k * WIRE_PITCH)


def pad_centre(top, key, port):
    return top.leaves[key].pin(port).center()


def edge_wire(top, net, key, port, x):
    """A metal4 wire from a leaf's edge pad, at the pad's height, to x."""
    centre = pad_centre(top, key, port)
    leaf = top.leaves[key]
    if leaf.port(port).level == 3:
        top.via3(net, centre.x, centre.y)
    top.horizontal(net, centre.x, x, centre.y)
    top.tap(net, key, port)
    return centre.y


def drop(top, net, key, port, y):
    """A metal3 stub from a leaf's top or bottom pad to height y, where a metal4 wire picks it up."""
    centre = pad_centre(top, key, port)
    leaf = top.leaves[key]
    if leaf.port(port).level == 4:
        top.via3(net, centre.x, centre.y)
    top.vertical(net, centre.x, min(centre.y, y), max(centre.y, y))
    top.via3(net, centre.x, y)
    top.tap(net, key, port)
    return centre.x


def route(top):
    a1, a2 = top.leaves["a1"], top.leaves["a2"]
    y0 = EDGE
    width, height = top.size
    bus_pd, bus_pdb, bus_ref, bus_out = (top.bus + k * WIRE_PITCH for k in range(4))

    # OP-AMP RISERS to their channels, mirror images of each other
    for side, key in (("left", "a1"), ("right", "a2")):
        for k, port in enumerate(["IBIAS", "INN", "PD", "PDB", "OUT"]):
            net = CONNECTIONS[key][port]
            x = track(top, side, k)
            top.riser(net, key, port, y0 + OPAMP_TAPS[port], x)
    tracks = {side: {CONNECTIONS[key][port]: track(top, side, k)
                     for k, port in enumerate(["IBIAS", "INN", "PD", "PDB", "OUT"])}
              for side, key in (("left", "a1"), ("right", "a2"))}

    # BIAS CURRENTS
    for side, net, port in (("left", "ib1", "IB1"), ("right", "ib2", "IB2")):
        x = tracks[side][net]
        y = edge_wire(top, net, "bias", port, x)
        top.dogleg(net, x, y0 + OPAMP_TAPS["IBIAS"], y)

    # FEEDBACK NODES: fb1 and v1 on the left, fb2 and OUT on the right
    for side, pairs in (("left", (("fb1", "FB1"), ("v1", "V1"))), ("right", (("fb2", "FB2"), ("OUT", "OUT")))):
        for net, port in pairs:
            x = tracks[side][net]
            y = edge_wire(top, net, "rnet", port, x)
            tap = y0 + OPAMP_TAPS["INN" if net.startswith("fb") else "OUT"]
            top.dogleg(net, x, tap, y)

    # POWER-DOWN BUS between the lower leaves and the array, joining both channels
    for net, y in (("pd_buf", bus_pd), ("pdb_buf", bus_pdb)):
        port = "PD" if net == "pd_buf" else "PDB"
        top.horizontal(net, tracks["left"][net], tracks["right"][net], y)
        for side in ("left", "right"):
            tap = y0 + OPAMP_TAPS[port]
            top.dogleg(net, tracks[side][net], tap, y)
        drop(top, net, "bias", port, y)
        drop(top, net, "hold", port, y)

    # OUT of the hold switch to A2's channel
    x = drop(top, "OUT", "hold", "OUT", bus_out)
    top.horizontal("OUT", x, tracks["right"]["OUT"], bus_out)
    top.dogleg("OUT", tracks["right"]["OUT"], y0 + OPAMP_TAPS["OUT"], bus_out)

    # REF from its pin up the gap between bias and hold to the array and the hold switch
    gap_x = snap((top.leaves["bias"].box.right + top.leaves["hold"].box.left) / 2)
    top.pin("REF", "bottom", gap_x)
    top.metal("REF", 4, gap_x - WIRE / 2, PIN / 2, gap_x + WIRE / 2, PIN + 0.5)
    top.via3("REF", gap_x, PIN + 0.5)
    top.vertical("REF", gap_x, PIN + 0.5, bus_ref)
    top.via3("REF", gap_x, bus_ref)
    xs = [gap_x, drop(top, "REF", "rnet", "REF", bus_ref), drop(top, "REF", "hold", "REF", bus_ref)]
    top.horizontal("REF", min(xs), max(xs), bus_ref)

    # INPUT, OUTPUT AND POWER-DOWN PINS
    top.pin("INN", "left", y0 + OPAMP_TAPS["INP"])
    top.riser("INN", "a1", "INP", y0 + OPAMP_TAPS["INP"], PIN / 2)
    top.pin("INP", "right", y0 + OPAMP_TAPS["INP"])
    top.riser("INP", "a2", "INP", y0 + OPAMP_TAPS["INP"], width - PIN / 2)
    top.pin("OUT", "right", y0 + OPAMP_OUT_PIN)
    top.riser("OUT", "a2", "OUT", y0 + OPAMP_OUT_PIN, width - PIN / 2)
    pd = pad_centre(top, "bias", "PDIN")
    top.pin("PD", "bottom", pd.x)
    top.metal("PD", 4, pd.x - WIRE / 2, PIN / 2, pd.x + WIRE / 2, PIN + 0.5)
    drop(top, "PD", "bias", "PDIN", PIN + 0.5)

    # SUPPLY STRAPS on metal5 across the macro, with via stacks into every leaf
    for net in SUPPLIES:
        y = y0 + OPAMP_SUPPLY[net]
        top.metal(net, 5, EDGE / 2, y - STRAP / 2, width - EDGE / 2, y + STRAP / 2)
        for key in ("a1", "a2"):
            top.stack(net, 3, riser_centre(top, key, net, y), y, 0.4)
            top.tap(net, key, net)
        for side in ("left", "right"):
            top.pin(net, side, y, span=STRAP)
            x = PIN + 1.5 if side == "left" else width - PIN - 1.5
            top.metal(net, 4, 0 if side == "left" else x, y - STRAP / 2, x if side == "left" else width, y + STRAP / 2)
            top.stack(net, 4, x, y, 0.8)
        for key in ("bias", "hold", "rnet"):
            if net not in top.leaves[key].ports:
                continue
            pin = top.leaves[key].pin(net)
            centre = pin.center()
            top.metal(net, 5, centre.x - STRAP / 2, min(y, centre.y) - STRAP / 2, centre.x + STRAP / 2, max(y, centre.y) + STRAP / 2)
            top.stack(net, top.leaves[key].port(net).level, centre.x, centre.y, min(pin.width(), pin.height()))
            top.tap(net, key, net)


def riser_centre(top, key, port, y):
    strip = top.leaves[key].metal(port) & db.Region(db.DBox(-1e4, y - 0.01, 1e4, y + 0.01).to_itype(DBU))
    if strip.is_empty():
        raise SystemExit(f"leeshift: {key}.{port} has no metal at y = {y:.3f}")
    return snap(dbox(strip.bbox()).center().x)


# LEF
LEF_LAYERS = {1: "met1", 2: "met2", 3: "met3", 4: "met4", 5: "met5"}
DIRECTIONS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "INP": ("INPUT", "SIGNAL"),
              "INN": ("INPUT", "SIGNAL"), "REF": ("INPUT", "SIGNAL"), "PD": ("INPUT", "SIGNAL"),
              "OUT": ("OUTPUT", "SIGNAL")}


def write_lef(top, path):
    width, height = top.size
    lines = [
        "# Abstract of the leeshift hard macro, written by layout/leeshift.py with the layout; do not edit.",
        "VERSION 5.7 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
        "MACRO leeshift",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        "  FOREIGN leeshift 0 0 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    for net in ("VDD", "VSS", "INP", "INN", "REF", "OUT", "PD"):
        direction, use = DIRECTIONS[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        lines.append("    PORT")
        for name, level, box in top.pins:
            if name == net:
                lines += [f"      LAYER {LEF_LAYERS[level]} ;",
                          f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"]
        lines += ["    END", f"  END {net}"]

    # Everything inside the pin strip is obstructed on every metal; the pins reach into it.
    lines.append("  OBS")
    lines += ["    LAYER li1 ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
    for level in (1, 2, 3, 4, 5):
        inner = db.Region(db.DBox(PIN, PIN, width - PIN, height - PIN).to_itype(DBU))
        drawn = db.Region(top.cell.begin_shapes_rec(top.layout.layer(*METALS[level]))).merged()
        pins = db.Region()
        for _, pin_level, box in top.pins:
            if pin_level == level:
                pins.insert(box.to_itype(DBU))
        outside = (drawn - inner - pins)
        if not outside.is_empty():
            raise SystemExit(f"leeshift: {METALS[level]} in the pin strip outside a pin at {dbox(outside.bbox())}")
        lines += [f"    LAYER {LEF_LAYERS[level]} ;",
                  f"      RECT {PIN:.3f} {PIN:.3f} {width - PIN:.3f} {height - PIN:.3f} ;"]
    lines += ["  END", "END leeshift", "", "END LIBRARY", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def main(gds, lef):
    top = Top()
    floorplan(top)
    route(top)
    top.check()
    width, height = top.size
    top.cell.shapes(top.layout.layer(*BOUNDARY)).insert(db.DBox(0, 0, width, height))
    top.layout.write(gds)
    write_lef(top, lef)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

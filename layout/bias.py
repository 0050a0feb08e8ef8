import sys

import klayout.db as db

from devices import (
    CLEAR, MET3, RING, Canvas, Fingers, Stub, draw_ring, res_high_po, snap,
)
from ncff_opamp import BAND_GAP, PITCH, Module, draw_band, draw_stubs, draw_tracks, mirror_row

RISER = 0.4
RISER_PITCH = 0.8
PAD = 1.2           # signal pad
SUPPLY_PAD = 2.4    # VDD and VSS pad
EDGE = 1.0          # pad strip beyond the devices
PAD_PITCH = 2.2     # between the risers that end in pads
RISER_X = 84.0      # first riser, clear of the NMOS modules
PORTS = ["VDD", "VSS", "PDIN", "PD", "PDB", "IB1", "IB2"]
RES_W = 0.69
RES_CLEAR = 1.0     # resistor marker implant to its guard ring
RES_PITCH = 3.0     # between the two resistor bodies


# NMOS
def band_nmos():
    # Each row has the K = 8 units XMN2 in two pairs either side of halves of XMN1 and XMNS, which
    # swap places between the rows, so all three share a centroid. Dummies sit wholly on VSS.
    unit = lambda gates, nodes, spacing=0.3: Fingers("nfet_lvt", 4, 10, gates, nodes, spacing)
    dummy = lambda spacing: unit(["VSS"], ["VSS", "VSS"], spacing)
    pair_k = lambda: unit(["ngate"] * 4, ["source", "pgate", "source", "pgate", "source"])
    pair = Module(
        "pair",
        a=[dummy(0.3), pair_k(), unit(["ngate"] * 2, ["ngate", "VSS", "sense"]), pair_k(), dummy(2 * CLEAR)],
        b=[dummy(0.3), pair_k(), unit(["ngate"] * 2, ["sense", "VSS", "ngate"]), pair_k(), dummy(2 * CLEAR)],
    )
    switches = Module("switches_n", a=[
        Fingers("nfet", 0.5, 0.42, ["PD", "PD"], ["ngate", "VSS", "sense"]),     # clamps XMCN, XMCS
        Fingers("nfet", 0.5, 0.42, ["PDIN", "PDB"], ["PDB", "VSS", "su_b"]),     # XMIN1, start-up enable XMEN
        Fingers("nfet", 0.5, 0.42, ["PDB"], ["PD", "VSS"]),                      # XMIN2
        Fingers("nfet", 1, 0.42, ["sense"], ["pgate", "su_a"]),                  # start-up device XMSU
    ])
    return [pair, switches]


# PMOS
def band_pmos():
    # Two-finger units on shared VDD stripes: the core pair XMP1 and XMP2 in the middle of the rows, and
    # each output's two units on a diagonal.
    mirror = Module(
        "mirror",
        a=[mirror_row("pfet_lvt", 8, 2, [("pgate", "IB1"), ("pgate", "pgate"), ("pgate", "IB2")], "VDD")],
        b=[mirror_row("pfet_lvt", 8, 2, [("pgate", "IB2"), ("pgate", "ngate"), ("pgate", "IB1")], "VDD")],
    )
    startup = Module(
        "startup_p",
        a=[
            Fingers("pfet", 15, 0.42, ["PD", "PD"], ["VDD", "pullup1", "pullup2"]),   # XMPUA, XMPUB
            Fingers("pfet", 0.5, 1, ["PDIN", "PDB"], ["PDB", "VDD", "PD"]),            # XMIP1, XMIP2
            Fingers("pfet", 0.5, 0.42, ["PDB"], ["pgate", "VDD"]),                    # clamp XMCP
        ],
        b=[
            Fingers("pfet", 15, 0.42, ["PD", "PD"], ["pullup2", "pullup3", "sense"]),  # XMPUC, XMPUD
            Fingers("pfet_lvt", 10, 10, ["pgate", "pgate"], ["VDD", "VDD", "VDD"]),   # XCP
        ],
    )
    return [mirror, startup]


# RESISTORS
def lying_resistor(canvas, x, y, l):
    """res_high_po along x with its body from (x, y) to (x + l, y + RES_W). Returns the left and the right head's
    metal1 box. The body is drawn upright in a cell of its own, turned and flattened."""
    part = Canvas.__new__(Canvas)
    part.layout = canvas.layout
    part.cell = canvas.layout.create_cell(f"res_{len(list(canvas.layout.each_cell()))}")
    heads = res_high_po(part, 0, 0, RES_W, l)
    turn = db.DCplxTrans(1, 270, False, db.DVector(x, y + RES_W))
    canvas.cell.insert(db.DCellInstArray(part.cell.cell_index(), turn)).flatten()
    canvas.layout.delete_cell(part.cell.cell_index())
    boxes = [turn * db.DBox(*head) for head in heads]
    return sorted(boxes, key=lambda box: box.left)


def draw_resistors(canvas, x0, index, stubs, tracks):
    """XRS below XRSU in one p-tap ring, their heads dropped to tracks under the ring."""
    nets = ["VSS", "source", "su_a", "su_b"]
    for k, net in enumerate(nets):
        tracks[(index, "sda", net)] = 0.45 + (len(nets) - 1 - k) * PITCH
    bottom = 0.45 + (len(nets) - 1) * PITCH + 0.15 + 0.4 + RING
    x1, y1 = x0 + RING, bottom + RING
    inner = x1 + RES_CLEAR + 2.5
    for k, (l, left, right) in enumerate([(122, "source", "VSS"), (100, "su_a", "su_b")]):
        start = inner + (122 - l) / 2
        y = y1 + RES_CLEAR + 0.5 + k * RES_PITCH
        for net, head in zip((left, right), lying_resistor(canvas, start, y, l)):
            stubs.append(Stub(head.center().x, head.center().y, net, (index, "sda")))
    x2 = inner + 122 + 2.5 + RES_CLEAR
    y2 = y1 + 2 * RES_CLEAR + 1.0 + RES_PITCH + RES_W
    draw_ring(canvas, x1, y1, x2, y2, "n", "VSS", (index, "sda"), stubs)
    return y2 + RING



def main(path):
    canvas = Canvas("bias")
    stubs, tracks = [], {}
    y = draw_resistors(canvas, 0.0, 0, stubs, tracks) + BAND_GAP
    for index, modules in enumerate([band_nmos(), band_pmos()], start=1):
        y = draw_band(canvas, index, modules, y, stubs, tracks) + BAND_GAP

    # RISERS over the right of the NMOS band, IB1 and IB2 at the cell's sides
    counts = {}
    for _, _, net in tracks:
        counts[net] = counts.get(net, 0) + 1
    inner = sorted(net for net, count in counts.items() if count > 1 and net not in PORTS)
    extent = canvas.cell.dbbox()
    left, right = extent.left - EDGE - PAD, extent.right + EDGE + PAD
    riser_x = {net: snap(RISER_X + k * RISER_PITCH) for k, net in enumerate(inner)}
    start = RISER_X + len(inner) * RISER_PITCH + 1.5
    for k, net in enumerate(["PDIN", "VSS", "PD", "PDB", "VDD"]):
        riser_x[net] = snap(start + k * PAD_PITCH)
    riser_x["IB1"] = snap(left + PAD / 2)
    riser_x["IB2"] = snap(right - PAD / 2)
    draw_stubs(canvas, stubs, tracks)
    draw_tracks(canvas, stubs, tracks, riser_x)

    extent = canvas.cell.dbbox()
    bottom, top = extent.bottom - EDGE, extent.top + EDGE
    for net, x in riser_x.items():
        ys = [ty for (_, _, name), ty in tracks.items() if name == net]
        low, high = min(ys) - 0.2, max(ys) + 0.2
        if net in ("IB1", "IB2"):
            middle = (low + high) / 2
            canvas.port_pad(net, x - PAD / 2, middle - PAD / 2, x + PAD / 2, middle + PAD / 2)
        elif net in ("VSS", "PDIN"):
            size = SUPPLY_PAD if net == "VSS" else PAD
            canvas.port_pad(net, x - size / 2, bottom, x + size / 2, bottom + size)
            low = bottom
        elif net in ("VDD", "PD", "PDB"):
            size = SUPPLY_PAD if net == "VDD" else PAD
            canvas.port_pad(net, x - size / 2, top - size, x + size / 2, top)
            high = top
        canvas.box(MET3, x - RISER / 2, low, x + RISER / 2, high)
    canvas.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])

import sys

from devices import (
    HEAD, MCON, MET1, MET2, MET3, MET4, NPC, PSDM, RING, RPM, VIA1, VIA2, VIA3,
    Canvas, draw_ring, mim_plate, res_high_po, snap, via_stack,
)

# UNITS
W = 2.85
L = 174.35
PITCH = W + 0.48     # the kit's own spacing in a resistor array
HEAD_METAL = 2.045   # body edge to the outer edge of a head's metal1

# Positions 0 to 35 from the left, with a dummy beyond each end. Positions p and 35 - p hold mirror partners
# (R1 and R4, R2 and R3), so A1's side is wired as the mirror image of A2's. Nine units each cannot all centre
# on 17.5 in a row of 36, so R1 and R2 centre on 17.44 and R3 and R4 on 17.56, and each ratio in the gain
# (R2/R1, R4/R3) has coinciding centroids.
ORDER = "412313324214243214143213143132242341"

# Each resistor's nodes from its feedback end, and its units in parallel a step. Units are taken in order from
# the feedback pad's side, left for R1 and R2, right for R3 and R4.
CHAINS = {
    "1": (["FB1"] + [f"r1_{k}" for k in range(8, 0, -1)] + ["REF"], 1),
    "2": (["FB1", "r2_1", "r2_2", "V1"], 3),
    "3": (["FB2", "r3_2", "r3_1", "V1"], 3),
    "4": (["FB2"] + [f"r4_{k}" for k in range(1, 9)] + ["OUT"], 1),
}
LEAD_TOP = "FB1"     # lead capacitor's top plate

# ROUTING in um
STUB = 0.26
TRACK = 0.3
TRACK_PITCH = 0.5
TRACK_GAP = 0.6      # between two segments on one track
PAD = 1.2
VSS_PAD = 2.4
MARGIN = 3.0         # cell edge to the tap ring, room for the pads and the V1 riser
CLEAR = 1.0          # resistor poly to the tap ring

# CAPACITORS
C1_PLATE = 28.13
LEAD_PLATE = 22.21
PLATE_GAP = 2.0
PLATE_MARGIN = 0.5
LANDING = 2.5        # lead capacitor's sheet beyond its plate, where C1's top plates land on V1


def heads():
    """Net of each unit's lower and upper head, by slot; slots 0 and 37 are the dummies."""
    nets = {0: ("VSS", "VSS"), len(ORDER) + 1: ("VSS", "VSS")}
    for name, (nodes, parallel) in CHAINS.items():
        slots = [p + 1 for p, r in enumerate(ORDER) if r == name]
        if name in "34":
            slots.reverse()
        for k, slot in enumerate(slots):
            step = k // parallel
            near, far = nodes[step], nodes[step + 1]
            nets[slot] = (far, near) if step % 2 == 0 else (near, far)
    return nets


def assign_tracks(spans):
    """Left-edge packing: each net's span on the lowest track it fits, counted from the heads outward."""
    ends, track = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for k, end in enumerate(ends):
            if end + TRACK_GAP <= low:
                ends[k], track[net] = high, k
                break
        else:
            ends.append(high)
            track[net] = len(ends) - 1
    return track, len(ends)


def channel_spans(stubs, drops):
    spans = {}
    for net, x in stubs + drops:
        if net == "VSS":
            continue
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    return spans


def draw_channel(canvas, stubs, drops, edge, sign):
    """Tracks beyond a row of heads. edge is the heads' outer metal edge, sign +1 above the row and -1 below.
    Returns each net's track height and the far end of the stubs."""
    spans = channel_spans(stubs, drops)
    track, count = assign_tracks(spans)
    first = edge + sign * 0.6
    heights = {net: snap(first + sign * k * TRACK_PITCH) for net, k in track.items()}
    far = snap(first + sign * ((count - 1) * TRACK_PITCH + 0.16))

    for net, (low, high) in spans.items():
        y = heights[net]
        canvas.box(MET2, low - 0.3, y - TRACK / 2, high + 0.3, y + TRACK / 2)
    for net, x in stubs:
        if net != "VSS":
            canvas.square(VIA1, x, heights[net], 0.15)
    for net, x in drops:
        canvas.square(VIA2, x, heights[net], 0.2)
    return heights, far


def ring_metal(canvas, x1, x2, y):
    """Metal1 over one horizontal side of the tap ring; draw_ring leaves it on the upright sides only."""
    canvas.box(MET1, x1, y - RING / 2, x2, y + RING / 2)
    count = int((x2 - x1 - 0.4) / 0.5)
    start = snap((x1 + x2) / 2 - (count - 1) * 0.25)
    for i in range(count):
        canvas.square(MCON, start + i * 0.5, y, 0.17)


def pad(canvas, net, x1, y1, x2, y2, level=3):
    canvas.box(MET3 if level == 3 else MET4, x1, y1, x2, y2)
    canvas.label(net, (x1 + x2) / 2, (y1 + y2) / 2, level, min(x2 - x1, y2 - y1))


def main(path):
    canvas = Canvas("rnet")
    nets = heads()
    slots = len(ORDER) + 2
    x0 = MARGIN + RING + CLEAR
    x_end = x0 + (slots - 1) * PITCH + W
    centre = lambda slot: x0 + slot * PITCH + W / 2
    left_pad, right_pad = PAD / 2, x_end + CLEAR + RING + MARGIN - PAD / 2
    riser = (1.6, 2.6)                                   # V1, metal3, up to the lead capacitor's sheet

    # PADS AND DROPS, net and x, in each channel
    lead_x = riser[1] + PLATE_MARGIN + LEAD_PLATE / 2
    ref_slot = next(s for s, (low, _) in nets.items() if low == "REF")
    lower_drops = [("V1", sum(riser) / 2), ("V1", left_pad), ("OUT", right_pad), ("REF", centre(ref_slot) + PITCH / 2)]
    upper_drops = [("FB1", left_pad), ("FB2", right_pad), (LEAD_TOP, lead_x)]
    lower_stubs = [(nets[s][0], centre(s)) for s in range(slots)]
    upper_stubs = [(nets[s][1], centre(s)) for s in range(slots)]

    # CHANNEL HEIGHTS, from the bottom edge up
    ring_low = VSS_PAD - RING / 2                        # centre of the ring's lower side
    lower_count = assign_tracks(channel_spans(lower_stubs, lower_drops))[1]
    lower_edge = ring_low + RING / 2 + 0.3 + 0.16 + (lower_count - 1) * TRACK_PITCH + 0.6
    y0 = snap(lower_edge + HEAD_METAL)
    lower, lower_far = draw_channel(canvas, lower_stubs, lower_drops, lower_edge, -1)
    upper, upper_far = draw_channel(canvas, upper_stubs, upper_drops, y0 + L + HEAD_METAL, 1)
    ring_high = upper_far + 0.3 + RING / 2

    # RESISTOR ROW
    for slot in range(slots):
        x = x0 + slot * PITCH
        (_, low, _, _), (_, _, _, high) = res_high_po(canvas, x, y0, W, L)
        cx = centre(slot)
        bottom = lower_far if slot not in (0, slots - 1) else ring_low
        top = upper_far if slot not in (0, slots - 1) else ring_high
        canvas.box(MET1, cx - STUB / 2, bottom, cx + STUB / 2, low + 0.1)
        canvas.box(MET1, cx - STUB / 2, high - 0.1, cx + STUB / 2, top)
    canvas.box(RPM, x0 - 0.2, y0 - HEAD - 0.2, x_end + 0.2, y0 + L + HEAD + 0.2)
    canvas.box(PSDM, x0 - 0.11, y0 - HEAD - 0.11, x_end + 0.11, y0 + L + HEAD + 0.11)
    canvas.box(NPC, x0 - 0.095, y0 - HEAD - 0.095, x_end + 0.095, y0 + L + HEAD + 0.095)

    # TAP RING, the substrate tie and every unit's body
    ring = (x0 - CLEAR, ring_low + RING / 2, x_end + CLEAR, ring_high - RING / 2)
    draw_ring(canvas, *ring, "n", "VSS", (0, "sda"), [])
    for y in (ring_low, ring_high):
        ring_metal(canvas, ring[0] - RING, ring[2] + RING, y)
    for x in (MARGIN, ring[2] + RING - VSS_PAD):
        via_stack(canvas, 1, 3, x, 0, x + VSS_PAD, VSS_PAD)
        pad(canvas, "VSS", x, 0, x + VSS_PAD, VSS_PAD)

    # PORTS
    for net, x in lower_drops + upper_drops:
        y = (lower | upper)[net]
        if x in (left_pad, right_pad):
            pad(canvas, net, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    ref_x = lower_drops[3][1]
    canvas.box(MET3, ref_x - 0.2, PAD, ref_x + 0.2, lower["REF"] + 0.2)
    pad(canvas, "REF", ref_x - PAD / 2, 0, ref_x + PAD / 2, PAD)
    canvas.box(MET3, left_pad, lower["V1"] - PAD / 2, riser[1], lower["V1"] + PAD / 2)

    # LEAD CAPACITOR, its sheet on V1 and its top plate on LEAD_TOP
    y_cap = ring_high + RING / 2 + 1.0
    lead_x1 = riser[0]
    lead_x2 = riser[1] + PLATE_MARGIN + LEAD_PLATE + LANDING
    canvas.box(MET3, lead_x1, y_cap, lead_x2, y_cap + 2 * PLATE_MARGIN + LEAD_PLATE)
    canvas.box(MET3, riser[0], lower["V1"] - 0.2, riser[1], y_cap + 1.0)
    plate_x, plate_y = riser[1] + PLATE_MARGIN, y_cap + PLATE_MARGIN
    mim_plate(canvas, plate_x, plate_y, LEAD_PLATE)

    # The top plate leaves on metal4 and drops 1.8 um below the plate, because Magic wants unrelated metal3
    # 1.34 um from a MIM plate (capm.11).
    landing = plate_y - 1.8
    canvas.box(MET4, lead_x - 0.4, landing - 0.3, lead_x + 0.4, plate_y + 1.8)
    canvas.square(VIA3, lead_x, landing, 0.2)
    canvas.box(MET3, lead_x - 0.2, upper[LEAD_TOP] - 0.2, lead_x + 0.2, landing + 0.2)

    # C1, six plates on one metal3 sheet on VSS, top plates joined on metal4
    sheet_x = lead_x2 + 1.0
    sheet_w = 3 * C1_PLATE + 2 * PLATE_GAP + 2 * PLATE_MARGIN
    sheet_h = 2 * C1_PLATE + PLATE_GAP + 2 * PLATE_MARGIN
    canvas.box(MET3, sheet_x, y_cap, sheet_x + sheet_w, y_cap + sheet_h)
    for row in range(2):
        for column in range(3):
            px = sheet_x + PLATE_MARGIN + column * (C1_PLATE + PLATE_GAP)
            py = y_cap + PLATE_MARGIN + row * (C1_PLATE + PLATE_GAP)
            mim_plate(canvas, px, py, C1_PLATE)
            if column:
                canvas.box(MET4, px - PLATE_GAP - 0.3, py + C1_PLATE / 2 - 1.0, px + 0.3, py + C1_PLATE / 2 + 1.0)
            if row:
                canvas.box(MET4, px + C1_PLATE / 2 - 1.0, py - PLATE_GAP - 0.3, px + C1_PLATE / 2 + 1.0, py + 0.3)

    # C1's top plates reach V1 on the lead capacitor's sheet, beyond its plate
    tie_x = lead_x2 - LANDING / 2
    tie_y = y_cap + PLATE_MARGIN + C1_PLATE / 2
    canvas.box(MET4, tie_x - 0.5, tie_y - 1.0, sheet_x + PLATE_MARGIN + 1.0, tie_y + 1.0)
    for k in range(-2, 3):
        canvas.square(VIA3, tie_x, tie_y + k * 0.4, 0.2)

    # C1's sheet to the ring
    for k in range(4):
        tx = sheet_x + (k + 0.5) * sheet_w / 4
        via_stack(canvas, 1, 3, tx - 1.0, ring_high - RING / 2, tx + 1.0, ring_high + RING / 2)
        canvas.box(MET3, tx - 1.0, ring_high - RING / 2, tx + 1.0, y_cap + 0.5)

    canvas.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])

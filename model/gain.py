import re

import numpy as np

from model import netlist
from model.spice import ROOT, ModelError, printed

OPAMPS = ROOT / "benches" / "model" / "opamps_held.sp"
MACRO = ROOT / "benches" / "model" / "gain_macro.sp"

UNITS = (9, 1, 1, 9)        # R1 to R4, in unit resistances
DEVICES = (9, 9, 9, 9)      # R1 to R4, in res_high_po devices: R1 and R4 nine in series, R2 and R3 three by three
UNIT_COUNT = sum(DEVICES)
REF_FEED = 100.0            # ohm, the bench's source resistance at REF
VID = (0.01, -0.01, 0.025, -0.025, 0.05, -0.05)


# EQUATIONS

def resistors(unit_ohm, units=UNITS, ref_feed=REF_FEED):
    """R1 to R4 in ohms. R1 carries the REF feed, which is in series with it."""
    r1, r2, r3, r4 = (count * unit_ohm for count in units)
    return r1 + ref_feed, r2, r3, r4


def a1_output(inn, ref, e1, r1, r2):
    """V1 for A1's error e1 (INP - INN at its pins)."""
    return ((r1 + r2) * (inn - e1) - r2 * ref) / r1


def output(inp, inn, ref, e1, e2, r1, r2, r3, r4):
    """OUT for the op-amps' errors e1 and e2."""
    return ((r3 + r4) * (inp - e2) - r4 * a1_output(inn, ref, e1, r1, r2)) / r3


def levels(vid, cm, ref, unit_ohm):
    """V1 and OUT at each vid with ideal op-amps, where the held op-amps are set."""
    vid = np.asarray(vid, dtype=float)
    network = resistors(unit_ohm)
    inp, inn = cm + vid / 2, cm - vid / 2
    return a1_output(inn, ref, 0.0, *network[:2]), output(inp, inn, ref, 0.0, 0.0, *network)


def closed_loop_gain(a1, a2, r1, r2, r3, r4):
    """Chord gain dOUT/dvid for vid split evenly between INP and INN, with open-loop gains a1 and a2.

    V1 moves by k1 dINN / (1 + k1/a1) and OUT by (k2 dINP - (R4/R3) dV1) / (1 + k2/a2), where k1 and k2
    are the noise gains of A1 and A2.
    """
    k1 = (r1 + r2) / r1
    k2 = (r3 + r4) / r3
    return (k2 / 2 + (r4 / r3) * (k1 / 2) / (1 + k1 / a1)) / (1 + k2 / a2)


def open_loop_chords(vid, level, error, name):
    """Open-loop chord gains from vid = 0 to each other vid: the op-amp's output step over its error step."""
    vid, level, error = (np.asarray(values, dtype=float) for values in (vid, level, error))
    zero = np.flatnonzero(vid == 0)
    if zero.size != 1:
        raise ModelError(f"{name}: vid = 0 must appear exactly once")
    others = vid != 0
    step = level[others] - level[zero[0]]
    with np.errstate(divide="ignore"):
        chords = step / (error[others] - error[zero[0]])
    if not np.all(chords > 0):
        bad = vid[others][~(chords > 0)][0]
        raise ModelError(f"{name}: open-loop chord gain at vid = {bad * 1e3:g} mV is not positive")
    return vid[others], chords


def chord_gains(vid, out):
    """(OUT(vid) - OUT(0)) / vid for every vid but 0."""
    vid, out = np.asarray(vid, dtype=float), np.asarray(out, dtype=float)
    zero = np.flatnonzero(vid == 0)
    if zero.size != 1:
        raise ModelError("vid = 0 must appear exactly once")
    others = vid != 0
    return vid[others], (out[others] - out[zero[0]]) / vid[others]


def least_and_greatest(gains):
    gains = np.asarray(gains, dtype=float)
    if gains.size == 0 or not np.all(np.isfinite(gains)):
        raise ModelError("no finite chord gains")
    return float(gains.min()), float(gains.max())


def model_gains(vid, v1, e1, out, e2, unit_ohm):
    """The model's chord gains from the held op-amps' levels and errors at each vid."""
    _, a1 = open_loop_chords(vid, v1, e1, "A1")
    _, a2 = open_loop_chords(vid, out, e2, "A2")
    return a1, a2, closed_loop_gain(a1, a2, *resistors(unit_ohm))


# SIMULATIONS

def unit_geometry(text):
    """Width and length of the res_high_po unit that every resistor in rnet is made of.

    Magic writes a drawn unit as the kit's fixed-width device (sky130_fd_pr__res_high_po_2p85) with no w and
    l=174.35001, and keeps the end dummies, whose two heads are both on VSS. The width is then read from the
    name, the length is taken to the nanometre, and a unit shorted head to head is left out.
    """
    sizes = []
    for line in netlist.subcircuit(text, "rnet"):
        words = line.split()
        device = next((word for word in words[1:] if word.startswith("sky130_fd_pr__res_high_po")), None)
        if device is None:
            continue
        size = dict(re.findall(r"\b([wl])\s*=\s*([\d.eE+-]+)", line))
        fixed = re.fullmatch(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)", device)
        if fixed and "w" not in size:
            size["w"] = f"{fixed[1]}.{fixed[2]}"
        if set(size) != {"w", "l"}:
            raise ModelError(f"rnet: no width and length in '{line}'")
        if words[1] == words[2]:
            continue
        sizes.append((float(size["w"]), round(float(size["l"]), 3)))
    if len(sizes) != UNIT_COUNT or len(set(sizes)) != 1:
        raise ModelError(f"rnet holds {len(sizes)} res_high_po devices of {len(set(sizes))} sizes, "
                         f"not {UNIT_COUNT} alike")
    return sizes[0]


def unit_resistance(context):
    """One res_high_po unit at the corner, from the kit."""
    width, length = unit_geometry(context.netlist.read_text())
    body = f"Vunit a 0 1\nXunit a 0 0 sky130_fd_pr__res_high_po w={width} l={length}"
    control = "op\nlet unit_ohm = -1/i(vunit)\nprint unit_ohm"
    log = context.run("gain_unit", context.deck("leeshift model: one resistor unit", body, control))
    ohm = printed(log, ["unit_ohm"], "resistor unit")["unit_ohm"]
    if not ohm > 0:
        raise ModelError(f"resistor unit: {ohm} ohm")
    return ohm


def point_name(prefix, vid):
    if vid == 0:
        return f"{prefix}_0"
    return f"{prefix}_{'p' if vid > 0 else 'm'}{abs(vid) * 1e3:g}".replace(".", "p")


def point_control(vectors, settings=None):
    """Control lines that set vid to 0 and to every chord's end, each by its own operating point, and print
    each vector there with vid itself. settings maps a source to its value at each of those points.

    A DC sweep is not used: at ss its continuation settles on a wrong solution at vid = +50 mV, with OUT
    0.8 mV off what a fresh operating point and the dcgain bench's transient both give.
    """
    lines = []
    for index, vid in enumerate((0.0, *VID)):
        lines.append(f"alter vvid dc = {vid:g}")
        lines += [f"alter {source} dc = {values[index]:.12g}" for source, values in (settings or {}).items()]
        lines.append("op")
        for name, expression in [("vid", "v(vid)"), *vectors]:
            lines += [f"let {point_name(name, vid)} = {expression}", f"print {point_name(name, vid)}"]
    return "\n".join(lines)


def at_points(log, names, what):
    """Each named vector at vid = 0 and at every chord's end, after checking that vid was where it should be."""
    points = (0.0, *VID)
    values = printed(log, [point_name(name, vid) for name in ("vid", *names) for vid in points], what)
    for vid in points:
        if abs(values[point_name("vid", vid)] - vid) > 1e-9:
            raise ModelError(f"{what}: vid stood at {values[point_name('vid', vid)]:g} V, not {vid:g} V")
    return np.array(points), {name: np.array([values[point_name(name, vid)] for vid in points]) for name in names}


def block_body(path, unit_ohm):
    """A block deck's body with the unit's value and the unit counts that its loads are built from."""
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    n1, n2, n3, n4 = UNITS
    return f".param runit={unit_ohm:.9g} n1={n1} n2={n2} n3={n3} n4={n4}\n" + path.read_text()


def held_opamps(context, unit_ohm, v1_levels, out_levels):
    """Levels and errors of A1 and A2, each held alone at the given level for every vid."""
    vectors = [("a1_level", "v(v1)"), ("a1_error", "v(inn) - v(a1_inn)"),
               ("a2_level", "v(out)"), ("a2_error", "v(inp) - v(a2_inn)")]
    control = point_control(vectors, {"va1_level": v1_levels, "va2_level": out_levels})
    log = context.run("gain_opamps", context.deck("leeshift model: op-amps held at their levels over vid",
                                                  block_body(OPAMPS, unit_ohm), control))
    return at_points(log, [name for name, _ in vectors], "held op-amps")


def macro_points(context):
    if not MACRO.is_file():
        raise ModelError(f"{MACRO} does not exist")
    log = context.run("gain_macro", context.deck("leeshift model: macro at DC over vid", MACRO.read_text(),
                                                 point_control([("macro_out", "v(out)")])))
    return at_points(log, ["macro_out"], "macro over vid")


def figures(context):
    unit_ohm = unit_resistance(context)
    points = np.array([0.0, *VID])
    vid, held = held_opamps(context, unit_ohm, *levels(points, context.vdd / 2, context.vref, unit_ohm))
    a1, a2, model = model_gains(vid, held["a1_level"], held["a1_error"], held["a2_level"], held["a2_error"],
                                unit_ohm)
    model_low, model_high = least_and_greatest(model)
    _, macro = macro_points(context)
    macro_low, macro_high = least_and_greatest(chord_gains(vid, macro["macro_out"])[1])
    return [
        ("gain_model_low", model_low),
        ("gain_macro_low", macro_low),
        ("gain_model_high", model_high),
        ("gain_macro_high", macro_high),
        ("gain_a1_open_db", 20 * np.log10(a1.min())),
        ("gain_a2_open_db", 20 * np.log10(a2.min())),
        ("gain_unit_kohm", unit_ohm / 1e3),
    ]

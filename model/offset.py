import dataclasses
import math
import re

import numpy as np

from model import gain, netlist
from model.spice import ModelError, printed

COPIES = 500                # mismatch copies of one pair finger and of one mirror finger
UNIT_COPIES = 100           # mismatch copies of one resistor unit
UNIT_CURRENT = 10e-6        # A, through each resistor copy
MISMATCH_SWITCH = re.compile(r"^\s*\.param\s+mc_mm_switch\s*=\s*0\s*$", re.IGNORECASE | re.MULTILINE)
SPREAD = 3                  # sigmas either side of the mean, as the offset row judges
OPAMPS = ("a1", "a2")


@dataclasses.dataclass(frozen=True)
class Device:
    """One matched device of the op-amp as the netlist draws it: its fingers on each side."""
    model: str
    width: float
    length: float
    sides: tuple            # two tuples of instance names


# EQUATIONS

def sample_sigma(values, what):
    values = np.asarray(values, dtype=float)
    if values.size < 10 or not np.all(np.isfinite(values)):
        raise ModelError(f"{what}: {values.size} samples, at least 10 finite ones are needed")
    return float(np.std(values, ddof=1))


def side_sigma(finger_sigma, fingers):
    """Threshold spread of one side made of equal fingers in parallel, each drawn on its own."""
    return finger_sigma / math.sqrt(fingers)


def opamp_sigma(pair_sigma, mirror_sigma, gm_pair, gm_mirror):
    """Input offset spread of one op-amp: both pair sides, and both mirror sides through gm_mirror / gm_pair."""
    return math.sqrt(2 * pair_sigma ** 2 + 2 * (gm_mirror / gm_pair * mirror_sigma) ** 2)


def network_sigma(unit_sigma, cm, ref, units=gain.UNITS, devices=gain.DEVICES):
    """Input-referred offset spread from the resistor ratio, (1 - R2 R4 / (R1 R3)) (cm - REF) / gain.

    Each of R1 to R4 is made of devices drawn independently, so its relative spread is unit_sigma / sqrt(devices).
    """
    n3, n4 = units[2:]
    ratio_sigma = unit_sigma * math.sqrt(sum(1 / count for count in devices))
    return abs(cm - ref) * ratio_sigma / (1 + n4 / n3)


def macro_sigma(a1_sigma, a2_sigma, network=0.0):
    """The macro's offset is the difference of the op-amps' offsets plus the network's, all drawn independently."""
    return math.sqrt(a1_sigma ** 2 + a2_sigma ** 2 + network ** 2)


def systematic(cm, ref, e1, e2, unit_ohm, units=gain.UNITS):
    """(OUT - REF) / gain at vid = 0 for the op-amps' own errors e1 and e2, as the offset bench reads it."""
    n3, n4 = units[2:]
    out = gain.output(cm, cm, ref, e1, e2, *gain.resistors(unit_ohm, units))
    return (out - ref) / (1 + n4 / n3)


def spread(mean, sigma):
    return mean - SPREAD * sigma, mean + SPREAD * sigma


# NETLIST

def size(parameters, what):
    found = dict(re.findall(r"\b([wl])\s*=\s*([\d.eE+-]+)", parameters))
    if set(found) != {"w", "l"}:
        raise ModelError(f"{what}: no width and length")
    return float(found["w"]), float(found["l"])


def device(name, fingers):
    """fingers: (instance name, side index, model and parameters) of one matched device."""
    models = {rest.split()[0] for _, _, rest in fingers}
    sizes = {size(rest, f"{name} finger") for _, _, rest in fingers}
    if len(models) != 1 or len(sizes) != 1:
        raise ModelError(f"the {name} fingers are not all alike: {sorted(models)} {sorted(sizes)}")
    sides = tuple(tuple(instance for instance, side, _ in fingers if side == index) for index in (0, 1))
    if not sides[0] or len(sides[0]) != len(sides[1]):
        raise ModelError(f"the {name} has {len(sides[0])} and {len(sides[1])} fingers on its two sides")
    width, length = sizes.pop()
    return Device(models.pop(), width, length, sides)


def main_pair(text, cell=netlist.OPAMP):
    fingers = netlist.fingers(text, netlist.MAIN, cell)
    return device("main pair", [(finger.name, 0 if finger.gate == "INP" else 1, finger.rest) for finger in fingers])


def main_mirror(text, cell=netlist.OPAMP):
    """The PMOS mirror under the main pair: gate m1, one channel end on VDD, the other on m1 or n1."""
    fingers = []
    for line in netlist.subcircuit(text, cell):
        words = line.split()
        if words[0][0].upper() not in "XM" or len(words) < 6 or words[2] != "m1":
            continue
        ends = {words[1], words[3]}
        if ends in ({"VDD", "m1"}, {"VDD", "n1"}):
            fingers.append((words[0], 0 if "m1" in ends else 1, " ".join(words[5:])))
    if not fingers:
        raise ModelError("no main mirror device (gate m1, channel from VDD to m1 or n1) in the op-amp")
    return device("main mirror", fingers)


# SIMULATIONS

def probe(opamp, instance, model, quantity):
    return f"@m.x{opamp}.{instance.lower()}.m{model}[{quantity}]"


def matched_devices(text):
    """Each op-amp cell's main pair and mirror, which must be the same devices in both cells."""
    devices = {opamp: (main_pair(text, netlist.CELLS[opamp]), main_mirror(text, netlist.CELLS[opamp]))
               for opamp in OPAMPS}
    for index, kind in enumerate(("pair", "mirror")):
        sizes = {(devices[opamp][index].model, devices[opamp][index].width, devices[opamp][index].length,
                  len(devices[opamp][index].sides[0])) for opamp in OPAMPS}
        if len(sizes) != 1:
            raise ModelError(f"the main {kind} differs between the op-amp cells: {sorted(sizes)}")
    return devices


def operating_point(context, devices, unit_ohm):
    """Errors, tail voltages and the matched devices' gm and current in both held op-amps at vid = 0."""
    v1, out = gain.levels([0.0], context.vdd / 2, context.vref, unit_ohm)
    lines = [f"alter va1_level dc = {v1[0]:.12g}", f"alter va2_level dc = {out[0]:.12g}", "op",
             "let a1_error = v(inn) - v(a1_inn)", "let a2_error = v(inp) - v(a2_inn)"]
    names = ["a1_error", "a2_error"]
    for opamp in OPAMPS:
        lines.append(f"let {opamp}_tail = v(x{opamp}.{netlist.MAIN.tail})")
        names.append(f"{opamp}_tail")
        for kind, matched in zip(("pair", "mirror"), devices[opamp]):
            for instance in matched.sides[0] + matched.sides[1]:
                for quantity in ("gm", "id"):
                    name = f"{quantity}_{opamp}_{instance.lower()}"
                    lines.append(f"let {name} = {probe(opamp, instance, matched.model, quantity)}")
                    names.append(name)
    lines += [f"print {name}" for name in names]
    log = context.run("offset_opamps", context.deck("leeshift model: op-amps held at vid = 0",
                                                    gain.block_body(gain.OPAMPS, unit_ohm), "\n".join(lines)))
    return printed(log, names, "held op-amps at vid = 0")


def side_sums(values, opamp, matched, quantity):
    sums = [sum(abs(values[f"{quantity}_{opamp}_{instance.lower()}"]) for instance in side) for side in matched.sides]
    if not all(total > 0 for total in sums):
        raise ModelError(f"{opamp}: a side of the device {matched.model} has no {quantity}")
    return sums


def mismatch_context(context):
    """The same corner with the kit's mismatch switched on, keeping the header's fixed seed."""
    text = context.header.read_text()
    if len(MISMATCH_SWITCH.findall(text)) != 1:
        raise ModelError(f"{context.header}: no single '.param MC_MM_SWITCH=0' line to switch mismatch on")
    header = context.folder / "offset_mismatch_header.spice"
    header.write_text(MISMATCH_SWITCH.sub(".param MC_MM_SWITCH=1", text))
    return dataclasses.replace(context, header=header)


def printed_chunks(names, width=40):
    return [f"print {' '.join(names[start:start + width])}" for start in range(0, len(names), width)]


def mismatch_copies(context, pair, mirror, tail, pair_current, mirror_current, unit_geometry):
    """Gate-source voltages of diode-connected finger copies at their own currents, and resistor copy voltages."""
    width, length = unit_geometry
    body = ["Vdd vdd 0 {vdd}", f"Vtail tail 0 {tail:.9g}"]
    for k in range(COPIES):
        body += [f"Xpair{k} pair{k} pair{k} tail 0 {pair.model} w={pair.width:g} l={pair.length:g}",
                 f"Ipair{k} 0 pair{k} {pair_current:.6g}",
                 f"Xmirror{k} mirror{k} mirror{k} vdd vdd {mirror.model} w={mirror.width:g} l={mirror.length:g}",
                 f"Imirror{k} mirror{k} 0 {mirror_current:.6g}"]
    for k in range(UNIT_COPIES):
        body += [f"Xunit{k} unit{k} 0 0 sky130_fd_pr__res_high_po w={width:g} l={length:g}",
                 f"Iunit{k} 0 unit{k} {UNIT_CURRENT:g}"]
    names = {kind: [f"v({kind}{k})" for k in range(count)]
             for kind, count in (("pair", COPIES), ("mirror", COPIES), ("unit", UNIT_COPIES))}
    control = ["op"] + [line for kind in names for line in printed_chunks(names[kind])]
    log = context.run("offset_mismatch", context.deck("leeshift model: mismatch copies of the matched devices",
                                                      "\n".join(body), "\n".join(control)))
    values = printed(log, [name for kind in names for name in names[kind]], "mismatch copies")
    return {kind: np.array([values[name] for name in names[kind]]) for kind in names}


def figures(context):
    text = context.netlist.read_text()
    devices = matched_devices(text)
    pair, mirror = devices["a1"]
    unit_geometry = gain.unit_geometry(text)
    unit_ohm = gain.unit_resistance(context)
    values = operating_point(context, devices, unit_ohm)

    gm_pair = {opamp: np.mean(side_sums(values, opamp, devices[opamp][0], "gm")) for opamp in OPAMPS}
    gm_mirror = {opamp: np.mean(side_sums(values, opamp, devices[opamp][1], "gm")) for opamp in OPAMPS}
    pair_current = np.mean([side_sums(values, opamp, devices[opamp][0], "id") for opamp in OPAMPS]) / len(pair.sides[0])
    mirror_current = np.mean([side_sums(values, opamp, devices[opamp][1], "id")
                              for opamp in OPAMPS]) / len(mirror.sides[0])
    tail = np.mean([values[f"{opamp}_tail"] for opamp in OPAMPS])

    copies = mismatch_copies(mismatch_context(context), pair, mirror, tail, pair_current, mirror_current,
                             unit_geometry)
    pair_sigma = side_sigma(sample_sigma(copies["pair"], "pair copies"), len(pair.sides[0]))
    mirror_sigma = side_sigma(sample_sigma(copies["mirror"], "mirror copies"), len(mirror.sides[0]))
    unit_sigma = sample_sigma(copies["unit"], "resistor copies") / np.mean(copies["unit"])

    cm = context.vdd / 2
    sigmas = {opamp: opamp_sigma(pair_sigma, mirror_sigma, gm_pair[opamp], gm_mirror[opamp]) for opamp in OPAMPS}
    network = network_sigma(unit_sigma, cm, context.vref)
    sigma = macro_sigma(sigmas["a1"], sigmas["a2"], network)
    mean = systematic(cm, context.vref, values["a1_error"], values["a2_error"], unit_ohm)
    low, high = spread(mean, sigma)
    return [
        ("offset_model_sigma_mv", 1e3 * sigma),
        ("offset_model_mean_mv", 1e3 * mean),
        ("offset_model_low_mv", 1e3 * low),
        ("offset_model_high_mv", 1e3 * high),
        ("offset_a1_sigma_mv", 1e3 * sigmas["a1"]),
        ("offset_a2_sigma_mv", 1e3 * sigmas["a2"]),
        ("offset_network_sigma_mv", 1e3 * network),
        ("offset_pair_sigma_mv", 1e3 * pair_sigma),
        ("offset_mirror_sigma_mv", 1e3 * mirror_sigma),
        ("offset_gm_ratio", gm_mirror["a2"] / gm_pair["a2"]),
    ]

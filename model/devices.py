"""Quasi-static supply rectification of every MOSFET in the macro, superposed through the macro's DC network.

Each device k sees the ripple as peak phasors v_k at its drain, gate, source and body about its operating
point V_k. Its DC drain current moves by the average over one carrier period,

    dI_k = < I_k(V_k + Re{v_k exp(j theta)}) >_theta - I_k(V_k),

whose leading term is the second-order (1/4) Re{v_k^H H_k v_k} and which keeps the even orders above it.
The macro's DC answer to all dI_k at once, each drawn from the device's drain to its source, is its shift:

    dOUT = sum over k of Z_k dI_k."""
from dataclasses import dataclass

import numpy as np

from model import acdata, netlist
from model.spice import ROOT, ModelError, printed, run_parallel

LEESHIFT = ROOT / "cells" / "leeshift.spice"
TOP = {"VDD": "vdd_pin", "VSS": "0", "INP": "inp", "INN": "inn", "REF": "ref", "OUT": "out", "PD": "pd"}
TERMINALS = "dgsb"
PHASES = 16          # exact for every order below 16
GROUPS_PER_DECK = 24
DECKS_AT_ONCE = 3


@dataclass(frozen=True)
class Group:
    """Devices with the same model, geometry and bench nodes (drain, gate, source, body), counted once."""
    instance: str        # leaf instance in the macro, e.g. xa1
    nodes: tuple
    model: str
    parameters: str
    count: int


def ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ModelError(f"no subcircuit {name} in the netlist")


def groups(cells, top=None):
    """Every MOSFET of the macro's leaves, as the netlist draws them, named by the bench's nodes."""
    top = LEESHIFT.read_text() if top is None else top
    counts = {}
    for line in netlist.subcircuit(top, "leeshift"):
        words = line.split()
        if not words[0].upper().startswith("X") or len(words) < 3:
            continue
        instance, connections, cell = words[0].lower(), words[1:-1], words[-1]
        leaf_ports = ports(cells, cell)
        if len(leaf_ports) != len(connections):
            raise ModelError(f"{instance}: {len(connections)} connections to {cell}, which has {len(leaf_ports)} ports")
        outside = {port: TOP.get(net, f"xdut.{net}") for port, net in zip(leaf_ports, connections)}
        for device in netlist.subcircuit(cells, cell):
            fields = device.split()
            if len(fields) < 6 or not fields[0].upper().startswith("X") or "fet" not in fields[5]:
                continue
            nodes = tuple(outside.get(net, f"xdut.{instance}.{net}") for net in fields[1:5])
            key = (instance, nodes, fields[5], " ".join(sorted(fields[6:])))
            counts[key] = counts.get(key, 0) + 1
    if not counts:
        raise ModelError("no MOSFET in the macro's leaves")
    return [Group(instance, nodes, model, parameters, count)
            for (instance, nodes, model, parameters), count in counts.items()]


def probed_nodes(device_groups):
    return sorted({node for group in device_groups for node in group.nodes if node != "0"})


def phase_offsets(phasors, phases=PHASES):
    """Terminal offsets at each phase point of one carrier period, from the terminals' peak phasors."""
    phasors = np.asarray(phasors, dtype=complex)
    return [np.real(phasors * np.exp(2j * np.pi * k / phases)) for k in range(phases)]


def rectified(currents):
    """Mean drain current over the phase points less the current at the operating point; currents[0] is the latter."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or len(currents) < 2:
        raise ModelError("a device needs its operating-point current and at least one phase point")
    if not np.all(np.isfinite(currents)):
        raise ModelError("a fixture current is not finite")
    return float(np.mean(currents[1:]) - currents[0])


def fixture(indices, device_groups, levels, phasors):
    """SPICE lines and print names: one copy of each group's device per point, every terminal on its own source."""
    lines, names = [], []
    for j in indices:
        group = device_groups[j]
        base = np.array([levels[node] for node in group.nodes])
        points = [np.zeros(4)] + phase_offsets([phasors[node] for node in group.nodes])
        for k, offset in enumerate(points):
            for terminal, value in zip(TERMINALS, base + offset):
                lines.append(f"V{terminal}_{j}_{k} {terminal}_{j}_{k} 0 {value:.9f}")
            lines.append(f"XM_{j}_{k} " + " ".join(f"{terminal}_{j}_{k}" for terminal in TERMINALS)
                         + f" {group.model} {group.parameters}")
            names.append(f"i(vd_{j}_{k})")
    return "\n".join(lines), names


def probe(context, circuit, nodes, peak):
    """Operating point and peak phasors, scaled to `peak` on the VDD pin, of every node of the macro's devices."""
    aliases = [(f"n{i}", node) for i, node in enumerate(nodes)]
    control = ["op"] + [f"let {alias} = v({node})" for alias, node in aliases] + [f"print {alias}" for alias, _ in aliases]
    control += ["ac lin 1 13.56meg 13.56meg", "let pin = v(vdd_pin)"]
    control.append(acdata.write_control("devices_ac.dat", [(alias, f"v({node})/pin") for alias, node in aliases],
                                        scale=f"{peak}"))
    log = context.run("devices_probe", context.deck("leeshift model: every device node of the macro in the emi setting",
                                                    circuit, "\n".join(control)))
    values = printed(log, [alias for alias, _ in aliases], "device probe operating point")
    _, phasors = acdata.read(context.folder / "devices_ac.dat", [alias for alias, _ in aliases])
    levels = {node: values[alias] for alias, node in aliases}
    scaled = {node: complex(phasors[alias][0]) for alias, node in aliases}
    levels["0"], scaled["0"] = 0.0, 0j
    return levels, scaled


def currents(context, device_groups, levels, phasors):
    """Each group's rectified drain current, A, from fixture decks run a few at a time."""
    chunks = [list(range(i, min(i + GROUPS_PER_DECK, len(device_groups))))
              for i in range(0, len(device_groups), GROUPS_PER_DECK)]
    result = {}
    for start in range(0, len(chunks), DECKS_AT_ONCE):
        batch, paths = chunks[start:start + DECKS_AT_ONCE], []
        for chunk in batch:
            body, names = fixture(chunk, device_groups, levels, phasors)
            path = context.folder / f"devices_{chunk[0]}.sp"
            path.write_text(context.deck("leeshift model: device fixture at the phase points", body,
                                         "op\n" + "\n".join(f"print {name}" for name in names)))
            paths.append((path, chunk, names))
        run_parallel([path for path, _, _ in paths])
        for path, chunk, names in paths:
            values = printed(path.with_suffix(".log").read_text(), names, path.name)
            for j in chunk:
                # The drain source delivers the drain current, so it prints negative.
                points = [-values[f"i(vd_{j}_{k})"] for k in range(PHASES + 1)]
                result[j] = device_groups[j].count * rectified(points)
    return result


def response(context, circuit, device_groups, current):
    """dV1 and dOUT, V, of the macro's DC network to every group's rectified current, drawn from drain to source.

    The currents go in as small-signal sources at 1 mHz, where the bias tee's inductor is a short and every
    capacitor is open, so the answer is the linear sum of Z_k dI_k at the operating point. Two operating
    points with and without the currents would leave it to Newton's tolerance, which is microvolts here."""
    sources = [f"Iq_{j} {group.nodes[0]} {group.nodes[2]} DC 0 AC {current[j]:.9e}"
               for j, group in enumerate(device_groups)]
    control = ["ac lin 1 1m 1m", "let v1_re = real(v(xdut.v1))", "let out_re = real(v(out))",
               "let out_im = imag(v(out))", "print v1_re", "print out_re", "print out_im"]
    log = context.run("devices_dc", context.deck("leeshift model: the macro's DC answer to the rectified currents",
                                                 circuit + "\n" + "\n".join(sources), "\n".join(control)))
    values = printed(log, ["v1_re", "out_re", "out_im"], "device response")
    if abs(values["out_im"]) > 1e-3 * abs(values["out_re"]) + 1e-12:
        raise ModelError(f"the response at 1 mHz is not at DC: OUT {values['out_re']:.4g} + j{values['out_im']:.4g} V")
    return values["v1_re"], values["out_re"]

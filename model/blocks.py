"""Block simulations of the op-amp at the corner: its operating point, its input pairs, and how its tails answer."""
from dataclasses import dataclass

import re

import numpy as np

from model import acdata, netlist, pair
from model.spice import ROOT, ModelError, printed

BLOCK = ROOT / "benches" / "model" / "opamp_block.sp"

# Nodes whose ripple is taken from the macro and held in the block: the op-amp's ports and the pairs' drains.
PORTS = ("vdd", "inp", "inn", "out", "ibias", "pd", "pdb")
DRAINS = ("n1", "m1", "fa", "fb")
HELD = PORTS + DRAINS
TAILS = ("tail1", "tail3")
INJECTION = 2e-9   # A, difference current for the feedforward weight


def _block_node(node):
    return {"vdd": "vdd", "inp": "inp", "inn": "out", "out": "out", "ibias": "ib1", "pd": "pd",
            "pdb": "pdb"}.get(node, f"xop.{node}")


@dataclass
class OperatingPoint:
    voltages: dict          # held nodes and tails, V
    main_weight: float      # OUT per unit difference current of the main pair, V/A
    feedforward_weight: float

    def pair_voltages(self, spec):
        return [self.voltages["inp"], self.voltages["inn"], self.voltages[spec.tail],
                self.voltages[spec.drains[0]], self.voltages[spec.drains[1]]]


def block_text(cell):
    """The block deck with the op-amp cell named."""
    if not BLOCK.is_file():
        raise ModelError(f"{BLOCK} does not exist")
    text, count = re.subn(r"^(Xop .*) ncff_opamp$", rf"\1 {cell}", BLOCK.read_text(), flags=re.MULTILINE)
    if count != 1:
        raise ModelError(f"{BLOCK} has no 'Xop ... ncff_opamp' line")
    return text


def operating_point(context, cell=netlist.OPAMP):
    """The op-amp as a follower at REF on the bias cell, then with a difference current drawn from each pair."""
    text = block_text(cell)
    nodes = HELD + TAILS
    control = ["op"]
    control += [f"let op_{node} = v({_block_node(node)})" for node in nodes]
    control += [f"print op_{node}" for node in nodes]
    for name, plus, minus in (("main", "imain_p", "imain_n"), ("ff", "iff_p", "iff_n")):
        control += [f"alter {plus} dc = {INJECTION / 2}", f"alter {minus} dc = {-INJECTION / 2}", "op",
                    f"let out_{name} = v(out)", f"print out_{name}",
                    f"alter {plus} dc = 0", f"alter {minus} dc = 0"]
    log = context.run(f"block_{cell}", context.deck(f"leeshift model: {cell} block at its operating point",
                                                     text, "\n".join(control)))
    values = printed(log, [f"op_{node}" for node in nodes] + ["out_main", "out_ff"], "op-amp block")
    voltages = {node: values[f"op_{node}"] for node in nodes}
    main = (values["out_main"] - voltages["out"]) / INJECTION
    feedforward = (values["out_ff"] - voltages["out"]) / INJECTION
    if not main > 0:
        raise ModelError(f"a difference current in the main pair moves OUT by {main:.4g} V/A, not upward")
    return OperatingPoint(voltages, main, feedforward)


def pair_parameters(context, fingers, spec, op, cell=netlist.OPAMP):
    """gm, gp and the summed-current admittances of one pair, at the block's operating point."""
    body = pair.fixture(fingers, spec.tail, spec.drains, op.pair_voltages(spec))
    log = context.run(f"pair_{spec.name}_{cell}",
                      context.deck(f"leeshift model: {spec.name} pair of {cell} about its operating point",
                                   body, pair.fixture_control()))
    return pair.analyse(pair.fixture_currents(printed(log, pair.fixture_names(), f"{spec.name} pair fixture")))


def held_response(context, op, sweep, cell=netlist.OPAMP):
    """Tail ripple per volt on each held node, the others held still: {node: {tail: phasors}}."""
    body = [f"Xop h_vdd 0 h_inp h_inn h_out h_ibias h_pd h_pdb {cell}"]
    for node in HELD:
        where = f"h_{node}" if node in PORTS else f"xop.{node}"
        body.append(f"Vh_{node} {where} 0 DC {op.voltages[node]:.9f} AC 0")
    control = []
    for node in HELD:
        control += [f"alter @vh_{other}[acmag] = {1 if other == node else 0}" for other in HELD]
        control.append(f"ac {sweep}")
        control.append(acdata.write_control(f"held_{cell}_{node}.dat",
                                            [(tail, f"v(xop.{tail})") for tail in TAILS]))
    context.run(f"held_{cell}", context.deck(f"leeshift model: {cell} block with its ports and drains held",
                                             "\n".join(body), "\n".join(control)))
    response, frequency = {}, None
    for node in HELD:
        freqs, phasors = acdata.read(context.folder / f"held_{cell}_{node}.dat", TAILS)
        if frequency is not None and not np.allclose(freqs, frequency, rtol=1e-9):
            raise ModelError(f"held_{cell}_{node}.dat: frequencies differ from the other runs")
        frequency = freqs
        response[node] = phasors
    return frequency, response


def opamp_pairs(text, cell=netlist.OPAMP):
    return {spec.name: (spec, netlist.fingers(text, spec, cell)) for spec in (netlist.MAIN, netlist.FEEDFORWARD)}


@dataclass
class Opamp:
    """One op-amp cell's block parameters: operating point, pair parameters and tail answers."""
    cell: str
    op: OperatingPoint
    pairs: dict             # {name: (spec, parameters)}
    response: dict = None   # {node: {tail: phasors}}, from held_response


def opamp(context, text, cell):
    op = operating_point(context, cell)
    pairs = {name: (spec, pair_parameters(context, fingers, spec, op, cell))
             for name, (spec, fingers) in opamp_pairs(text, cell).items()}
    return Opamp(cell, op, pairs)

"""Block simulations of the op-amp at the corner: its operating point, its input pairs, and how its tails answer."""
from dataclasses import dataclass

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


def operating_point(context):
    """The op-amp as a follower at REF on the bias cell, then with a difference current drawn from each pair."""
    if not BLOCK.is_file():
        raise ModelError(f"{BLOCK} does not exist")
    nodes = HELD + TAILS
    control = ["op"]
    control += [f"let op_{node} = v({_block_node(node)})" for node in nodes]
    control += [f"print op_{node}" for node in nodes]
    for name, plus, minus in (("main", "imain_p", "imain_n"), ("ff", "iff_p", "iff_n")):
        control += [f"alter {plus} dc = {INJECTION / 2}", f"alter {minus} dc = {-INJECTION / 2}", "op",
                    f"let out_{name} = v(out)", f"print out_{name}",
                    f"alter {plus} dc = 0", f"alter {minus} dc = 0"]
    log = context.run("opamp_block", context.deck("leeshift model: op-amp block at its operating point",
                                                   BLOCK.read_text(), "\n".join(control)))
    values = printed(log, [f"op_{node}" for node in nodes] + ["out_main", "out_ff"], "op-amp block")
    voltages = {node: values[f"op_{node}"] for node in nodes}
    main = (values["out_main"] - voltages["out"]) / INJECTION
    feedforward = (values["out_ff"] - voltages["out"]) / INJECTION
    if not main > 0:
        raise ModelError(f"a difference current in the main pair moves OUT by {main:.4g} V/A, not upward")
    return OperatingPoint(voltages, main, feedforward)


def pair_parameters(context, fingers, spec, op):
    """gm, gp and the summed-current admittances of one pair, at the block's operating point."""
    body = pair.fixture(fingers, spec.tail, spec.drains, op.pair_voltages(spec))
    log = context.run(f"pair_{spec.name}", context.deck(f"leeshift model: {spec.name} pair about its operating point",
                                                         body, pair.fixture_control()))
    return pair.analyse(pair.fixture_currents(printed(log, pair.fixture_names(), f"{spec.name} pair fixture")))


def held_response(context, op, sweep):
    """Tail ripple per volt on each held node, the others held still: {node: {tail: phasors}}."""
    body = ["Xop h_vdd 0 h_inp h_inn h_out h_ibias h_pd h_pdb ncff_opamp"]
    for node in HELD:
        where = f"h_{node}" if node in PORTS else f"xop.{node}"
        body.append(f"Vh_{node} {where} 0 DC {op.voltages[node]:.9f} AC 0")
    control = []
    for node in HELD:
        control += [f"alter @vh_{other}[acmag] = {1 if other == node else 0}" for other in HELD]
        control.append(f"ac {sweep}")
        control.append(acdata.write_control(f"held_{node}.dat", [(tail, f"v(xop.{tail})") for tail in TAILS]))
    context.run("opamp_held", context.deck("leeshift model: op-amp block with its ports and drains held",
                                           "\n".join(body), "\n".join(control)))
    response, frequency = {}, None
    for node in HELD:
        freqs, phasors = acdata.read(context.folder / f"held_{node}.dat", TAILS)
        if frequency is not None and not np.allclose(freqs, frequency, rtol=1e-9):
            raise ModelError(f"held_{node}.dat: frequencies differ from the other runs")
        frequency = freqs
        response[node] = phasors
    return frequency, response


def opamp_pairs(text):
    return {spec.name: (spec, netlist.fingers(text, spec)) for spec in (netlist.MAIN, netlist.FEEDFORWARD)}

"""Each op-amp's and the macro's DC shift from the block parameters and the macro's local phasors."""
from dataclasses import dataclass

import numpy as np

from model import rectification
from model.blocks import HELD

@dataclass
class PairTerm:
    shift: np.ndarray        # V, input-referred, weighted into the op-amp's input
    summed: np.ndarray       # It, A, peak phasor
    tail: np.ndarray         # modelled tail phasor, V
    probed_tail: np.ndarray  # tail phasor of the macro's AC probe, V
    second_order: np.ndarray  # every second-order term of the pair, V, unweighted


def admittances(parameters, spec, response, index):
    """It per volt on each held node: the direct terminal terms and the common source's answer to the node."""
    direct = parameters.summed
    through_tail = direct[2]
    result = {}
    for node in HELD:
        value = through_tail * response[node][spec.tail][index]
        if node == "inp":
            value += direct[0]
        elif node == "inn":
            value += direct[1]
        elif node == spec.drains[0]:
            value += direct[3]
        elif node == spec.drains[1]:
            value += direct[4]
        result[node] = value
    return result


def pair_term(parameters, spec, response, phasors, weight=1.0):
    count = len(phasors["inp"])
    shift, summed, tails, second = (np.zeros(count), np.zeros(count, complex), np.zeros(count, complex),
                                    np.zeros(count))
    for index in range(count):
        local = {node: phasors[node][index] for node in HELD}
        it = rectification.summed_current(admittances(parameters, spec, response, index), local)
        tail = sum(response[node][spec.tail][index] * local[node] for node in HELD)
        vd = local["inp"] - local["inn"]
        shift[index] = weight * rectification.pair_shift(parameters.gp, parameters.gm, it, vd)
        summed[index], tails[index] = it, tail
        terminals = [local["inp"], local["inn"], tail, local[spec.drains[0]], local[spec.drains[1]]]
        second[index] = parameters.second_order(terminals) / parameters.gm
    return PairTerm(shift, summed, tails, np.asarray(phasors[spec.tail]), second)


@dataclass
class OpampTerm:
    main: PairTerm
    feedforward: PairTerm

    @property
    def shift(self):
        return self.main.shift + self.feedforward.shift


def feedforward_weight(op, pairs):
    """Gm3 / (gm1 R1 gm2): OUT per unit difference current of each pair, in units of the main pair's gm."""
    main, feedforward = pairs["main"][1], pairs["feedforward"][1]
    return feedforward.gm * op.feedforward_weight / (main.gm * op.main_weight)


def opamp_terms(opamps, phasors):
    """opamps: {opamp: blocks.Opamp with its response}; phasors: {opamp: {node: array}}."""
    result = {}
    for name, local in phasors.items():
        block = opamps[name]
        weight = feedforward_weight(block.op, block.pairs)
        main_spec, main = block.pairs["main"]
        ff_spec, feedforward = block.pairs["feedforward"]
        result[name] = OpampTerm(pair_term(main, main_spec, block.response, local),
                                 pair_term(feedforward, ff_spec, block.response, local, weight))
    return result


def macro(terms):
    return rectification.macro_shift(terms["a1"].shift, terms["a2"].shift)

"""Small-signal and second-order coefficients of a differential pair, by finite differences about its operating point."""
import itertools
from dataclasses import dataclass

import numpy as np

from model.spice import ModelError

TERMINALS = ("g1", "g2", "s", "d1", "d2")   # INP gate, INN gate, common source, INP drain, INN drain
STEP = 3e-3                                 # V, small against n UT, large against ngspice's current resolution


def points(step=STEP, count=len(TERMINALS)):
    """Offsets from the operating point: the centre, +-step on each terminal, and +-step on each pair of terminals."""
    result = [np.zeros(count)]
    for a in range(count):
        for sign in (1, -1):
            offset = np.zeros(count)
            offset[a] = sign * step
            result.append(offset)
    for a, b in itertools.combinations(range(count), 2):
        for sign_a, sign_b in itertools.product((1, -1), repeat=2):
            offset = np.zeros(count)
            offset[a], offset[b] = sign_a * step, sign_b * step
            result.append(offset)
    return result


@dataclass
class Pair:
    currents: np.ndarray    # drain currents (INP side, INN side), A
    gradient: np.ndarray    # d current / d terminal, [terminal, side]
    hessian: np.ndarray     # d2 current / d terminal2, [terminal, terminal, side]

    @property
    def tail_current(self):
        return float(self.currents.sum())

    @property
    def gm(self):
        """d(i1 - i2)/d(vg1 - vg2) at fixed common mode."""
        g = self.gradient
        return float((g[0, 0] - g[0, 1] - g[1, 0] + g[1, 1]) / 2)

    @property
    def summed(self):
        """d(i1 + i2)/d terminal: the pair's summed current ripple per volt at each terminal."""
        return self.gradient.sum(axis=1)

    @property
    def gp(self):
        """d gm / d(i1 + i2), the tail current moved by the common source, gates and drains held."""
        h = self.hessian
        dgm_ds = (h[0, 2, 0] - h[0, 2, 1] - h[1, 2, 0] + h[1, 2, 1]) / 2
        return float(dgm_ds / self.summed[2])

    def second_order(self, phasors):
        """DC of i1 - i2 from every second-order term, for peak phasors at the five terminals."""
        v = np.asarray(phasors, dtype=complex)
        difference = self.hessian[:, :, 0] - self.hessian[:, :, 1]
        return float(0.25 * np.real(v.conj() @ difference @ v))


def analyse(currents, step=STEP):
    """Gradient and Hessian from the currents at points(step), in that order."""
    currents = np.asarray(currents, dtype=float)
    expected = len(points(step))
    if currents.shape != (expected, 2):
        raise ModelError(f"pair fixture: {currents.shape[0] if currents.ndim else 0} current pairs, not {expected}")
    if not np.all(np.isfinite(currents)):
        raise ModelError("pair fixture: a current is not finite")
    centre = currents[0]
    if np.any(centre <= 0):
        raise ModelError(f"pair fixture: drain currents {centre} are not both positive")
    gradient, hessian = derivatives(currents, step)
    return Pair(centre, gradient, hessian)


def derivatives(values, step=STEP, count=len(TERMINALS)):
    """Gradient and Hessian over the terminals from values at points(step, count), in that order; any further
    axes of values (the pair's two sides) are carried through."""
    values = np.asarray(values, dtype=float)
    centre = values[0]
    gradient = np.zeros((count,) + centre.shape)
    hessian = np.zeros((count, count) + centre.shape)
    row = 1
    for a in range(count):
        plus, minus = values[row], values[row + 1]
        row += 2
        gradient[a] = (plus - minus) / (2 * step)
        hessian[a, a] = (plus - 2 * centre + minus) / step ** 2
    for a, b in itertools.combinations(range(count), 2):
        pp, pm, mp, mm = values[row:row + 4]
        row += 4
        hessian[a, b] = hessian[b, a] = (pp - pm - mp + mm) / (4 * step ** 2)
    return gradient, hessian


def fixture(fingers, tail, drains, voltages, step=STEP):
    """SPICE lines: one copy of the pair's devices per point, every terminal on its own source.

    voltages holds the operating point of g1, g2, s, d1, d2. The drain sources' currents give i1 and i2."""
    lines = []
    for k, offset in enumerate(points(step)):
        level = np.asarray(voltages, dtype=float) + offset
        for name, value in zip(TERMINALS, level):
            lines.append(f"V{name}_{k} {name}_{k} 0 {value:.9f}")
        for finger in fingers:
            side = 1 if finger.gate == "INP" else 2
            nodes = {finger.gate: f"g{side}_{k}", tail: f"s_{k}", drains[side - 1]: f"d{side}_{k}", "VSS": "0"}
            try:
                mapped = [nodes[node] for node in finger.nodes]
            except KeyError as missing:
                raise ModelError(f"{finger.name}: terminal {missing} is not part of the pair") from None
            lines.append(f"{finger.name}_{k} " + " ".join(mapped) + " " + finger.rest)
    return "\n".join(lines)


def fixture_control(step=STEP):
    """Print the drain currents at every point, drawn from the drain sources."""
    lines = ["op"]
    for k in range(len(points(step))):
        lines += [f"print i(vd1_{k})", f"print i(vd2_{k})"]
    return "\n".join(lines)


def fixture_currents(values, step=STEP):
    """Drain currents, A, from the printed source currents (a source delivering current prints negative)."""
    rows = []
    for k in range(len(points(step))):
        rows.append([-values[f"i(vd1_{k})"], -values[f"i(vd2_{k})"]])
    return np.array(rows)


def fixture_names(step=STEP):
    return [f"i(vd{side}_{k})" for k in range(len(points(step))) for side in (1, 2)]

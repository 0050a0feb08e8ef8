"""Supply rectification by the differential pair's second-order term.

A pair whose summed current ripples by It while its gates see a differential ripple Vd carries a DC
difference current gp Re{It conj(Vd)} / 2, because gm follows the tail current (gp = d gm / d It).
The op-amp takes it as an input offset of that current over gm. After Fiori and Crovetti, A New CMOS
Operational Amplifier Immune to EMI, section 2, equations (2) to (5), with It generalised from the
tail admittance alone to every path that moves the pair's summed current."""
import math

import numpy as np

from model.spice import ModelError


def pair_shift(gp, gm, it, vd):
    """Input-referred DC shift, V, of one pair: gp Re{It conj(Vd)} / (2 gm), It and Vd as peak phasors."""
    if not gm > 0:
        raise ModelError(f"pair gm {gm} is not positive")
    return gp * float(np.real(np.asarray(it) * np.conj(np.asarray(vd)))) / (2 * gm)


def tail_admittance_form(gp, gm, vd, vcm, y):
    """The same for It = Y Vcm alone: gp |Vd| |Vcm| |Y| cos(phi + angle Y) / (2 gm), phi = angle Vcm - angle Vd."""
    phi = np.angle(vcm) - np.angle(vd)
    return gp * abs(vd) * abs(vcm) * abs(y) * math.cos(phi + np.angle(y)) / (2 * gm)


def summed_current(admittances, phasors):
    """The pair's summed current ripple, A: the sum over driving nodes of admittance times phasor."""
    missing = sorted(set(admittances) - set(phasors))
    if missing:
        raise ModelError("no phasor for " + ", ".join(missing))
    return sum(admittances[node] * phasors[node] for node in admittances)


def gp_from_two_currents(gm_low, current_low, gm_high, current_high):
    """d gm / d I from the pair at two tail currents."""
    if current_high == current_low:
        raise ModelError("gp needs two different tail currents")
    return (gm_high - gm_low) / (current_high - current_low)


def macro_shift(a1, a2):
    """The macro's input-referred shift: A2's offset moves OUT up, A1's moves it down (FB1 side)."""
    return a2 - a1


def agreement_db(model, transistors):
    """20 log10(model / transistors); a zero or signs that differ cannot agree and fail with both numbers."""
    if model == 0 or transistors == 0 or not (math.isfinite(model) and math.isfinite(transistors)):
        raise ModelError(f"no agreement figure: model {model:.4g} V, transistors {transistors:.4g} V")
    if (model > 0) != (transistors > 0):
        raise ModelError(f"signs differ: model {model * 1e3:.5g} mV, transistors {transistors * 1e3:.5g} mV")
    return 20 * math.log10(model / transistors)

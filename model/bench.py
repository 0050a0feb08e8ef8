"""The model's command bench: block runs, the macro's AC probe, the model's shift and the transistors' own."""
import math
import sys
import time

import numpy as np

from model import blocks, devices, gain, macro, netlist, noise, offset, shift
from model.rectification import agreement_db
from model.spice import Context, ModelError

CARRIER_HZ = 13.56e6
PEAK = 0.2
SWEEP = "lin 1 13.56meg 13.56meg"


def parameters(context, sweep):
    """Everything the model takes from block simulations of each op-amp cell at this corner."""
    text = context.netlist.read_text()
    opamps, frequency = {}, None
    for name, cell in netlist.CELLS.items():
        block = blocks.opamp(context, text, cell)
        freqs, block.response = blocks.held_response(context, block.op, sweep, cell)
        if frequency is not None and not np.allclose(freqs, frequency, rtol=1e-9):
            raise ModelError(f"the held runs of {cell} are not at the other cell's frequencies")
        frequency = freqs
        opamps[name] = block
    return text, frequency, opamps


def device_model(context):
    """The macro's and each op-amp's shift from every device's rectified current, through the macro's DC network."""
    circuit = macro.emi_circuit()
    device_groups = devices.groups(context.netlist.read_text())
    levels, phasors = devices.probe(context, circuit, devices.probed_nodes(device_groups), PEAK)
    current = devices.currents(context, device_groups, levels, phasors)
    v1, out = devices.response(context, circuit, device_groups, current)
    a1 = macro.A1_WEIGHT * v1
    shift_macro = out / macro.GAIN
    return macro.Shift(shift_macro, a1, shift_macro + a1), len(device_groups)


def run(context):
    started = time.monotonic()
    text, frequency, opamps = parameters(context, SWEEP)
    probed_frequency, phasors = macro.probe(context, SWEEP, PEAK)
    if len(frequency) != 1 or len(probed_frequency) != 1 or not math.isclose(frequency[0], CARRIER_HZ, rel_tol=1e-6):
        raise ModelError(f"block and probe runs are not at {CARRIER_HZ:g} Hz alone")
    terms = shift.opamp_terms(opamps, phasors)
    pairs = opamps["a1"].pairs
    pair_model = float(shift.macro(terms)[0])
    rectified, group_count = device_model(context)
    model = rectified.macro
    transistors = macro.transient_pair(context)
    source = netlist.provenance(text)
    cells = ", ".join(f"{cell} {netlist.provenance(text, cell)}" for cell in netlist.MACRO_CELLS)

    figures = []
    try:
        agreement = agreement_db(model, transistors.macro)
    except ModelError as error:
        print(f"model {model * 1e3:.5g} mV against transistors {transistors.macro * 1e3:.5g} mV", file=sys.stderr)
        raise
    figures.append(("agreement_db", agreement))
    figures += [("model_mv", 1e3 * model), ("transistor_mv", 1e3 * transistors.macro)]
    for opamp in ("a1", "a2"):
        figures.append((f"{opamp}_model_mv", 1e3 * getattr(rectified, opamp)))
        figures.append((f"{opamp}_transistor_mv", 1e3 * getattr(transistors, opamp)))
    figures.append(("pair_model_mv", 1e3 * pair_model))
    for opamp in ("a1", "a2"):
        figures.append((f"{opamp}_pair_model_mv", 1e3 * float(terms[opamp].shift[0])))
    second = float(terms["a2"].main.second_order[0] - terms["a1"].main.second_order[0])
    figures.append(("second_order_mv", 1e3 * second))
    feedforward = float(terms["a2"].feedforward.shift[0] - terms["a1"].feedforward.shift[0])
    figures.append(("feedforward_share_pct", 100 * feedforward / pair_model))
    mismatch = max(abs(term.tail[0] - term.probed_tail[0]) / abs(term.probed_tail[0])
                   for opamp in terms.values() for term in (opamp.main, opamp.feedforward))
    figures.append(("tail_mismatch_pct", 100 * mismatch))
    figures.append(("gm_main_us", 1e6 * pairs["main"][1].gm))
    figures.append(("gp_main_per_v", pairs["main"][1].gp))
    for opamp in ("a1", "a2"):
        figures.append((f"{opamp}_it_na", 1e9 * abs(terms[opamp].main.summed[0])))
        figures.append((f"{opamp}_feedforward_weight", shift.feedforward_weight(opamps[opamp].op, opamps[opamp].pairs)))

    # GAIN ERROR, OFFSET AND NOISE, each against the macro where its module simulates it
    for module in (gain, offset, noise):
        figures += module.figures(context)

    notes = [
        f"netlists: {cells}",
        f"model_mv and the a1 and a2 model terms come from the model: each of {group_count} device groups averaged "
        "over the carrier period at its own phasors, the rectified currents through the macro's DC network",
        "pair_model_mv and the a1 and a2 pair terms are the input pairs' gp form alone, a check on the mechanism",
        "transistor_mv and the a1 and a2 transistor shifts come from the emi transient with and without the "
        "interferer, on the netlists above",
        "second_order_mv is every second-order term of the main pairs, a check on the gp form",
        "gain_model, offset_model and noise_model figures come from the model, gain_macro and noise_macro from "
        "whole-macro runs on the netlists above",
        f"run time {time.monotonic() - started:.0f} s",
    ]
    return figures, notes


def main():
    try:
        context = Context.from_env()
        figures, notes = run(context)
    except ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"model: error: {name} came out as {value}", file=sys.stderr)
            return 1
    for line in notes:
        print(line.replace("=", " "))
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

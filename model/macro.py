"""Runs of the whole macro in the emi bench's setting: the AC probe of every pair's local phasors, and the transient."""
import re
from dataclasses import dataclass

import numpy as np

from model import acdata
from model.blocks import HELD, TAILS
from model.spice import ROOT, ModelError, run_parallel
from measure import emi as emi_measure
from measure.design import GAIN
from measure.waveform import MeasureError, parse_number, read_waveform, whole_periods, window_mean

EMI = ROOT / "benches" / "emi.sp"
FIXTURE = ROOT / "benches" / "macro_fixture.inc"
CARRIER = "13.56meg"
END_WINDOW = (30e-6, 40e-6)
BASE_WINDOW = "12u:20u"
A1_WEIGHT = emi_measure.A1_WEIGHT

# Each op-amp's held nodes as the macro names them.
OPAMPS = {
    "a1": {"vdd": "vdd_pin", "inp": "inn", "inn": "xdut.fb1", "out": "xdut.v1", "ibias": "xdut.ib1"},
    "a2": {"vdd": "vdd_pin", "inp": "inp", "inn": "xdut.fb2", "out": "out", "ibias": "xdut.ib2"},
}
for _name, _nodes in OPAMPS.items():
    _nodes.update({"pd": "xdut.pd_buf", "pdb": "xdut.pdb_buf"})
    _nodes.update({node: f"xdut.x{_name}.{node}" for node in HELD + TAILS if node not in _nodes})


def emi_text(frequency=CARRIER, peak=None, step=None):
    """The emi bench with the fixture written in, at another carrier, peak or time step if asked."""
    text = EMI.read_text()
    fixture = "\n".join(line for line in FIXTURE.read_text().splitlines()
                        if not line.lower().startswith(".include"))
    include = ".include benches/macro_fixture.inc"
    if include not in text:
        raise ModelError(f"{EMI} no longer includes the fixture as '{include}'")
    text = text.replace(include, fixture)
    title, body = text.split("\n", 1)
    if frequency != CARRIER:
        body = body.replace(CARRIER, frequency)
    for name, value in (("emi_peak", peak), ("emi_step", step)):
        if value is None:
            continue
        body, count = re.subn(rf"\b{name}=[^\s{{}}]+(?=\s)", f"{name}={value}", body, count=1)
        if count != 1:
            raise ModelError(f"{EMI}: no .param {name} to set")
    return title, body


def emi_circuit():
    """The emi bench's circuit alone: no control block and no .save lines, so that every node can be read."""
    _, body = emi_text()
    return "\n".join(line for line in body.split(".control")[0].splitlines() if not line.lower().startswith(".save"))


def probe(context, sweep, peak):
    """Every held node and tail of both op-amps, scaled to the peak on the VDD pin at each frequency."""
    circuit = emi_circuit()
    vectors = [(f"{opamp}_{node}", f"v({where})") for opamp, nodes in OPAMPS.items() for node, where in nodes.items()]
    control = f"ac {sweep}\n" + acdata.write_control("macro_ac.dat", vectors)
    context.run("macro_ac", context.deck("leeshift model: AC probe of the macro in the emi setting", circuit, control))
    frequency, phasors = acdata.read(context.folder / "macro_ac.dat", [name for name, _ in vectors])
    pin = np.abs(phasors["a1_vdd"])
    if np.any(pin <= 0):
        raise ModelError("the VDD pin does not move in the AC probe")
    scale = peak / pin
    return frequency, {opamp: {node: phasors[f"{opamp}_{node}"] * scale for node in nodes}
                       for opamp, nodes in OPAMPS.items()}


@dataclass
class Shift:
    macro: float    # V, input-referred
    a1: float
    a2: float


def transient_pair(context, frequency=CARRIER, peak=0.2, step=None):
    """The emi transient with the interferer and without it, run side by side in their own folders."""
    try:
        hertz = parse_number(frequency, "carrier")
    except MeasureError as error:
        raise ModelError(str(error)) from None
    runs = {}
    for name, level in (("with", peak), ("without", 0)):
        folder = context.folder / f"emi_{name}"
        folder.mkdir(exist_ok=True)
        title, body = emi_text(frequency, level, step)
        path = folder / "emi.sp"
        path.write_text(context.compose(f"{title} ({name} interferer)", body))
        runs[name] = path
    run_parallel(list(runs.values()))
    return shift(runs["with"].parent, runs["without"].parent, hertz)


def shift(with_folder, without_folder, hertz):
    """End-window means with the interferer less those without it, after the emi bench's own checks."""
    try:
        emi_measure.measure(["--dir", str(with_folder), "--base", BASE_WINDOW,
                             "--end", f"{END_WINDOW[0]}:{END_WINDOW[1]}", "--freq", str(hertz)])
        start, stop, _ = whole_periods(*END_WINDOW, hertz)
        means = {}
        for name, folder in (("with", with_folder), ("without", without_folder)):
            wave = read_waveform(folder / "emi.dat", ["out", "v1", "idd"])
            means[name] = {column: window_mean(wave["time"], wave[column], start, stop) for column in ("out", "v1")}
    except MeasureError as error:
        raise ModelError(f"emi transient: {error}") from None
    out = means["with"]["out"] - means["without"]["out"]
    a1 = A1_WEIGHT * (means["with"]["v1"] - means["without"]["v1"])
    return Shift(out / GAIN, a1, out / GAIN + a1)

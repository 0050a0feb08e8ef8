from dataclasses import dataclass, field

from model.spice import ROOT, Context

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1 num_threads=1
.temp 27
.param vdd=1.8
.param vref=0.9
"""


def cells_text():
    cells = ("ncff_opamp", "ncff_opamp_b7", "bias", "rnet", "out_hold")
    return "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in cells)


@dataclass
class PreparedContext(Context):
    """A context whose runs return prepared logs and leave prepared files, with no ngspice.

    logs maps a run's name to what it printed, files maps a run's name to {file name: text} that the run leaves.
    A run with no log fails the test, so a module that runs something unexpected is caught. The fields carry
    over to a copy made with dataclasses.replace, as for the mismatch header.
    """
    logs: dict = field(default_factory=dict)
    files: dict = field(default_factory=dict)
    runs: list = field(default_factory=list)

    def run(self, name, deck):
        self.runs.append(name)
        (self.folder / f"{name}.sp").write_text(deck)
        for filename, text in self.files.get(name, {}).items():
            (self.folder / filename).write_text(text)
        assert name in self.logs, f"unexpected run {name}"
        return self.logs[name]


def fake_context(folder, logs, files=None, header=HEADER, netlist=None, vdd=1.8, temp=27.0, vref=0.9):
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells_text() if netlist is None else netlist)
    return PreparedContext(header=folder / "header.spice", netlist=folder / "cells.spice", folder=folder,
                           corner="tt", vdd=vdd, temp=temp, vref=vref, logs=logs, files=files or {})


def log_of(values):
    """What ngspice's print writes for scalars, one 'name = value' line each."""
    return "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + "".join(
        f"{name} = {value:.15e}\n" for name, value in values.items())

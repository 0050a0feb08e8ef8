"""Write the cells of each supply-rectification variant, generated from the cells as they are now."""

import argparse
import sys
from pathlib import Path

from model import netlist

OPAMPS = ["ncff_opamp", "ncff_opamp_b7"]     # A1 and A2, changed alike
CELLS = OPAMPS + ["bias", "rnet", "out_hold", "leeshift"]
QUIET = "vddq"              # quiet supply inside the op-amp
QUIET_HEADER = "vddhq"      # the driver's own header output on the quiet supply
EXTRA_OUT_PF = 9.7


class VariantError(Exception):
    pass


class Cell:
    """A cell's statements, each the list of its original lines, edited by instance name."""

    def __init__(self, name, path):
        self.name = name
        self.path = path
        self.statements = netlist.statements(Path(path).read_text())

    def find(self, instance):
        for statement in self.statements:
            words = statement[0].split()
            if words and words[0].upper() == instance.upper():
                return statement
        raise VariantError(f"{self.path} has no instance {instance}")

    def words(self, instance):
        statement = self.find(instance)
        return " ".join(part.lstrip("+") for part in statement).split()

    def put(self, instance, words):
        statement = self.find(instance)
        statement[:] = [" ".join(words)]

    def rewire(self, instance, changes):
        """Move terminals, each given as position: (node it must hold now, new node)."""
        words = self.words(instance)
        for position, (old, new) in changes.items():
            if len(words) <= position or words[position] != old:
                held = words[position] if len(words) > position else "nothing"
                raise VariantError(f"{instance} in {self.path} holds {held} at terminal {position}, not {old}")
            words[position] = new
        self.put(instance, words)

    def instances_between(self, first, second, model_part):
        found = []
        for statement in self.statements:
            words = statement[0].split()
            if len(words) >= 4 and words[0][0] in "Xx" and {words[1], words[2]} == {first, second} \
                    and any(model_part in word for word in words[3:] if "=" not in word):
                found.append(words[0])
        if not found:
            raise VariantError(f"{self.path} has no {model_part} between {first} and {second}")
        return found

    def insert_after(self, instance, lines):
        index = self.statements.index(self.find(instance))
        self.statements[index + 1:index + 1] = [[line] for line in lines]

    def insert_before_ends(self, lines):
        for index, statement in enumerate(self.statements):
            if statement[0].split()[:2] == [".ends", self.name]:
                self.statements[index:index] = [[line] for line in lines]
                return
        raise VariantError(f"{self.path} has no .ends {self.name}")

    def add_subckt_parameter(self, text):
        for statement in self.statements:
            if statement[0].split()[:2] == [".subckt", self.name]:
                statement[-1] += f" {text}"
                return
        raise VariantError(f"{self.path} has no .subckt {self.name}")

    def text(self, header):
        return "\n".join([header] + [line for statement in self.statements for line in statement]) + "\n"


# VARIANTS
def baseline(cells, currents):
    pass


def quiet_driver(cells, currents):
    for name in OPAMPS:
        quiet_opamp(cells[name])


def quiet_opamp(opamp):
    for mirror in ("XM3", "XM4"):
        opamp.rewire(mirror, {3: ("VDD", QUIET), 4: ("VDD", QUIET)})
    for plate in opamp.instances_between("n1", "VDD", "cap_mim"):
        words = opamp.words(plate)
        words[words.index("VDD", 1)] = QUIET
        opamp.put(plate, words)
    opamp.rewire("XM6", {3: ("vddh", QUIET_HEADER), 4: ("VDD", QUIET)})

    # XM18 stays on XMH from VDD because its gate (fa) follows VDD through XM14.
    header = opamp.words("XMH")
    if header[1:5] != ["vddh", "PD", "VDD", "VDD"]:
        raise VariantError(f"XMH in {opamp.path} is wired {' '.join(header[1:5])}, not vddh PD VDD VDD")
    opamp.insert_after("XMH", [" ".join(["XMHQ", QUIET_HEADER, "PD", QUIET, QUIET, *header[5:]])])
    opamp.insert_before_ends(["", "* QUIET SUPPLY at the corner's VDD", f"Vquiet {QUIET} VSS {{vdd}}"])


def ideal_tail(cells, currents):
    for name in OPAMPS:
        opamp = cells[name]
        words = opamp.words("XM5")
        if words[1:4] != ["tail1", "IBIAS", "VSS"]:
            raise VariantError(f"XM5 in {opamp.path} is wired {' '.join(words[1:4])}, not tail1 IBIAS VSS")
        opamp.put("XM5", ["Itail", "tail1", "VSS", "DC", "{tail_current}"])
        opamp.add_subckt_parameter("tail_current=0")

    top = cells["leeshift"]
    for instance, current in zip(("Xa1", "Xa2"), currents):
        words = top.words(instance)
        if words[-1] not in OPAMPS:
            raise VariantError(f"{instance} in {top.path} is not one of " + ", ".join(OPAMPS))
        top.put(instance, words + [f"tail_current={current}"])


def out_capacitor(cells, currents):
    cells["leeshift"].insert_before_ends(["", "* EXTRA OUT LOAD", f"Cextra_out OUT VSS {EXTRA_OUT_PF}p"])


VARIANTS = {
    "baseline": (baseline, "the cells as they are"),
    "quiet_driver": (quiet_driver, "XM3, XM4, Cn1, XM6 and a header of its own on a quiet supply at the corner's VDD"),
    "ideal_tail": (ideal_tail, "an ideal current source of XM5's operating current in place of XM5"),
    "out_capacitor": (out_capacitor, f"{EXTRA_OUT_PF} pF more from OUT to VSS"),
}


def tail_currents(text):
    """A1's and A2's tail current in amperes, as A1,A2."""
    try:
        currents = [float(part) for part in text.split(",")]
    except ValueError:
        currents = []
    if len(currents) != 2 or not all(0 < current < 1e-3 for current in currents):
        raise VariantError(f"--tail takes A1's and A2's tail current in amperes as A1,A2, not '{text}'")
    return [f"{current:.6g}" for current in currents]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--out", default="build/mechanism")
    parser.add_argument("--corner", help="corner of the tail currents; ideal_tail is written to ideal_tail.CORNER")
    parser.add_argument("--tail", help="XM5's operating current in A1 and A2 at that corner, amperes, as A1,A2")
    parser.add_argument("names", nargs="*", default=[name for name in VARIANTS if name != "ideal_tail"])
    args = parser.parse_args()

    unknown = [name for name in args.names if name not in VARIANTS]
    if unknown:
        raise VariantError(f"unknown variant {', '.join(unknown)}; known: {', '.join(VARIANTS)}")
    currents = None
    if "ideal_tail" in args.names:
        if not (args.corner and args.tail):
            raise VariantError("ideal_tail needs --corner and --tail, XM5's operating current at that corner")
        currents = tail_currents(args.tail)
    paths = {name: Path(args.cells) / f"{name}.spice" for name in CELLS}

    for name in args.names:
        change, description = VARIANTS[name]
        cells = {cell: Cell(cell, path) for cell, path in paths.items()}
        change(cells, currents)
        folder_name = f"{name}.{args.corner}" if name == "ideal_tail" else name
        if name == "ideal_tail":
            description += f", {currents[0]} A in A1 and {currents[1]} A in A2 at {args.corner}"
        folder = Path(args.out) / folder_name
        folder.mkdir(parents=True, exist_ok=True)
        for cell in CELLS:
            header = f"* Written by design/mechanism/variants.py from {args.cells}/{cell}.spice, variant {folder_name}"
            (folder / f"{cell}.spice").write_text(cells[cell].text(header))
        print(f"{folder_name}\t{description}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, VariantError) as error:
        print(f"variants: error: {error}", file=sys.stderr)
        raise SystemExit(1)

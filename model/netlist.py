"""The op-amp's input pairs as they stand in the netlist that sign-off simulates (schematic or extracted)."""
from dataclasses import dataclass

from model.spice import ModelError

OPAMP = "ncff_opamp"
CELLS = {"a1": OPAMP, "a2": "ncff_opamp_b7"}    # A2 has the larger feedforward output ratio
MACRO_CELLS = (OPAMP, "ncff_opamp_b7", "bias", "rnet", "out_hold")


@dataclass(frozen=True)
class PairSpec:
    name: str
    tail: str
    drains: tuple      # (INP side, INN side)


MAIN = PairSpec("main", "tail1", ("n1", "m1"))
FEEDFORWARD = PairSpec("feedforward", "tail3", ("fa", "fb"))


@dataclass(frozen=True)
class Finger:
    name: str
    nodes: tuple       # drain, gate, source, body as written
    rest: str          # model name and parameters
    gate: str          # INP or INN


def statements(text):
    """A SPICE text's statements, each the list of its original lines, a '+' line joined to the one before."""
    result = []
    for line in text.splitlines():
        if line.startswith("+") and result:
            result[-1].append(line)
        else:
            result.append([line])
    return result


def subcircuit(text, name=OPAMP):
    """Lines of one subcircuit, continuation lines joined."""
    # Comments and blank lines go before the join, so that a '+' line after a comment still
    # continues the device above it, as in ngspice.
    kept = (line.strip() for line in text.splitlines())
    kept = "\n".join(line for line in kept if line and not line.startswith("*"))

    lines, inside, found = [], False, False
    for first, *continued in statements(kept):
        if first.startswith("+"):
            continue
        words = first.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(first)
        for line in continued:
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
    if not found:
        raise ModelError(f"no subcircuit {name} in the netlist")
    return lines


def fingers(text, pair, cell=OPAMP):
    """Every transistor whose gate is INP or INN and one of whose channel ends is the pair's tail."""
    result = []
    for line in subcircuit(text, cell):
        words = line.split()
        if words[0][0].upper() not in "XM" or len(words) < 6:
            continue
        drain, gate, source, body = words[1:5]
        if gate not in ("INP", "INN") or pair.tail not in (drain, source) or drain == source:
            continue
        other = source if drain == pair.tail else drain
        expected = pair.drains[0] if gate == "INP" else pair.drains[1]
        if other != expected:
            raise ModelError(f"{words[0]}: gate {gate} and tail {pair.tail} but channel end {other}, not {expected}")
        result.append(Finger(words[0], (drain, gate, source, body), " ".join(words[5:]), gate))
    sides = {finger.gate for finger in result}
    if sides != {"INP", "INN"}:
        raise ModelError(f"the {pair.name} pair has no device on " + " and ".join(sorted({"INP", "INN"} - sides)))
    counts = [sum(finger.gate == gate for finger in result) for gate in ("INP", "INN")]
    if counts[0] != counts[1]:
        raise ModelError(f"the {pair.name} pair has {counts[0]} devices on INP and {counts[1]} on INN")
    return result


def provenance(text, cell=OPAMP):
    """Whether a cell in this netlist was extracted from its layout or is the schematic."""
    for raw in text.splitlines():
        words = raw.lstrip("*").replace(",", " ").split()
        if raw.startswith("*") and words[:1] == [cell] and "extracted" in raw.lower():
            return "extracted"
    for line in subcircuit(text, cell):
        if line.split()[0].upper().startswith("C") and "estimate" not in line:
            return "extracted"
    return "schematic"

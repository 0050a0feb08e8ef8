"""Write rnet copies that keep or drop C1 and the lead capacitor across R2, and a loop deck for each."""

import argparse
import sys
from pathlib import Path

from model import netlist

VARIANTS = {               # name: (keep C1, keep lead capacitor)
    "c1_lead": (True, True),
    "c1": (True, False),
    "lead": (False, True),
    "bare": (False, False),
}
C1_NODES = {"V1", "VSS"}
LEAD_NODES = {"FB1", "V1"}


class VariantError(Exception):
    pass


def capacitor_nodes(statement):
    """The two terminals of a capacitor instance, or None for anything else."""
    words = " ".join(part.lstrip("+") for part in statement).split()
    if not words or words[0].startswith("*"):
        return None
    name = words[0].upper()
    if name.startswith("C") and len(words) >= 4:
        return {words[1].upper(), words[2].upper()}
    if name.startswith("X") and len(words) >= 4:
        model = next((word for word in words[3:] if "=" not in word), words[-1])
        if "cap" in model.lower():
            return {words[1].upper(), words[2].upper()}
    return None


def split_rnet(statements):
    """Sort rnet's statements into C1 plates, lead capacitor parts and the rest."""
    c1, lead, other = [], [], []
    for statement in statements:
        nodes = capacitor_nodes(statement)
        first = statement[0].split()[0].upper() if statement[0].split() else ""
        if nodes == C1_NODES and first.startswith("X"):
            c1.append(statement)
        elif nodes == LEAD_NODES:
            lead.append(statement)
        else:
            other.append(statement)
    return c1, lead, other


def variant_cell(text, name, keep_c1, keep_lead):
    statements = netlist.statements(text)
    c1, lead, _ = split_rnet(statements)
    drop = ([] if keep_c1 else c1) + ([] if keep_lead else lead)
    dropped = {id(statement) for statement in drop}
    lines = [f"* Written by design/limit/variants.py from cells/rnet.spice, with {describe(name)}"]
    for statement in statements:
        if id(statement) in dropped:
            continue
        for line in statement:
            words = line.split()
            if words[:2] == [".subckt", "rnet"]:
                line = line.replace("rnet", f"rnet_{name}", 1)
            elif words[:2] == [".ends", "rnet"]:
                line = f".ends rnet_{name}"
            lines.append(line)
    return "\n".join(lines) + "\n"


def variant_deck(bench, name, folder):
    lines = bench.splitlines()
    if not lines:
        raise VariantError("the loop bench is empty")
    out = [f"{lines[0]}, rnet with {describe(name)}"]
    placed = included = False
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == "xrnet" and words[-1] == "rnet":
            line = line.rsplit("rnet", 1)[0] + f"rnet_{name}"
            placed = True
        out.append(line)
        if not included and words[:1] == [".include"]:
            out.append(f".include {folder / f'rnet_{name}.spice'}")
            included = True
    if not (placed and included):
        raise VariantError("the loop bench has no Xrnet ... rnet instance or no .include line")
    return "\n".join(out) + "\n"


def describe(name):
    keep_c1, keep_lead = VARIANTS[name]
    return " and ".join(["C1" if keep_c1 else "no C1", "the lead capacitor" if keep_lead else "no lead capacitor"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="cells/rnet.spice")
    parser.add_argument("--bench", default="benches/loop.sp")
    parser.add_argument("--out", default="build/limit")
    args = parser.parse_args()

    cell = Path(args.cell).read_text()
    bench = Path(args.bench).read_text()
    c1, lead, _ = split_rnet(netlist.statements(cell))
    if not c1:
        raise VariantError(f"{args.cell} has no MIM capacitor from V1 to VSS (C1)")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # one line a variant: its name, made or missing, and why
    for name, (keep_c1, keep_lead) in VARIANTS.items():
        cell_file = out / f"rnet_{name}.spice"
        deck_file = out / f"loop_{name}.sp"
        if keep_lead and not lead:
            cell_file.unlink(missing_ok=True)
            deck_file.unlink(missing_ok=True)
            print(f"{name} missing {args.cell} has no capacitor across R2 (FB1 to V1)")
            continue
        cell_file.write_text(variant_cell(cell, name, keep_c1, keep_lead))
        deck_file.write_text(variant_deck(bench, name, out))
        print(f"{name} made {describe(name)}, {len(c1) if keep_c1 else 0} C1 plates, "
              f"{len(lead) if keep_lead else 0} lead capacitor parts")


if __name__ == "__main__":
    try:
        main()
    except (OSError, VariantError) as error:
        print(f"variants: error: {error}", file=sys.stderr)
        raise SystemExit(1)

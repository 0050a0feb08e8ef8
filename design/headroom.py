#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "design" / "headroom.sp"
MARGIN_V = 0.05
FIELDS = ("vds", "vdsat", "vgs", "id")

# Devices that work as switches, logic, capacitors or start-up aids. They sit in
# triode or off at this operating point by design, so the margin is printed but not judged.
NOT_SATURATED = {
    "ncff_opamp": {
        "xmb1": "power-down clamp", "xmh": "output header switch",
        "xmp1": "power-down clamp", "xmp2": "power-down clamp", "xmp3": "power-down clamp", "xmp4": "power-down clamp",
        "xmr1": "wake-up replica, idle after the window", "xmr2": "wake-up replica, idle after the window",
        "xmr3": "wake-up switch", "xmr4": "wake-up switch", "xmr5": "wake-up switch",
        "xmw0": "timer reset switch", "xmw5": "timer current, done after the window",
        "xcw1": "MOS capacitor", "xcw2": "MOS capacitor", "xcw3": "MOS capacitor",
        "xmw1": "timer inverter", "xmw2": "timer inverter", "xmw3": "timer inverter", "xmw4": "timer inverter",
        "xmc": "overload clamp, off at the operating point",
    },
    "bias": {
        "xmip1": "power-down inverter", "xmin1": "power-down inverter",
        "xmip2": "power-down inverter", "xmin2": "power-down inverter",
        "xmpua": "start-up pull-up chain", "xmpub": "start-up pull-up chain",
        "xmpuc": "start-up pull-up chain", "xmpud": "start-up pull-up chain",
        "xmns": "start-up sense sink", "xmsu": "start-up device, off", "xmen": "start-up enable switch",
        "xmcp": "power-down clamp", "xmcn": "power-down clamp", "xmcs": "power-down clamp",
        "xcp": "MOS capacitor",
    },
    "out_hold": {"xmn": "output hold switch, off", "xmp": "output hold switch, off"},
}
NOT_SATURATED["ncff_opamp_b7"] = NOT_SATURATED["ncff_opamp"]


class HeadroomError(Exception):
    pass


def subcircuits(paths):
    """Maps each cell in the given files to its instance lines as (name, cell or model)."""
    cells = {}
    for path in paths:
        current = None
        for line in path.read_text().splitlines():
            words = re.split(r"[$;]", line, maxsplit=1)[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                cells[current] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0] in "xX":
                target = [word for word in words[1:] if "=" not in word][-1]
                cells[current].append((words[0].lower(), target.lower()))
    return cells


def mosfets(cells, cell, path):
    """Yields (cell, instance path, device name, ngspice name) for every MOSFET below cell."""
    for name, target in cells.get(cell, []):
        if target in cells:
            yield from mosfets(cells, target, f"{path}.{name}")
        elif re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", target):
            yield cell, f"{path}.{name}", name, f"m.{path}.{name}.m{target}"


def case_deck(text, header, swaps, vsupply, vin):
    """The deck with its corner header, cells and case replaced. swaps maps a cells/ file to its stand-in."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == [".include"] and words[1].startswith("build/corner/"):
            lines[index] = f".include {header}"
        elif words[:1] == [".include"] and words[1] in swaps:
            lines[index] = f".include {swaps.pop(words[1])}"
        elif words[:2] == [".param", "vsupply=1.42"]:
            lines[index] = f".param vsupply={vsupply:g} vin={vin:g}"
    if swaps:
        raise HeadroomError(f"the deck includes no {', '.join(sorted(swaps))}")
    if not any(line.startswith(".param vsupply=") for line in lines):
        raise HeadroomError("the deck has no .param vsupply line to set the case")
    return lines


def run(lines, devices, run_deck):
    end = next(index for index, line in enumerate(lines) if line.strip() == ".endc")
    prints = [f"print @{ngspice_name}[{field}]" for _, _, _, ngspice_name in devices for field in FIELDS]
    run_deck.parent.mkdir(parents=True, exist_ok=True)
    run_deck.write_text("\n".join(lines[:end] + prints + lines[end:]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(run_deck)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "error" in result.stdout.lower():
        sys.exit(f"headroom: ngspice failed:\n{result.stdout[-3000:]}{result.stderr[-2000:]}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*", line)
        if match:
            values[(match[1], match[2])] = float(match[3])
    return values


def main():
    parser = argparse.ArgumentParser(description="vds - vdsat of every MOSFET in the macro at one DC case")
    parser.add_argument("--header", default="build/corner/ss.spice", help="corner header (design/corner_header.sh)")
    parser.add_argument("--vdd", type=float, default=1.42, help="DC supply, V")
    parser.add_argument("--vin", type=float, default=0.81, help="INP and INN, V")
    parser.add_argument("--cell", action="append", default=[], metavar="CELLS_FILE=STAND_IN",
                        help="simulate a variant copy in place of a file in cells/")
    parser.add_argument("--out", default="build/headroom/headroom.sp", help="run deck")
    args = parser.parse_args()
    swaps = {}
    for pair in args.cell:
        original, _, stand_in = pair.partition("=")
        if not stand_in or not (ROOT / stand_in).is_file():
            sys.exit(f"headroom: --cell wants cells/NAME.spice=EXISTING_FILE, not '{pair}'")
        swaps[original] = stand_in
    if not (ROOT / args.header).is_file():
        sys.exit(f"headroom: no corner header {args.header}")

    try:
        lines = case_deck(DECK.read_text(), args.header, dict(swaps), args.vdd, args.vin)
    except HeadroomError as error:
        sys.exit(f"headroom: {error}")
    files = [ROOT / swaps.get(str(path.relative_to(ROOT)), path) for path in sorted((ROOT / "cells").glob("*.spice"))]
    cells = subcircuits(files)
    devices = list(mosfets(cells, "leeshift", "xdut"))
    if not devices:
        sys.exit("headroom: no MOSFET found under the leeshift subcircuit")
    values = run(lines, devices, ROOT / args.out)

    rows = []
    for cell, path, name, ngspice_name in devices:
        try:
            vds, vdsat, vgs, current = (values[(ngspice_name, field)] for field in FIELDS)
        except KeyError:
            sys.exit(f"headroom: ngspice printed no operating point for {ngspice_name}")
        margin = abs(vds) - abs(vdsat)
        role = NOT_SATURATED.get(cell, {}).get(name, "")
        rows.append((role != "", margin, path, vds, vdsat, vgs, current, role))
    rows.sort()

    print(f"Corner {args.header}, VDD {args.vdd:g} V DC, INP and INN at {args.vin:g} V.\n")
    print("| Device | vds (V) | vdsat (V) | vgs (V) | id (uA) | vds - vdsat (mV) | Note |")
    print("|---|---|---|---|---|---|---|")
    for exempt, margin, path, vds, vdsat, vgs, current, role in rows:
        note = role or ("below 50 mV" if margin < MARGIN_V else "")
        print(f"| {path.removeprefix('xdut.')} | {vds:.3f} | {vdsat:.3f} | {vgs:.3f} | {1e6 * current:.3f} "
              f"| {1000 * margin:.0f} | {note} |")
    judged = [row for row in rows if not row[0]]
    short = [row for row in judged if row[1] < MARGIN_V]
    print(f"\n{len(rows)} MOSFETs, {len(judged)} judged, {len(short)} of them below {1000 * MARGIN_V:.0f} mV; "
          f"least judged margin {1000 * min(row[1] for row in judged):.0f} mV.")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import concurrent.futures
import re
import sys
from pathlib import Path

import numpy as np

from model import devices, macro, pair
from model.spice import ModelError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
STEP = pair.STEP
PEAK = 0.2             # V at the VDD pin
CHUNK = 12             # device groups a fixture run


class StudyError(Exception):
    pass


def ngspice(folder, name, text):
    (folder / name).write_text(text)
    return run_ngspice(folder / name)


def values(log, pattern, what):
    found = {match.group(1): float(match.group(2)) for match in re.finditer(pattern, log, re.MULTILINE)}
    if not found:
        raise StudyError(f"no {what} in the ngspice output")
    return found


def main():
    parser = argparse.ArgumentParser(
        description="Second-order supply rectification of every MOSFET of the macro, fed back through the "
                    "macro's own DC network, from one corner's model run folder.")
    parser.add_argument("run", type=Path, help="the model bench's folder at one corner, with macro_ac.sp and cells.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "second_order")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--breakdown", type=int, default=0, help="print the op-amps' N largest device groups")
    args = parser.parse_args()
    for name in ("macro_ac.sp", "cells.spice"):
        if not (args.run / name).is_file():
            raise StudyError(f"{args.run / name} does not exist; run the model bench at that corner first")
    args.out.mkdir(parents=True, exist_ok=True)

    # MACRO CIRCUIT as the model's AC probe places it, every node kept
    probe = (args.run / "macro_ac.sp").read_text().split(".control")[0].splitlines()[1:]
    circuit = "\n".join(line for line in probe if not line.lower().startswith(".save"))
    includes = "\n".join(line for line in probe if line.lower().startswith((".include", ".lib", ".temp", ".option")))
    groups = devices.groups((args.run / "cells.spice").read_text())
    nodes = devices.probed_nodes(groups)

    # OPERATING POINT AND PHASORS at 200 mV peak on the pin
    control = [".control", "option numdgt=12", "op"] + [f"print v({node})" for node in nodes]
    control += ["ac lin 1 13.56meg 13.56meg", "let pin = v(vdd_pin)"]
    control += [f"let p{i}_re = real(v({node})/pin)*{PEAK}" for i, node in enumerate(nodes)]
    control += [f"let p{i}_im = imag(v({node})/pin)*{PEAK}" for i, node in enumerate(nodes)]
    control += ["set wr_singlescale", "set wr_vecnames",
                "wrdata phasors.dat " + " ".join(f"p{i}_re p{i}_im" for i in range(len(nodes))), ".endc", ".end"]
    log = ngspice(args.out, "probe.sp", "second-order study: macro probe\n" + circuit + "\n" + "\n".join(control) + "\n")
    level = values(log, r"^v\((\S+)\) = (\S+)", "operating point")
    missing = [node for node in nodes if node not in level]
    if missing:
        raise StudyError(f"no operating point for {', '.join(missing[:5])}")
    level["0"] = 0.0
    table = np.loadtxt(args.out / "phasors.dat", skiprows=1)
    phasor = {node: table[1 + 2 * i] + 1j * table[2 + 2 * i] for i, node in enumerate(nodes)}
    phasor["0"] = 0j

    # FIXTURES, one copy of a group's device per point, in parallel runs
    offsets = pair.points(STEP, 4)

    def fixture(indices):
        lines, prints = [], []
        for j in indices:
            terminals = groups[j].nodes
            base = np.array([level[node] for node in terminals])
            for k, offset in enumerate(offsets):
                for terminal, value in zip("dgsb", base + offset):
                    lines.append(f"V{terminal}_{j}_{k} {terminal}_{j}_{k} 0 {value:.9f}")
                lines.append(f"XM_{j}_{k} d_{j}_{k} g_{j}_{k} s_{j}_{k} b_{j}_{k} {groups[j].model} {groups[j].parameters}")
                prints.append(f"print i(vd_{j}_{k})")
        text = ("second-order study: device fixture\n" + includes + "\n" + "\n".join(lines)
                + "\n.control\noption numdgt=14\nop\n" + "\n".join(prints) + "\n.endc\n.end\n")
        found = values(ngspice(args.out, f"fixture_{indices[0]}.sp", text), r"^i\((vd_\d+_\d+)\) = (\S+)", "currents")
        return {j: np.array([-found[f"vd_{j}_{k}"] for k in range(len(offsets))]) for j in indices}

    chunks = [list(range(i, min(i + CHUNK, len(groups)))) for i in range(0, len(groups), CHUNK)]
    currents = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for found in pool.map(fixture, chunks):
            currents.update(found)

    # RECTIFIED CURRENT of each group, 1/4 Re{v* H v} per device
    rectified = []
    for j, group in enumerate(groups):
        v = np.array([phasor[node] for node in group.nodes])
        second = 0.25 * float(np.real(v.conj() @ pair.derivatives(currents[j], STEP, 4)[1] @ v))
        rectified.append((group.instance, group.nodes, group.count * second))

    # DC RESPONSE of the macro to those currents, each drawn from drain to source
    def response(selected, name="response.sp"):
        sources = [f"Iq_{j} {terminals[0]} {terminals[2]} {current:.6e}"
                   for j, (instance, terminals, current) in enumerate(rectified) if selected(j, instance)]
        text = ("second-order study: DC response\n" + circuit + "\n" + "\n".join(sources)
                + "\n.control\noption numdgt=14\nop\nprint v(xdut.v1)\nprint v(out)\n.endc\n.end\n")
        found = values(ngspice(args.out, name, text), r"^v\((\S+)\) = (\S+)", "response")
        return found["xdut.v1"], found["out"]

    v1_base, out_base = response(lambda j, instance: False)

    def shifts(v1, out):
        a1 = macro.A1_WEIGHT * (v1 - v1_base)
        whole = (out - out_base) / macro.GAIN
        return whole, a1, whole + a1

    print("| Devices | Macro (uV) | A1 (uV) | A2 (uV) |")
    print("|---|---|---|---|")
    for label, pick in (("all", lambda j, instance: True), ("xa1", lambda j, instance: instance == "xa1"),
                        ("xa2", lambda j, instance: instance == "xa2"), ("xbias", lambda j, instance: instance == "xbias"),
                        ("xhold", lambda j, instance: instance == "xhold")):
        whole, a1, a2 = shifts(*response(pick))
        print(f"| {label} | {1e6 * whole:+.3f} | {1e6 * a1:+.3f} | {1e6 * a2:+.3f} |")

    # LARGEST GROUPS of the op-amps, each alone, into its own op-amp's figure
    if args.breakdown:
        rows = []
        for j, (instance, terminals, current) in enumerate(rectified):
            if instance not in ("xa1", "xa2"):
                continue
            _, a1, a2 = shifts(*response(lambda k, _, j=j: k == j, "one.sp"))
            rows.append((abs(a1 if instance == "xa1" else a2), instance, terminals, current, a1 if instance == "xa1" else a2))
        print("\n| Op-amp | Drain, gate, source, body | Rectified current (nA) | Own shift (uV) |")
        print("|---|---|---|---|")
        for _, instance, terminals, current, share in sorted(rows, reverse=True)[:args.breakdown]:
            print(f"| {instance} | {' '.join(terminals)} | {1e9 * current:+.4f} | {1e6 * share:+.3f} |")


if __name__ == "__main__":
    try:
        main()
    except (OSError, StudyError, ModelError, ValueError) as error:
        print(f"second_order: error: {error}", file=sys.stderr)
        raise SystemExit(1)

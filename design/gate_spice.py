"""Type a synthesised gate netlist out as a SPICE subcircuit of the kit's standard cells."""

import argparse
import os
import re
import sys
from pathlib import Path

GROUND_PINS = ("VGND", "VNB")
SUPPLY_PINS = ("VPB", "VPWR")
POWER_PINS = GROUND_PINS + SUPPLY_PINS
SUPPLIES = ("VDD", "VSS")

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
MODULE = re.compile(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.S)
DECLARATION = re.compile(rf"^\s*(input|output|inout|wire)\b\s*(\[[^\]]*\])?\s*(.*)$", re.S)
INSTANCE = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)\s*$", re.S)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")
NET = re.compile(rf"^{IDENTIFIER}$")


class GateError(Exception):
    pass


def read_cells(path):
    """Port order of every .subckt in a SPICE file, with '+' continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise GateError(f"no cell library at {path}")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise GateError(f"{path}: a .subckt line without a name")
            ports = [word for word in words[2:] if "=" not in word]
            cells[words[1]] = ports
    if not cells:
        raise GateError(f"{path} holds no .subckt")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_name(text, where):
    """The net of one connection, refusing constants, buses and expressions."""
    text = text.strip()
    if re.match(r"^\d*'[sS]?[bBhHdDoO]", text) or re.match(r"^\d+$", text):
        raise GateError(f"{where} is tied to the constant {text}; map constants to tie cells (sky130_fd_sc_hd__conb_1) in synthesis")
    if not NET.match(text):
        raise GateError(f"{where} is connected to '{text}', which is not a single net (split buses in synthesis)")
    return text[1:] if text.startswith("\\") else text


def read_netlist(text):
    """Module name, ports with directions, and instances (cell, name, {pin: net}) of a flat gate netlist."""
    text = strip_comments(text)
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise GateError(f"expected one module in the gate netlist, found {len(modules)}")
    name, header, body = modules[0]
    order = [net_name(port, f"port list of {name}") for port in header.split(",") if port.strip()]
    directions = {}
    instances = []
    for statement in body.split(";"):
        if not statement.strip():
            continue
        declaration = DECLARATION.match(statement)
        if declaration:
            kind, width, names = declaration.groups()
            if width:
                raise GateError(f"bus {kind} {width} {names.strip()}: split buses in synthesis")
            for item in names.split(","):
                net = net_name(item, f"{kind} declaration")
                if kind != "wire":
                    directions[net] = kind
            continue
        if statement.strip().startswith("assign"):
            raise GateError(f"'{' '.join(statement.split())}': an assign joins two nets; insert buffers in synthesis")
        instance = INSTANCE.match(statement)
        if not instance:
            raise GateError(f"cannot read the statement '{' '.join(statement.split())[:80]}'")
        cell, label, body_text = instance.groups()
        label = label[1:] if label.startswith("\\") else label
        pins = {}
        for pin, net in CONNECTION.findall(body_text):
            if pin in pins:
                raise GateError(f"instance {label} connects pin {pin} twice")
            pins[pin] = net_name(net, f"pin {pin} of instance {label}") if net.strip() else None
        leftover = CONNECTION.sub("", body_text).replace(",", "").strip()
        if leftover:
            raise GateError(f"instance {label} has connections by position or expressions ('{leftover[:40]}')")
        instances.append((cell, label, pins))
    for port in order:
        if port not in directions:
            raise GateError(f"port {port} of {name} has no direction")
        if directions[port] == "inout":
            raise GateError(f"port {port} of {name} is an inout")
    return name, order, directions, instances


def spice_name(net):
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", net)
    return cleaned


def type_out(netlist_text, cells, source):
    """The SPICE text of the gate netlist, cell pins in the kit's .subckt order."""
    name, order, directions, instances = read_netlist(netlist_text)
    if not instances:
        raise GateError(f"module {name} has no cells")

    spice = {}
    for net in set(order) | {net for _, _, pins in instances for net in pins.values() if net}:
        typed = spice_name(net)
        if typed.upper() in SUPPLIES or typed in ("0", "gnd", "GND"):
            raise GateError(f"net {net} would be typed as {typed}, a supply of the subcircuit")
        spice[net] = typed
    typed_nets = {}
    for net, typed in spice.items():
        if typed in typed_nets:
            raise GateError(f"nets {typed_nets[typed]} and {net} would both be typed as {typed}")
        typed_nets[typed] = net

    drivers = {port: ["port"] for port in order if directions[port] == "input"}
    loads = {port: ["port"] for port in order if directions[port] == "output"}
    labels = set()
    lines = []
    for cell, label, pins in instances:
        if cell not in cells:
            raise GateError(f"instance {label} is a {cell}, which the cell library does not hold")
        ports = cells[cell]
        if any(pin not in ports for pin in POWER_PINS):
            raise GateError(f"{cell} in the cell library lacks one of {' '.join(POWER_PINS)}")
        unknown = [pin for pin in pins if pin not in ports]
        if unknown:
            raise GateError(f"instance {label} connects {', '.join(unknown)}, which {cell} does not have")
        powered = [pin for pin in pins if pin in POWER_PINS]
        if powered:
            raise GateError(f"instance {label} connects its power pin {powered[0]}; the supplies are typed here")
        instance = "X" + spice_name(label)
        if instance in labels:
            raise GateError(f"two instances would be typed as {instance}")
        labels.add(instance)

        # The kit orders each cell's pins as inputs, VGND VNB VPB VPWR, outputs
        last_power = max(ports.index(pin) for pin in POWER_PINS)
        nodes = []
        for position, pin in enumerate(ports):
            if pin in GROUND_PINS:
                nodes.append("VSS")
            elif pin in SUPPLY_PINS:
                nodes.append("VDD")
            elif pins.get(pin):
                nodes.append(spice[pins[pin]])
                side = drivers if position > last_power else loads
                side.setdefault(pins[pin], []).append(f"{label}.{pin}")
            elif position > last_power:
                nodes.append(f"{instance}_{pin}_open")
            else:
                raise GateError(f"input {pin} of instance {label} ({cell}) is left out")
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    for net, places in drivers.items():
        if len(places) > 1:
            raise GateError(f"net {net} has {len(places)} drivers: {', '.join(places)}")
    for net in loads:
        if net not in drivers:
            raise GateError(f"net {net} has no driver (it feeds {', '.join(loads[net])})")

    header = f".subckt {name} VDD VSS {' '.join(spice[port] for port in order)}"
    return "\n".join(
        [f"* Generated by design/gate_spice.py from {source}; do not edit", header, *lines, f".ends {name}", ""]
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="design/gate_spice.py", description=__doc__)
    parser.add_argument("netlist", help="gate netlist written by Yosys")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--cells", help=f"SPICE view of the standard cells (default $PDK_ROOT/{KIT_CELLS})")
    args = parser.parse_args(argv)
    try:
        cells_path = args.cells
        if cells_path is None:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise GateError("PDK_ROOT is not set; give --cells")
            cells_path = Path(root) / KIT_CELLS
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise GateError(f"no gate netlist at {netlist}")
        text = type_out(netlist.read_text(), read_cells(cells_path), args.netlist)
    except GateError as error:
        print(f"gate_spice: error: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

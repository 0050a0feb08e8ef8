#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "design" / "headroom.sp"
MARGIN_V = 0.05
FIELDS = ("vds", "vdsat", "vgs", "id")


def run_ngspice():
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        sys.exit(f"headroom: ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def parse_show(text):
    """Reads the column blocks of 'show m : ...' into {device: {field: value}}."""
    devices = {}
    names = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
            for name in names:
                devices.setdefault(name, {})
        elif words[0] in FIELDS and names:
            if len(words) != len(names) + 1:
                sys.exit(f"headroom: unparsed line: {line!r}")
            for name, value in zip(names, words[1:]):
                devices[name][words[0]] = float(value)
    if not devices:
        sys.exit("headroom: no device found in the ngspice output")
    for name, values in devices.items():
        missing = [field for field in FIELDS if field not in values]
        if missing:
            sys.exit(f"headroom: {name} lacks {', '.join(missing)}")
    return devices


def main():
    devices = parse_show(run_ngspice())
    rows = []
    for name, values in devices.items():
        margin = abs(values["vds"]) - abs(values["vdsat"])
        rows.append((margin, name, values))
    rows.sort()
    print("| Device | vds (V) | vdsat (V) | vgs (V) | id (uA) | vds - vdsat (mV) | |")
    print("|---|---|---|---|---|---|---|")
    for margin, name, values in rows:
        flag = "" if margin >= MARGIN_V else "below 50 mV"
        short = re.sub(r"\.m?sky130_fd_pr__\w+$", "", name).removeprefix("m.")
        print(f"| {short} | {values['vds']:.3f} | {values['vdsat']:.3f} | {values['vgs']:.3f} "
              f"| {1e6 * values['id']:.3f} | {1000 * margin:.0f} | {flag} |")
    short_count = sum(1 for margin, _, _ in rows if margin < MARGIN_V)
    print(f"\n{len(rows)} devices, {short_count} below {1000 * MARGIN_V:.0f} mV.")


if __name__ == "__main__":
    main()

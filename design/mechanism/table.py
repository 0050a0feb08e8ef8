"""Print the supply-rectification variant runs as a markdown table, from a manifest of their logs."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

FIGURES = ("a1_shift_mv", "a2_shift_mv", "dc_shift_mv")


class TableError(Exception):
    pass


def read_run(bench, corner, log):
    """The figures that one signoff sim call printed, or the reason there are none."""
    log, rc_file = Path(log), Path(f"{log}.rc")
    if not log.is_file() or not rc_file.is_file():
        return None, f"no log or exit status at {log}: the run did not finish"
    status = rc_file.read_text().strip()
    lines = log.read_text(errors="replace").splitlines()
    record = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$")
    figures = {}
    for line in lines:
        match = record.match(line)
        if match:
            for part in match.group(1).split(", "):
                name, _, value = part.partition("=")
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    pass
    last = next((line for line in reversed(lines) if line.strip()), "no output")
    if status != "0":
        return None, f"signoff sim exited {status}: {last}"
    return figures, None


def read_ripple(path):
    """OUT's and V1's ripple, mV peak, as ripple.py printed them, or the reason there are none."""
    path, rc_file = Path(path), Path(f"{path}.rc")
    if not path.is_file() or not rc_file.is_file():
        return None, f"no ripple figures at {path}"
    lines = path.read_text(errors="replace").splitlines()
    if rc_file.read_text().strip() != "0":
        return None, f"ripple.py failed: {lines[-1] if lines else 'no output'}"
    figures = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            pass
    return figures, None


def tree_state():
    def git(*words):
        return subprocess.run(["git", *words], capture_output=True, text=True, check=True).stdout.strip()
    try:
        commit = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain")
    except (OSError, subprocess.CalledProcessError) as error:
        raise TableError(f"cannot read the git state: {error}")
    return f"commit {commit}" + (", with uncommitted changes in the working tree" if changed else ", clean")


def microvolts(value):
    return f"{1e3 * value:+.2f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("manifest", help="lines of KIND VARIANT CORNER LOG RIPPLE, tab-separated, KIND emi or tail")
    parser.add_argument("--command", required=True)
    parser.add_argument("--seconds", type=float)
    args = parser.parse_args()

    runs = []
    for number, line in enumerate(Path(args.manifest).read_text().splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != 5 or fields[0] not in ("emi", "tail"):
            raise TableError(f"{args.manifest}:{number}: cannot read '{line}'")
        runs.append(fields)

    failures = []

    def failed(text):
        failures.append(text)
        return f"FAIL ({len(failures)})"

    out = ["# Supply rectification by variant", "",
           f"Made by `{args.command}` on {tree_state()}, every cell from its schematic."
           + (f" Wall time {args.seconds:.0f} s." if args.seconds is not None else ""),
           "Each figure is from the emi bench on that variant's cells at that corner "
           "(`signoff sim design/mechanism.toml emi --corner CORNER --schematic -D variant=VARIANT`, "
           "with VARIANT ideal_tail.CORNER for the ideal tail), "
           "whose log is named in the row. The ripple columns are the 13.56 MHz component, peak, over the "
           "emi measurement's end window (design/mechanism/ripple.py on the same run's waveform).", "",
           "## Input-referred DC shift (uV)", "",
           "| Variant | Corner | A1 | A2 | Macro | OUT ripple (mV) | V1 ripple (mV) | Log |",
           "|---|---|---|---|---|---|---|---|"]
    for kind, variant, corner, log, ripple in runs:
        if kind != "emi":
            continue
        figures, problem = read_run("emi", corner, log)
        cells = []
        for name in FIGURES:
            if problem:
                cells.append(failed(f"{variant} at {corner}: {problem}") if not cells else cells[0])
            elif name in figures and math.isfinite(figures[name]):
                cells.append(microvolts(figures[name]))
            else:
                cells.append(failed(f"{variant} at {corner}: printed no {name} ({log})"))
        ripples, ripple_problem = read_ripple(ripple)
        for name in ("out_ripple_mv", "v1_ripple_mv"):
            if problem:
                cells.append(cells[0])
            elif ripple_problem:
                cells.append(failed(f"{variant} at {corner}: {ripple_problem}"))
            elif name in ripples:
                cells.append(f"{ripples[name]:.2f}")
            else:
                cells.append(failed(f"{variant} at {corner}: no {name} in {ripple}"))
        out.append(f"| {variant} | {corner} | " + " | ".join(cells) + f" | {log} |")

    tails = [run for run in runs if run[0] == "tail"]
    if tails:
        out += ["", "## XM5 operating current for the ideal tail (uA)", "",
                "From the tail bench on the baseline cells (`signoff sim design/mechanism.toml tail --corner CORNER "
                "--schematic -D variant=baseline`).", "",
                "| Corner | A1 | A2 | Log |", "|---|---|---|---|"]
        for _, variant, corner, log, _ in tails:
            figures, problem = read_run("tail", corner, log)
            cells = []
            for name in ("tail_a1", "tail_a2"):
                if problem:
                    cells.append(failed(f"tail at {corner}: {problem}") if not cells else cells[0])
                elif name in figures:
                    cells.append(f"{1e6 * figures[name]:.4g}")
                else:
                    cells.append(failed(f"tail at {corner}: printed no {name} ({log})"))
            out.append(f"| {corner} | " + " | ".join(cells) + f" | {log} |")

    if failures:
        out += ["", "## Failures", ""] + [f"{number}. {text}" for number, text in enumerate(failures, 1)]
    print("\n".join(out))
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        raise SystemExit(main())
    except (OSError, TableError) as error:
        print(f"table: error: {error}", file=sys.stderr)
        raise SystemExit(2)

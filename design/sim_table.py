"""Collect what signoff sim printed into markdown tables, one a section of a manifest."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

RECORD = re.compile(r"^(?P<bench>\S+) (?P<corner>[^\s:]+)(?P<setting>(?: [^:]+)?): (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>.+)$")
SPREAD = re.compile(r"^(?P<low>[-+.\deE]+)\.\.(?P<high>[-+.\deE]+)\(sigma (?P<sigma>[-+.\deE]+)\)$")
ROW = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+?)(?: on the \w+(?: \w+)?)?: (?P<detail>.*)$")
POST_FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)$")


class TableError(Exception):
    pass


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def parse_figures(rest):
    """Figures of one record as name: text, or None if the record is not a list of figures."""
    figures = {}
    for part in rest.split(", "):
        match = FIGURE.match(part.strip())
        if not match:
            return None
        value = match.group("value")
        spread = SPREAD.match(value)
        if spread:
            if not all(is_number(spread.group(key)) for key in ("low", "high", "sigma")):
                return None
            value = f"{spread.group('low')} to {spread.group('high')} (sigma {spread.group('sigma')})"
        elif not is_number(value):
            return None
        figures[match.group("name")] = value
    return figures or None


class Run:
    """One signoff sim call: its records, row verdicts and exit status."""

    def __init__(self, label, column, log):
        self.label, self.column, self.log = label, column, Path(log)
        self.records = []          # (setting, figures or None, message)
        self.rows = []             # (row, status)
        self.problems = []
        rc_file = Path(f"{log}.rc")
        if not self.log.is_file() or not rc_file.is_file():
            self.problems.append(f"no log or exit status in {self.log}: the run did not finish")
            self.rc = None
            return
        text = rc_file.read_text().strip()
        if not text.lstrip("-").isdigit():
            self.problems.append(f"garbled exit status '{text}' in {rc_file}")
            self.rc = None
        else:
            self.rc = int(text)
        for line in self.log.read_text(errors="replace").splitlines():
            row = ROW.match(line)
            if row:
                self.rows.append((row.group("row"), row.group("status")))
                continue
            record = RECORD.match(line)
            if record and record.group("bench") == label:
                setting = record.group("setting").strip()
                figures = parse_figures(record.group("rest"))
                message = None if figures else record.group("rest").strip()
                if record.group("corner") != column:
                    figures, message = None, f"printed for corner {record.group('corner')}, not {column}"
                self.records.append((setting, figures, message))
        if not self.records:
            self.problems.append(f"signoff sim printed no figure (exit {self.rc}); see {self.log}")
        elif self.rc not in (0, None) and all(figures for _, figures, _ in self.records) \
                and not any(status.startswith("missed") for _, status in self.rows):
            last = [line for line in self.log.read_text(errors="replace").splitlines() if line.strip()]
            self.problems.append(f"signoff sim exited {self.rc}: {last[-1] if last else 'no output'}")


class Table:
    def __init__(self, title):
        self.title = title
        self.runs = []
        self.samples = []
        self.compares = []
        self.missing = []

    def columns(self):
        seen = []
        for run in self.runs:
            if run.column not in seen:
                seen.append(run.column)
        return seen


def read_manifest(path):
    tables = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split("\t")
        kind = fields[0]
        if kind == "table" and len(fields) == 2:
            tables.append(Table(fields[1]))
        elif not tables:
            raise TableError(f"{path}:{number}: a table line must come first")
        elif kind == "run" and len(fields) == 4:
            tables[-1].runs.append(Run(*fields[1:]))
        elif kind == "samples" and len(fields) == 3:
            tables[-1].samples.append((fields[1], Path(fields[2])))
        elif kind == "missing" and len(fields) == 3:
            tables[-1].missing.append((fields[1], fields[2]))
        elif kind == "compare" and len(fields) == 6 and fields[5] in ("percent", "db"):
            tables[-1].compares.append(tuple(fields[1:]))
        else:
            raise TableError(f"{path}:{number}: cannot read '{line}'")
    return tables


class Notes:
    def __init__(self):
        self.items = []

    def add(self, text):
        self.items.append(text)
        return f"FAIL ({len(self.items)})"


def figure_table(table, notes):
    columns = table.columns()
    rows = {}                      # (label, setting, figure) -> {column: text}
    order = []
    cases = {(run.label, run.column) for run in table.runs}

    def cell(key, column, text):
        if key not in rows:
            rows[key] = {}
            order.append(key)
        rows[key][column] = text

    for run in table.runs:
        for problem in run.problems:
            cell((run.label, "", "(run)"), run.column, notes.add(f"{run.label} at {run.column}: {problem}"))
        for setting, figures, message in run.records:
            if figures:
                for name, value in figures.items():
                    cell((run.label, setting, name), run.column, value)
            else:
                where = f"{run.label} {setting} at {run.column}".replace("  ", " ")
                cell((run.label, setting, "(run)"), run.column, notes.add(f"{where}: {message}"))

    # a figure that one column printed and another, which ran the same case, did not
    def failure(label, setting, column):
        return rows.get((label, setting, "(run)"), {}).get(column) or rows.get((label, "", "(run)"), {}).get(column)

    for key in order:
        label, setting, name = key
        if name == "(run)":
            continue
        for column in columns:
            if column not in rows[key] and (label, column) in cases:
                rows[key][column] = failure(label, setting, column) or notes.add(
                    f"{label} {setting} at {column}: printed no {name}".replace("  ", " "))

    # a failed run shows in its own line only where no figure line carries it
    shown = []
    for key in order:
        label, setting, name = key
        if name != "(run)":
            shown.append(key)
        elif not any(other[0] == label and other[2] != "(run)" and (other[1] == setting or not setting)
                     for other in order):
            shown.append(key)

    lines = ["| Case | Figure | " + " | ".join(columns) + " |", "|---|---|" + "---|" * len(columns)]
    for key in shown:
        label, setting, name = key
        case = f"{label} {setting}".strip()
        texts = []
        for column in columns:
            if column in rows[key]:
                texts.append(rows[key][column])
            elif (label, column) not in cases:
                texts.append("n/a")
            else:
                texts.append(failure(label, setting, column) or notes.add(f"{case} at {column}: no figure"))
        lines.append(f"| {case} | {name} | " + " | ".join(texts) + " |")
    return lines, rows


def row_table(table):
    columns = table.columns()
    verdicts = {}
    order = []
    for run in table.runs:
        for row, status in run.rows:
            if row not in verdicts:
                verdicts[row] = {}
                order.append(row)
            verdicts[row][run.column] = status
    if not order:
        return []
    lines = ["| Row | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
    for row in order:
        lines.append(f"| {row} | " + " | ".join(verdicts[row].get(column, "not judged") for column in columns) + " |")
    return lines


def sample_table(label, folder, notes):
    files = sorted(folder.glob("*.post.log"), key=lambda path: [int(part) if part.isdigit() else part
                                                                  for part in re.split(r"(\d+)", path.name)])
    if not files:
        return [f"{label}: " + notes.add(f"{label}: no sample figures in {folder}")], 1
    names, samples, failed = [], [], 0
    for path in files:
        figures = {}
        for line in path.read_text(errors="replace").splitlines():
            match = POST_FIGURE.match(line.strip())
            if match:
                figures[match.group("name")] = match.group("value") if is_number(match.group("value")) else None
        for name in figures:
            if name not in names:
                names.append(name)
        samples.append((path.name.removesuffix(".post.log"), figures))
    if not names:
        return [f"{label}: " + notes.add(f"{label}: no sample figures in {folder}")], 1
    lines = ["| Sample | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for sample, figures in samples:
        texts = []
        for name in names:
            value = figures.get(name)
            if value is None:
                failed += 1
                value = notes.add(f"{label} {sample}: {name} missing or garbled")
            texts.append(value)
        lines.append(f"| {sample} | " + " | ".join(texts) + " |")
    return lines, failed


def compare_lines(table, rows, notes):
    lines = []
    for label, name, base, other, kind in table.compares:
        texts = []
        for column in table.columns():
            first = rows.get((label, base, name), {}).get(column)
            second = rows.get((label, other, name), {}).get(column)
            if not (first and second and is_number(first) and is_number(second)) or float(first) == 0:
                texts.append(notes.add(f"{label} {name} at {column}: no figures to compare {other} with {base}"))
            elif kind == "percent":
                texts.append(f"{100 * (float(second) / float(first) - 1):+.1f} %")
            elif float(second) == 0 or float(first) * float(second) < 0:
                texts.append(f"sign or zero ({first} and {second})")
            else:
                texts.append(f"{20 * math.log10(abs(float(first) / float(second))):.2f} dB")
        unit = "change" if kind == "percent" else "below"
        lines.append(f"| {label} {other} against {base} | {name}, {unit} | " + " | ".join(texts) + " |")
    return lines


def tree_state():
    def git(*words):
        return subprocess.run(["git", *words], capture_output=True, text=True, check=True).stdout.rstrip("\n")
    try:
        commit = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--", "cells", "benches", "measure", "design").splitlines()
    except (OSError, subprocess.CalledProcessError) as error:
        raise TableError(f"cannot read the git state: {error}")
    if not changed:
        return f"commit {commit}, clean"
    paths = ", ".join(line[3:] for line in changed)
    return f"commit {commit} with working-tree changes in {paths}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("manifest")
    parser.add_argument("--title", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--seconds", type=float)
    args = parser.parse_args()

    tables = read_manifest(args.manifest)
    notes = Notes()
    out = [f"# {args.title}", "",
           f"Made by `{args.command}` on {tree_state()}. The op-amps are the extracted layouts of build/gds/ncff_opamp.gds (A1) and build/gds/ncff_opamp_b7.gds (A2); the bias, rnet and out_hold are schematic."]
    if args.seconds is not None:
        out[-1] += f" Wall time {args.seconds:.0f} s."
    bad = 0
    for table in tables:
        out += ["", f"## {table.title}", ""]
        if table.runs:
            lines, rows = figure_table(table, notes)
            lines += compare_lines(table, rows, notes)
            for label, reason in table.missing:
                failed = notes.add(f"{label}: not run, {reason}")
                lines.append(f"| {label} | not run | " + " | ".join(failed for _ in table.columns()) + " |")
            out += lines
            verdicts = row_table(table)
            if verdicts:
                out += ["", "Rows as signoff sim judged them:", ""] + verdicts
            bad += sum(1 for run in table.runs if run.rc != 0 or run.problems)
            bad += sum(1 for run in table.runs for _, status in run.rows if not status.startswith("met"))
        for label, folder in table.samples:
            lines, failed = sample_table(label, folder, notes)
            out += ["", f"Each sample of {label}:", ""] + lines
            bad += failed
    if notes.items:
        out += ["", "## Failures", ""] + [f"{number}. {text}" for number, text in enumerate(notes.items, 1)]
        bad += len(notes.items)
    print("\n".join(out))
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        raise SystemExit(main())
    except (OSError, TableError) as error:
        print(f"sim_table: error: {error}", file=sys.stderr)
        raise SystemExit(2)

"""Decks around the sign-off netlist, ngspice runs and the values that they print."""
import dataclasses
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]#:-]*)\s*=\s*(\S+)\s*$")


class ModelError(Exception):
    pass


@dataclass
class Context:
    """Where a model run works and what it simulates: the corner's header and the blocks' netlist."""
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temp: float
    vref: float

    @classmethod
    def from_env(cls, environ=None):
        env = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                     "SIGNOFF_TEMP", "SIGNOFF_VREF") if not env.get(name, "").strip()]
        if missing:
            raise ModelError("not run by signoff: " + ", ".join(missing) + " not set")
        context = cls(header=Path(env["SIGNOFF_HEADER"]), netlist=Path(env["SIGNOFF_NETLIST"]),
                      folder=Path(env["SIGNOFF_DIR"]), corner=env.get("SIGNOFF_CORNER", "").strip() or "?",
                      vdd=number(env["SIGNOFF_VDD"], "SIGNOFF_VDD"), temp=number(env["SIGNOFF_TEMP"], "SIGNOFF_TEMP"),
                      vref=number(env["SIGNOFF_VREF"], "SIGNOFF_VREF"))
        for path in (context.header, context.netlist):
            if not path.is_file():
                raise ModelError(f"{path} does not exist")
        if not context.folder.is_dir():
            raise ModelError(f"run folder {context.folder} does not exist")
        return context

    def compose(self, title, text):
        """A deck: the corner's header, the blocks' netlist, the macro's top level, then text as it is."""
        if "\n" in title:
            raise ModelError("a deck title is one line")
        return "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'cells' / 'leeshift.spice'}",
            text.rstrip(),
            "",
        ])

    def deck(self, title, body, control):
        """A deck of the body with its own control block."""
        return self.compose(title, "\n".join([body.rstrip(), ".control", "set numdgt=15", control.rstrip(),
                                               ".endc", ".end"]))

    def within(self, folder):
        """The same corner and netlist, working in another folder."""
        return dataclasses.replace(self, folder=Path(folder))

    def run(self, name, deck):
        """Run one deck in the run folder; return what ngspice printed, or fail on any ngspice error."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        return run_ngspice(path)


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ModelError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{what}: '{text}' is not finite")
    return value


ERRORS = re.compile(r"^\s*(error|.*\berror\b:|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix"
                    r"|.*no such vector|.*is not available|.*could not find)", re.IGNORECASE)


def run_ngspice(path):
    run_parallel([path])
    return Path(path).with_suffix(".log").read_text()


def run_parallel(paths):
    """Run decks side by side, one ngspice thread each; after all have ended, fail if any failed."""
    processes = []
    for path in map(Path, paths):
        with open(path.with_suffix(".log"), "w") as log:
            try:
                processes.append((path, subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=log,
                                                         stderr=subprocess.STDOUT)))
            except FileNotFoundError:
                raise ModelError("ngspice is not on PATH") from None
    failures = []
    for path, process in processes:
        process.wait()
        log = path.with_suffix(".log")
        bad = [line for line in log.read_text(errors="replace").splitlines() if ERRORS.match(line)]
        if process.returncode != 0 or bad:
            reason = bad[0].strip() if bad else f"exit status {process.returncode}"
            failures.append(f"ngspice failed on {path.name}: {reason} (log in {log})")
    if failures:
        raise ModelError("; ".join(failures))


def printed(log, names, what="ngspice output"):
    """The values printed as 'name = value' for each of names; a name missing or printed twice fails."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).lower() in names:
            key = match.group(1).lower()
            if key in found:
                raise ModelError(f"{what}: {key} printed twice")
            found[key] = number(match.group(2), f"{what}: {key}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{what}: no value for " + ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else ""))
    return found

import argparse
import re
import sys
from pathlib import Path

from measure import chop, cli
from measure.waveform import MeasureError
from model.spice import ROOT, Context, ModelError

CLK_PERIOD = 1 / 13.56e6
HALF = 64                      # CLK cycles a half period, DIV low

# CLOCK BLOCK VIEWS
COSIM = "benches/chop/chop_clock_cosim.inc"
TRANSISTORS = "build/chop/chop_clock.spice"
TRANSISTOR_CORNERS = ("tt",)

# Longest time step. With 50 ns the step taken at a CLK edge after a quiet stretch corrupted the counter's flops on
# transistors (halves of 42 and 62 cycles at tt); 5 ns kept every half at 64 cycles.
MAX_STEP = {TRANSISTORS: 5e-9, COSIM: 50e-9}

# FUNCTION SCHEDULE, CLK rising edges counted from time 0
# PD falls about 10 ns after edge 27, so the clock gate passes edge 28 first and the first PHASE edge comes
# 97 edges later. D(0) is the pair from that edge, D(vid) the pair from the edge that ends it. vid steps a
# quarter cycle after that edge, clear of the CLK fall, where coinciding breakpoints stalled the time step.
RELEASE = 2e-6
FIRST_EDGE = 125
STEP_EDGE = FIRST_EDGE + 2 * HALF
LAST_EDGE = STEP_EDGE + 2 * HALF

INCLUDE = re.compile(r"^\s*\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$", re.IGNORECASE)
SIM_ARGS = re.compile(r'sim_args=\["([^"]+)"\]')
BEHAVIOUR = "ngspice behaviour:"
TRANSIENT = re.compile(r"^\s*Transient (analysis time|timepoints)\s*=\s*(\S+)", re.MULTILINE)


# DECK

def logic_view(corner):
    return TRANSISTORS if corner in TRANSISTOR_CORNERS else COSIM


def expand(path, corner, seen=()):
    """A file's text with every .include inlined and $ROOT replaced, relative paths taken from the project's
    root; the co-simulation view of the clock block gives way to the corner's own view."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        name = match.group(1).replace("$ROOT/", "")
        if name == COSIM:
            name = logic_view(corner)
        included = Path(name) if Path(name).is_absolute() else ROOT / name
        if not included.is_file():
            hint = " (make logic builds it)" if name.startswith("build/chop/") else ""
            raise ModelError(f"{path.name} includes {name}, which does not exist{hint}")
        if included in seen:
            raise ModelError(f"{included} includes itself")
        lines.append(f"* {name}")
        lines.append(expand(included, corner, (*seen, included)))
    return "\n".join(lines)


def link_cosim(text, folder):
    """Link each compiled co-simulation into the run folder and point the deck at the link."""
    def replace(match):
        compiled = Path(match.group(1))
        if not compiled.is_file():
            raise ModelError(f"the co-simulation {compiled} does not exist (make logic builds it)")
        link = folder / compiled.name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(compiled)
        return f'sim_args=["./{compiled.name}"]'
    return SIM_ARGS.sub(replace, text)


def compose(context, bench, parameters):
    """The bench's deck with the corner's header and netlist after its title, then the bench's parameters."""
    path = ROOT / "benches" / "chop" / f"{bench}.sp"
    if not path.is_file():
        raise ModelError(f"no deck {path}")
    title, _, body = expand(path, context.corner).partition("\n")
    if body.count(".control") != 1:
        raise ModelError(f"{path.name} must hold one .control block")
    # ngspice reports an unset variable as an error, so a run without the sign-off's ngbehavior fails
    body = body.replace(".control", f'.control\necho "{BEHAVIOUR} $ngbehavior"', 1)
    values = " ".join(f"{name}={value:.12g}" for name, value in parameters.items())
    deck = "\n".join([title, f".include {context.header}", f".include {context.netlist}", f".param {values}", body, ""])
    return link_cosim(deck, context.folder)


def check_log(log):
    behaviour = [line.split(BEHAVIOUR, 1)[1].strip() for line in log.splitlines() if line.startswith(BEHAVIOUR)]
    if behaviour != ["hsa"]:
        found = behaviour[0] if behaviour else "nothing"
        raise ModelError(f"ngspice ran with ngbehavior {found}, not hsa, which the extracted cells need")
    return {name: value for name, value in TRANSIENT.findall(log)}


# BENCHES

def cycle(edges):
    return edges * CLK_PERIOD


def function(context):
    vid = cli.number(None, "--vid", "SIGNOFF_VID")
    if vid == 0:
        raise MeasureError("SIGNOFF_VID must not be zero, the chord gain divides by it")
    parameters = {"release": RELEASE, "vid_step": cycle(STEP_EDGE + 0.25), "tstop": cycle(LAST_EDGE + 0.5),
                  "tmax": MAX_STEP[logic_view(context.corner)]}
    log = context.run("function", compose(context, "function", parameters))
    transient = check_log(log)

    # the spans share the PHASE edge at which vid steps
    zero = f"{RELEASE!r}:{cycle(STEP_EDGE + 0.25)!r}"
    signal = f"{cycle(STEP_EDGE - 0.25)!r}:{parameters['tstop']!r}"
    figures = chop.measure(["function", "--dir", str(context.folder), "--zero", zero, "--signal", signal,
                            "--vid", repr(vid), "--vdd", repr(context.vdd), "--half", str(HALF)])
    return figures, transient


BENCHES = {"function": function}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.chop_run",
                                     description="Command benches of the chopped macro: write the deck, run it, measure.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        context = Context.from_env()
        figures, transient = BENCHES[args.bench](context)
        cli.report(figures)
    except (ModelError, MeasureError, OSError) as error:
        print(f"measure.chop_run: error: {error}", file=sys.stderr)
        return 1
    view = "transistors" if logic_view(context.corner) == TRANSISTORS else "co-simulation"
    points = transient.get("timepoints", "?")
    seconds = transient.get("analysis time", "?")
    print(f"clock block as {view}, {points} time points, {seconds} s of transient analysis")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

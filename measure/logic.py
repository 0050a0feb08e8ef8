import os
import re
import shutil
import subprocess
from pathlib import Path

from measure import cli
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "chop_clock.sv"
BENCHES = ROOT / "benches" / "chop" / "logic"
BENCH_NAMES = ("chop_clock_tb", "chop_clock_reset_tb")
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# The kit's cell models: functional views, with a unit delay on flops and latches to avoid races
KIT_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")

SUMMARY = re.compile(r"^SUMMARY checks=(\d+) failures=(\d+) unknowns=(\d+)$")
TIMEOUT = 600


def parse_summary(text, bench):
    """Checks, failures and unknowns from the one summary line that a bench prints at its end."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("SUMMARY")]
    if not lines:
        raise MeasureError(f"{bench} printed no summary line, so it did not finish")
    if len(lines) > 1:
        raise MeasureError(f"{bench} printed {len(lines)} summary lines")
    match = SUMMARY.match(lines[0])
    if not match:
        raise MeasureError(f"{bench}: garbled summary line '{lines[0]}'")
    checks, failures, unknowns = (int(group) for group in match.groups())
    if checks == 0:
        raise MeasureError(f"{bench} made no checks")
    return checks, failures, unknowns


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not on the PATH, so the logic benches cannot run")
    return path


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(root) / KIT_VERILOG
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise MeasureError(f"no kit cell models at {model}")
    return models


def run(command, folder, what):
    try:
        process = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{what} ran for more than {TIMEOUT} s") from None
    if process.returncode != 0:
        tail = "\n".join((process.stderr or process.stdout).strip().splitlines()[-5:])
        raise MeasureError(f"{what} failed with status {process.returncode}:\n{tail}")
    return process.stdout


def run_bench(name, design, folder, iverilog, vvp, models):
    source = BENCHES / f"{name}.sv"
    if not source.is_file():
        raise MeasureError(f"no bench at {source}")
    compiled = folder / f"{name}.vvp"
    command = [iverilog, "-g2012", *KIT_DEFINES, "-o", str(compiled), *map(str, models), str(design), str(source)]
    run(command, folder, f"compiling {name}")
    output = run([vvp, "-n", str(compiled)], folder, f"running {name}")
    (folder / f"{name}.log").write_text(output)
    return parse_summary(output, name)


def measure(argv=None):
    parser = cli.parser("logic", "Icarus benches of chop_clock: failures and unknown outputs.")
    parser.add_argument("--design", default=str(DESIGN), help="SystemVerilog of chop_clock (default rtl/chop_clock.sv)")
    args = cli.parse(parser, argv)

    folder = cli.run_dir(args).resolve()
    design = Path(args.design).resolve()
    if not design.is_file():
        raise MeasureError(f"no design at {design}")
    iverilog, vvp = tool("iverilog"), tool("vvp")
    models = kit_models()

    failures = unknowns = 0
    for name in BENCH_NAMES:
        _, bench_failures, bench_unknowns = run_bench(name, design, folder, iverilog, vvp, models)
        failures += bench_failures
        unknowns += bench_unknowns
    return [("failures", failures), ("unknowns", unknowns)]


def main(argv=None):
    return cli.main(measure, "logic", argv)


if __name__ == "__main__":
    raise SystemExit(main())

import argparse
import math
import os
import re
import sys
from pathlib import Path

from measure.waveform import MeasureError, parse_number

NEGATIVE = re.compile(r"^-\.?\d")


def parser(prog, description):
    result = argparse.ArgumentParser(prog=f"python3 -m measure.{prog}", description=description)
    result.add_argument("--dir", help="run folder holding the waveforms (default from SIGNOFF_DIR)")
    return result


def parse(parser, argv):
    """Parse options, letting an option take a negative value such as --vstep -50m."""
    argv = list(sys.argv[1:] if argv is None else argv)
    joined = []
    for token in argv:
        if joined and joined[-1].startswith("--") and "=" not in joined[-1] and NEGATIVE.match(token):
            joined[-1] += "=" + token
        else:
            joined.append(token)
    return parser.parse_args(joined)


def run_dir(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def option(value, flag, variable=None):
    """An option's text, falling back on its environment variable."""
    if value is None and variable:
        value = os.environ.get(variable)
    if value is None or str(value).strip() == "":
        source = f" or set {variable}" if variable else ""
        raise MeasureError(f"no value for {flag}: give {flag}{source}")
    return value


def optional(value, variable):
    """An option's text or its environment variable's, None if neither is set."""
    if value is None:
        value = os.environ.get(variable, "")
    return value.strip() or None


def number(value, flag, variable=None):
    return parse_number(option(value, flag, variable), flag)


def report(figures):
    """Print every figure, or none if any of them is not finite."""
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(measure, prog, argv=None):
    try:
        report(measure(argv))
    except MeasureError as error:
        print(f"measure.{prog}: error: {error}", file=sys.stderr)
        return 1
    return 0

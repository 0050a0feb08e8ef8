"""Sweeps of the model over the interferer's frequency and amplitude, with transistor points beside them."""
import argparse
import csv
import math
import sys

import numpy as np

from model import macro, shift
from model.bench import CARRIER_HZ, PEAK, parameters
from model.spice import Context, ModelError
from measure.waveform import parse_number

FREQUENCY_SWEEP = "dec 10 1meg 1g"
AMPLITUDES = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0]
CURVE_HEADER = ["corner", "freq_hz", "amp_v", "model_mv", "a1_model_mv", "a2_model_mv", "out_ripple_mv",
                "vdd_ripple_mv"]
POINT_HEADER = ["corner", "freq_hz", "amp_v", "transistor_mv", "a1_mv", "a2_mv", "status"]

# Transistor points at tt: carrier, largest time step and peak on the pin (V).
# The step keeps about 50 points a period, as the emi bench does at 13.56 MHz.
FREQUENCY_POINTS = [("1meg", "1.5n", PEAK), ("13.56meg", "1.5n", PEAK), ("100meg", "0.2n", PEAK)]
AMPLITUDE_POINTS = [("13.56meg", "1.5n", peak) for peak in (0.1, 0.4, 1.0)]


def curve(context, sweep):
    """Model terms at 200 mV peak on the pin over the sweep: frequency, a1, a2, macro, OUT and pin ripple."""
    _, frequency, opamps = parameters(context, sweep)
    probed, phasors = macro.probe(context, sweep, PEAK)
    if len(frequency) != len(probed) or not np.allclose(frequency, probed, rtol=1e-9):
        raise ModelError("the block and probe runs are not at the same frequencies")
    terms = shift.opamp_terms(opamps, phasors)
    return (frequency, terms["a1"].shift, terms["a2"].shift, shift.macro(terms),
            np.abs(phasors["a2"]["out"]), np.abs(phasors["a1"]["vdd"]))


def curve_rows(corner, frequency, a1, a2, total, out, vdd, amplitudes=None):
    """One row a frequency at 200 mV, or one row an amplitude at the one frequency (second order, so as the square)."""
    rows = []
    if amplitudes is None:
        for index, hertz in enumerate(frequency):
            rows.append([corner, hertz, PEAK, 1e3 * total[index], 1e3 * a1[index], 1e3 * a2[index],
                         1e3 * out[index], 1e3 * vdd[index]])
        return rows
    if len(frequency) != 1:
        raise ModelError("an amplitude sweep takes one frequency")
    for amplitude in amplitudes:
        square, linear = (amplitude / PEAK) ** 2, amplitude / PEAK
        rows.append([corner, frequency[0], amplitude, 1e3 * total[0] * square, 1e3 * a1[0] * square,
                     1e3 * a2[0] * square, 1e3 * out[0] * linear, 1e3 * vdd[0] * linear])
    return rows


def point(context, text, step, peak):
    hertz = parse_number(text, "carrier")
    try:
        result = macro.transient_pair(context, text, peak, step)
    except ModelError as error:
        return [context.corner, hertz, peak, "", "", "", f"failed: {error}".replace(",", ";")]
    return [context.corner, hertz, peak, 1e3 * result.macro, 1e3 * result.a1, 1e3 * result.a2, "ok"]


def write(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweep")
    parser.add_argument("kind", choices=["frequency", "amplitude"])
    parser.add_argument("--points", action="store_true", help="also run the transient points (at tt)")
    args = parser.parse_args(argv)
    try:
        context = Context.from_env()
        if args.kind == "frequency":
            rows = curve_rows(context.corner, *curve(context, FREQUENCY_SWEEP))
            points = FREQUENCY_POINTS
        else:
            rows = curve_rows(context.corner, *curve(context, f"lin 1 {CARRIER_HZ:g} {CARRIER_HZ:g}"), AMPLITUDES)
            points = AMPLITUDE_POINTS
        write(context.folder / f"sweep_{args.kind}.csv", CURVE_HEADER, rows)
        results = []
        if args.points:
            for index, (text, step, peak) in enumerate(points):
                folder = context.folder / f"point_{index}"
                folder.mkdir(exist_ok=True)
                results.append(point(context.within(folder), text, step, peak))
            write(context.folder / f"points_{args.kind}.csv", POINT_HEADER, results)
    except ModelError as error:
        print(f"model.sweep: error: {error}", file=sys.stderr)
        return 1
    failed = [row for row in results if row[-1] != "ok"]
    for row in failed:
        print(f"transistor point at {row[1]:g} Hz and {row[2]:g} V {row[-1]}")
    print(f"curve_rows = {len(rows)}")
    print(f"points_failed = {len(failed)}")
    if any(not math.isfinite(row[3]) for row in rows):
        print("model.sweep: error: a model figure is not finite", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

"""Draw the datasheet's plots from the last sign-off run and the model's sweeps."""

import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.waveform import MeasureError, read_waveform  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
GAIN = 10
RELEASE = 10e-6              # PD release in benches/wake.sp, s
WAKE_STEPS = ("50m", "-50m")
CARRIER = 13.56e6
PEAK = 0.2                   # VDD ripple of the emi row, V peak
SHIFT_LIMIT = 10             # emi_dc_shift, mV
SIZE = (6.0, 4.0)            # inches at 100 dpi
COLOURS_IN_PNG = 64

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SWEEP_HEADER = ["corner", "freq_hz", "amp_v", "model_mv", "a1_model_mv", "a2_model_mv", "out_ripple_mv",
                "vdd_ripple_mv"]
POINTS_HEADER = ["corner", "freq_hz", "amp_v", "transistor_mv", "a1_mv", "a2_mv", "status"]


class PlotError(Exception):
    pass


# READERS

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise PlotError(f"{where}: '{text}' is not finite")
    return value


def read_csv(path, header):
    """Rows of a CSV file as dicts, after checking its header and the field count of every line."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path, newline="", encoding="utf-8") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != header:
        found = ",".join(lines[0]) if lines else "nothing"
        raise PlotError(f"{path}: header is '{found}', expected '{','.join(header)}'")
    rows = []
    for line_number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise PlotError(f"{path}: line {line_number}: {len(fields)} fields, header has {len(header)}")
        rows.append((f"{path}: line {line_number}", dict(zip(header, fields))))
    if not rows:
        raise PlotError(f"{path}: no data rows")
    return rows


def read_values(folder):
    """Figures of the sign-off run as {(row, where): value}."""
    values = {}
    for where, row in read_csv(Path(folder) / "spec" / "values.csv", VALUES_HEADER):
        values[(row["row"], row["where"])] = number(row["value"], where)
    return values


def read_sweep(path):
    rows = []
    for where, row in read_csv(path, SWEEP_HEADER):
        if row["corner"] not in CORNERS:
            raise PlotError(f"{where}: unknown corner '{row['corner']}'")
        sweep = {"corner": row["corner"]}
        for name in SWEEP_HEADER[1:]:
            sweep[name] = number(row[name], f"{where}, {name}")
        if sweep["freq_hz"] <= 0 or sweep["amp_v"] <= 0:
            raise PlotError(f"{where}: frequency and amplitude must be positive")
        rows.append(sweep)
    return rows


def read_points(path):
    """Transistor points; a failed point carries its reason and no figure."""
    rows = []
    for where, row in read_csv(path, POINTS_HEADER):
        if row["corner"] not in CORNERS:
            raise PlotError(f"{where}: unknown corner '{row['corner']}'")
        point = {"corner": row["corner"], "status": row["status"]}
        for name in ("freq_hz", "amp_v"):
            point[name] = number(row[name], f"{where}, {name}")
        if row["status"] == "ok":
            point["transistor_mv"] = number(row["transistor_mv"], f"{where}, transistor_mv")
        elif re.match(r"^failed: \S", row["status"]):
            point["transistor_mv"] = None
        else:
            raise PlotError(f"{where}: status '{row['status']}' is neither 'ok' nor 'failed: reason'")
        rows.append(point)
    return rows


def read_dat(path, columns, scale="time"):
    try:
        return read_waveform(path, columns, scale=scale)
    except MeasureError as error:
        raise PlotError(str(error))


def same(first, second):
    return math.isclose(first, second, rel_tol=1e-6)


# OUTPUT

def new_figure():
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    return figure, axes


def save(figure, path):
    """Write a small palette PNG of the figure."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=COLOURS_IN_PNG)
    path = Path(path)
    image.save(path, optimize=True)
    return path


def finish(figure, axes, title, source):
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, source, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))


# PLOTS

def plot_gain(args):
    values = read_values(args.signoff)
    figure, axes = new_figure()
    for corner in CORNERS:
        wave = read_dat(Path(args.ac) / corner / "ac.dat", ["gain_db"], scale="frequency")
        axes.semilogx(wave["frequency"], wave["gain_db"], color=COLOURS[corner], linewidth=1, label=corner)
        bandwidth = values.get(("bandwidth", corner))
        if bandwidth is None:
            raise PlotError(f"{args.signoff}/spec/values.csv: no bandwidth row at {corner}")
        level = wave["gain_db"][0] - 3
        axes.plot(bandwidth * 1e6, level, "o", color=COLOURS[corner], markersize=4)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("OUT / (INP - INN) (dB)")
    axes.set_ylim(-40, 30)
    finish(figure, axes, "Closed-loop gain, dots at the -3 dB bandwidth",
           "benches/ac.sp, op-amps extracted, other blocks schematic")
    return save(figure, Path(args.out) / "leeshift_gain.png")


def plot_wake(args):
    values = read_values(args.signoff)
    figure, axes = new_figure()
    for corner in CORNERS:
        for step, style in zip(WAKE_STEPS, ("-", "--")):
            wave = read_dat(Path(args.signoff) / "spec" / "wake" / f"{corner}_vstep_{step}" / "wake.dat",
                            ["out", "ref", "idd", "n1_a1", "n1_a2"])
            time = (wave["time"] - RELEASE) * 1e6
            shown = time >= -2
            axes.plot(time[shown], wave["out"][shown] - wave["ref"][shown], style, color=COLOURS[corner],
                      linewidth=1, label=f"{corner}, vid = {step.replace('m', ' mV')}")
            wake = values.get(("wake", f"{corner} vstep={step}"))
            if wake is None:
                raise PlotError(f"{args.signoff}/spec/values.csv: no wake row at {corner} vstep={step}")
            level = (wave["out"] - wave["ref"])[-1]
            axes.plot(wake, level, "o", color=COLOURS[corner], markersize=4)
    axes.set_xlim(-2, 10)
    axes.set_xlabel("time from PD release (us)")
    axes.set_ylabel("OUT - REF (V)")
    finish(figure, axes, "Wake-up, dots where OUT stays within 1 % of its step",
           "benches/wake.sp, op-amps extracted, other blocks schematic")
    return save(figure, Path(args.out) / "leeshift_wake.png")


def sample_figures(folder, name):
    """One figure a mismatch sample, from each tt_sample_N run folder's post.log or run.log."""
    pattern = re.compile(rf"^\s*{name}\s*=\s*(\S+)\s*$")
    folders = sorted(Path(folder).glob("tt_sample_*"))
    if not folders:
        raise PlotError(f"{folder}: no sample run folders")
    figures = []
    for sample in folders:
        found = None
        for log in ("post.log", "run.log"):
            path = sample / log
            if path.is_file():
                for line in path.read_text(errors="replace").splitlines():
                    match = pattern.match(line)
                    if match:
                        found = number(match.group(1), f"{path}, {name}")
        if found is None:
            raise PlotError(f"{sample}: no '{name} = value' line in post.log or run.log")
        figures.append(found)
    return figures


def plot_mismatch(args):
    offset = sample_figures(Path(args.signoff) / "spec" / "offset", "vos_mv")
    cmrr = sample_figures(Path(args.signoff) / "spec" / "cmrr", "cmrr_db")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=100)
    left.hist(offset, bins=12, color="tab:blue")
    left.set_xlabel("input offset (mV)")
    left.set_ylabel("samples")
    left.set_title(f"Offset, {len(offset)} samples at tt", fontsize=10)
    right.hist(cmrr, bins=12, color="tab:orange")
    right.set_xlabel("CMRR at 100 Hz (dB)")
    right.set_title(f"CMRR, {len(cmrr)} samples at tt", fontsize=10)
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, "benches/offset.sp and cmrr.sp, op-amps extracted, other blocks schematic",
                fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, Path(args.out) / "leeshift_mismatch.png")


def draw_shift(axes, sweep, points, scale):
    """Model as lines and transistor points as markers, both as magnitudes; open markers are negative."""
    drawn = 0
    for corner in CORNERS:
        curve = sorted((row[scale], row["model_mv"]) for row in sweep if row["corner"] == corner)
        if not curve:
            continue
        x = [point[0] for point in curve]
        y = [abs(point[1]) for point in curve]
        axes.loglog(x, y, color=COLOURS[corner], linewidth=1, label=f"{corner}, model")
        drawn += 1
        for point in (point for point in points if point["corner"] == corner):
            value = point["transistor_mv"]
            if value is None:
                at = min(curve, key=lambda item: abs(math.log(item[0] / point[scale])))[1]
                axes.plot(point[scale], max(abs(at), 1e-6), "x", color="black", markersize=7)
            else:
                face = COLOURS[corner] if value >= 0 else "none"
                axes.plot(point[scale], max(abs(value), 1e-6), "o", color=COLOURS[corner],
                          markerfacecolor=face, markersize=5)
    if not drawn:
        raise PlotError("the model's sweep has no row at tt, ss or ff")
    axes.axhline(SHIFT_LIMIT, color="black", linestyle=":", linewidth=1, label="limit, 10 mV")
    axes.plot([], [], "o", color="0.3", markersize=5, label="transistors, filled > 0, open < 0")
    if any(point["transistor_mv"] is None for point in points):
        axes.plot([], [], "x", color="black", markersize=7, label="transistor run failed")
    axes.set_ylabel("|input-referred DC shift| (mV)")


def plot_shift_frequency(args):
    sweep = read_sweep(Path(args.model) / "sweep_frequency.csv")
    points = [point for point in read_points(Path(args.model) / "sweep_points.csv") if same(point["amp_v"], PEAK)]
    figure, axes = new_figure()
    draw_shift(axes, sweep, points, "freq_hz")
    axes.axvline(CARRIER, color="0.5", linewidth=0.8)
    axes.set_xlabel("ripple frequency on VDD (Hz), 200 mV peak")
    finish(figure, axes, "DC shift against ripple frequency", "model sweep and emi transistor points")
    return save(figure, Path(args.out) / "leeshift_shift_frequency.png")


def plot_shift_amplitude(args):
    sweep = read_sweep(Path(args.model) / "sweep_amplitude.csv")
    points = [point for point in read_points(Path(args.model) / "sweep_points.csv")
              if same(point["freq_hz"], CARRIER)]
    figure, axes = new_figure()
    draw_shift(axes, sweep, points, "amp_v")
    axes.axvline(PEAK, color="0.5", linewidth=0.8)
    axes.set_xlabel("ripple peak on VDD (V), 13.56 MHz")
    finish(figure, axes, "DC shift against ripple amplitude", "model sweep and emi transistor points")
    return save(figure, Path(args.out) / "leeshift_shift_amplitude.png")


def plot_psrr(args):
    sweep = read_sweep(Path(args.model) / "sweep_frequency.csv")
    figure, axes = new_figure()
    drawn = 0
    for corner in CORNERS:
        rows = sorted((row for row in sweep if row["corner"] == corner), key=lambda row: row["freq_hz"])
        if not rows:
            continue
        for row in rows:
            if row["out_ripple_mv"] <= 0 or row["vdd_ripple_mv"] <= 0:
                raise PlotError(f"sweep_frequency.csv: {corner} at {row['freq_hz']:g} Hz: ripple must be positive")
        psrr = [20 * math.log10(row["vdd_ripple_mv"] / (row["out_ripple_mv"] / GAIN)) for row in rows]
        axes.semilogx([row["freq_hz"] for row in rows], psrr, color=COLOURS[corner], linewidth=1, label=corner)
        drawn += 1
    if not drawn:
        raise PlotError("sweep_frequency.csv has no row at tt, ss or ff")
    axes.axvline(CARRIER, color="0.5", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR, input-referred (dB)")
    finish(figure, axes, "PSRR = 20 log10(VDD ripple / (OUT ripple / 10))", "AC probe run of the model")
    return save(figure, Path(args.out) / "leeshift_psrr.png")


PLOTS = {
    "gain": plot_gain,
    "wake": plot_wake,
    "mismatch": plot_mismatch,
    "shift_frequency": plot_shift_frequency,
    "shift_amplitude": plot_shift_amplitude,
    "psrr": plot_psrr,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)} (default all)")
    parser.add_argument("--signoff", default="build/signoff/leeshift", help="the sign-off run's folder")
    parser.add_argument("--ac", help="folder of the ac runs, one a corner (default SIGNOFF/spec/ac)")
    parser.add_argument("--model", default="build/model", help="folder of the model's CSV files")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    args.ac = args.ac or str(Path(args.signoff) / "spec" / "ac")

    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        print(f"plots: error: no plot named {', '.join(unknown)}; the plots are {', '.join(PLOTS)}", file=sys.stderr)
        return 2
    if not Path(args.out).is_dir():
        print(f"plots: error: output folder {args.out} does not exist", file=sys.stderr)
        return 1
    status = 0
    for name in args.plots or PLOTS:
        try:
            print(f"plots: {name}: {PLOTS[name](args)}")
        except PlotError as error:
            plt.close("all")
            print(f"plots: error: {name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    raise SystemExit(main())

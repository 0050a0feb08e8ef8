"""Print the 13.56 MHz ripple on OUT and V1 in an emi run folder, over the end window of the emi measurement."""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, read_waveform, whole_periods

FREQUENCY = 13.56e6
END = (30e-6, 40e-6)


def phasor(t, y, start, periods):
    """Peak phasor of y at FREQUENCY, over whole periods from start."""
    count = periods * 256
    grid = start + np.arange(count) / (256 * FREQUENCY)
    samples = np.interp(grid, t, y)
    return 2.0 * np.sum(samples * np.exp(-2j * np.pi * FREQUENCY * (grid - start))) / count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding emi.dat")
    args = parser.parse_args()

    wave = read_waveform(Path(args.folder) / "emi.dat", ["out", "v1", "vpin"])
    t = wave["time"]
    start, _, periods = whole_periods(*END, FREQUENCY)
    pin = phasor(t, wave["vpin"], start, periods)
    for name in ("out", "v1"):
        ratio = phasor(t, wave[name], start, periods) / pin
        print(f"{name}_ripple_mv = {1e3 * abs(ratio) * abs(pin):.6g}")
        print(f"{name}_phase_deg = {np.degrees(np.angle(ratio)):.5g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, MeasureError) as error:
        print(f"ripple: error: {error}", file=sys.stderr)
        raise SystemExit(1)

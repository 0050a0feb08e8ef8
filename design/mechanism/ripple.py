"""Print the 13.56 MHz ripple on OUT and V1 in an emi run folder, over the end window of the emi measurement."""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, fundamental_phasor, read_waveform, whole_periods

FREQUENCY = 13.56e6
END = (30e-6, 40e-6)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding emi.dat")
    args = parser.parse_args()

    wave = read_waveform(Path(args.folder) / "emi.dat", ["out", "v1", "vpin"])
    t = wave["time"]
    start, _, periods = whole_periods(*END, FREQUENCY)
    pin = fundamental_phasor(t, wave["vpin"], start, periods, FREQUENCY)
    for name in ("out", "v1"):
        ratio = fundamental_phasor(t, wave[name], start, periods, FREQUENCY) / pin
        print(f"{name}_ripple_mv = {1e3 * abs(ratio) * abs(pin):.6g}")
        print(f"{name}_phase_deg = {np.degrees(np.angle(ratio)):.5g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, MeasureError) as error:
        print(f"ripple: error: {error}", file=sys.stderr)
        raise SystemExit(1)

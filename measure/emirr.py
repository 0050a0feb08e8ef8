import math

from measure import cli
from measure.design import GAIN, check_alive
from measure.emi import check_supply_drift
from measure.waveform import (MeasureError, fundamental_amplitude, parse_window,
                              read_waveform, whole_periods, window_mean)

PEAK_TOLERANCE = 0.02


def measure(argv=None):
    parser = cli.parser("emirr", "EMI rejection at one input: DC shift of OUT under a wave at INP alone.")
    parser.add_argument("--freq", default="13.56meg", help="wave frequency, Hz (default 13.56meg)")
    parser.add_argument("--peak", default="100m", help="peak the INP pin must see, V (default 100m)")
    parser.add_argument("--base", help="baseline window START:STOP, s")
    parser.add_argument("--end", help="end window START:STOP, s")
    parser.add_argument("--corner", help="corner name for messages (default from SIGNOFF_CORNER)")
    args = cli.parse(parser, argv)

    folder = cli.run_dir(args)
    frequency = cli.number(args.freq, "--freq")
    peak = cli.number(args.peak, "--peak")
    base = parse_window(cli.option(args.base, "--base"), "--base")
    end = parse_window(cli.option(args.end, "--end"), "--end")
    corner = cli.optional(args.corner, "SIGNOFF_CORNER")
    if not peak > 0:
        raise MeasureError(f"--peak {peak:g} V must be positive")
    if base[1] > end[0]:
        raise MeasureError("--base must end before --end starts")
    wave = read_waveform(folder / "emirr.dat", ["out", "idd", "vinp"])
    t = wave["time"]

    # whole periods
    base_start, base_stop, _ = whole_periods(*base, frequency)
    end_start, end_stop, end_periods = whole_periods(*end, frequency)

    def mean(name, start, stop):
        return window_mean(t, wave[name], start, stop)

    out_shift = mean("out", end_start, end_stop) - mean("out", base_start, base_stop)
    idd_base = mean("idd", base_start, base_stop)
    idd_end = mean("idd", end_start, end_stop)
    pin_peak = fundamental_amplitude(t, wave["vinp"], end_start, end_periods, frequency)

    # checks
    check_alive(idd_base, corner, "baseline window")
    check_supply_drift(idd_base, idd_end, "the wave")
    if abs(pin_peak - peak) > PEAK_TOLERANCE * peak:
        raise MeasureError(
            f"INP sees {pin_peak * 1e3:.4g} mV peak in the end window, not within {PEAK_TOLERANCE:.0%} "
            f"of {peak * 1e3:.4g} mV"
        )

    shift = out_shift / GAIN
    if shift == 0:
        raise MeasureError("OUT did not move at all, so the rejection has no finite value")
    return [
        ("shift_mv", 1e3 * shift),
        ("emirr_db", 20 * math.log10(peak / abs(shift))),
        ("inp_peak_mv", 1e3 * pin_peak),
    ]


def main(argv=None):
    return cli.main(measure, "emirr", argv)


if __name__ == "__main__":
    raise SystemExit(main())

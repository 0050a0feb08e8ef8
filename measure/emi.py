from measure import cli
from measure.design import GAIN, check_alive
from measure.waveform import (MeasureError, fundamental_amplitude, parse_window,
                              read_waveform, whole_periods, window_mean)

A1_WEIGHT = 0.9     # V1 moves by Vos1 (1 + R2/R1), so A1 input-referred is 0.9 dV1
IDD_DRIFT = 0.05
STARTUP_SHARE = 0.01


def check_supply_drift(idd_base, idd_end, under):
    """Refuse a run whose mean VDD current moved by more than IDD_DRIFT under the wave."""
    if abs(idd_end - idd_base) > IDD_DRIFT * idd_base:
        raise MeasureError(
            f"VDD current moved from {idd_base * 1e6:.4g} uA to {idd_end * 1e6:.4g} uA under {under}, "
            f"more than {IDD_DRIFT:.0%}"
        )


def measure(argv=None):
    parser = cli.parser("emi", "DC shift under a VDD interferer, averaged over whole interferer periods.")
    parser.add_argument("--freq", default="13.56meg", help="interferer frequency, Hz (default 13.56meg)")
    parser.add_argument("--base", help="baseline window START:STOP, s")
    parser.add_argument("--end", help="end window START:STOP, s")
    parser.add_argument("--corner", help="corner name for messages (default from SIGNOFF_CORNER)")
    args = cli.parse(parser, argv)

    folder = cli.run_dir(args)
    frequency = cli.number(args.freq, "--freq")
    base = parse_window(cli.option(args.base, "--base"), "--base")
    end = parse_window(cli.option(args.end, "--end"), "--end")
    corner = cli.optional(args.corner, "SIGNOFF_CORNER")
    if base[1] > end[0]:
        raise MeasureError("--base must end before --end starts")
    wave = read_waveform(folder / "emi.dat", ["out", "v1", "idd", "isu", "vpin"])
    t = wave["time"]

    # whole interferer periods
    base_start, base_stop, _ = whole_periods(*base, frequency)
    end_start, end_stop, end_periods = whole_periods(*end, frequency)

    def shift(name):
        return window_mean(t, wave[name], end_start, end_stop) - window_mean(t, wave[name], base_start, base_stop)

    out_shift = shift("out")
    v1_shift = shift("v1")
    idd_base = window_mean(t, wave["idd"], base_start, base_stop)
    idd_end = window_mean(t, wave["idd"], end_start, end_stop)
    isu_end = window_mean(t, wave["isu"], end_start, end_stop)
    vdd_peak = fundamental_amplitude(t, wave["vpin"], end_start, end_periods, frequency)

    # checks
    check_alive(idd_base, corner, "baseline window")
    check_supply_drift(idd_base, idd_end, "the interferer")
    if abs(isu_end) >= STARTUP_SHARE * idd_end:
        raise MeasureError(
            f"start-up branch carries {isu_end * 1e6:.4g} uA in the end window, "
            f"not below {STARTUP_SHARE:.0%} of {idd_end * 1e6:.4g} uA"
        )

    a1 = A1_WEIGHT * v1_shift
    return [
        ("dc_shift_mv", 1e3 * out_shift / GAIN),
        ("a1_shift_mv", 1e3 * a1),
        ("a2_shift_mv", 1e3 * (out_shift / GAIN + a1)),
        ("vdd_peak_mv", 1e3 * vdd_peak),
    ]


def main(argv=None):
    return cli.main(measure, "emi", argv)


if __name__ == "__main__":
    raise SystemExit(main())

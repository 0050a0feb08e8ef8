from measure import cli
from measure.design import GAIN
from measure.settle import check_final_output, settle_time
from measure.waveform import MeasureError, parse_window, read_waveform

BAND_SHARE = 0.01


def measure(argv=None):
    parser = cli.parser("overload", "Recovery of OUT after an input overload.")
    parser.add_argument("--overload", help="overload window START:STOP, s; STOP is the release")
    parser.add_argument("--vid", help="differential input after the release, V")
    parser.add_argument("--corner", help="corner name for messages (default from SIGNOFF_CORNER)")
    parser.add_argument("--final-window", default="2u", help="window at the end of the record that sets the final value, s (default 2u)")
    args = cli.parse(parser, argv)

    folder = cli.run_dir(args)
    start, release = parse_window(cli.option(args.overload, "--overload"), "--overload")
    vid = cli.number(args.vid, "--vid")
    corner = cli.optional(args.corner, "SIGNOFF_CORNER")
    length = cli.number(args.final_window, "--final-window")
    if vid == 0:
        raise MeasureError("--vid must not be zero, the band is 1 % of the output step above REF")
    wave = read_waveform(folder / "overload.dat", ["out", "ref", "idd"])
    t = wave["time"]

    # liveness and final level
    target = GAIN * vid
    out_final = check_final_output(wave, length, release, target, corner, "10 vid")

    # The overload must have moved OUT out of its band, or the recovery time means nothing.
    band = BAND_SHARE * abs(target)
    during = (t >= start) & (t <= release)
    if not during.any():
        raise MeasureError(f"record holds no point inside the overload {start:.6g} to {release:.6g} s")
    excursion = float(abs(wave["out"][during] - out_final).max())
    if excursion <= band:
        raise MeasureError(
            f"OUT stays within {1e3 * excursion:.3g} mV of its final value during the overload, "
            f"inside its {1e3 * band:.3g} mV band, so the overload never reached it"
        )

    delay, _ = settle_time(t, wave["out"], release, band, length, "OUT")
    return [("t_recover_us", 1e6 * delay)]


def main(argv=None):
    return cli.main(measure, "overload", argv)


if __name__ == "__main__":
    raise SystemExit(main())

from measure import cli
from measure.design import GAIN, check_alive
from measure.settle import final_value, first_entry, settle_time
from measure.waveform import MeasureError, read_waveform

FINAL_LIMIT = 0.05    # allowed distance of OUT from REF + 10 vstep, V
N1_BAND = 0.02


def measure(argv=None):
    parser = cli.parser("wake", "Wake-up time from PD release, with liveness checks.")
    parser.add_argument("--vstep", help="input step vid, V (default from SIGNOFF_VSTEP)")
    parser.add_argument("--release", help="PD release time, s")
    parser.add_argument("--corner", help="corner name for messages (default from SIGNOFF_CORNER)")
    parser.add_argument("--final-window", default="2u", help="window at the end of the record that sets the final value, s (default 2u)")
    args = cli.parse(parser, argv)

    folder = cli.run_dir(args)
    vstep = cli.number(args.vstep, "--vstep", "SIGNOFF_VSTEP")
    release = cli.number(args.release, "--release")
    corner = cli.optional(args.corner, "SIGNOFF_CORNER")
    length = cli.number(args.final_window, "--final-window")
    if vstep == 0:
        raise MeasureError("--vstep must not be zero, the band is 1 % of the output step")
    wave = read_waveform(folder / "wake.dat", ["out", "ref", "idd"], optional=["n1_a1", "n1_a2"])
    t = wave["time"]

    # liveness
    check_alive(final_value(t, wave["idd"], length, release), corner)
    target = GAIN * vstep
    out_final = final_value(t, wave["out"], length, release)
    ref_final = final_value(t, wave["ref"], length, release)
    if abs(out_final - ref_final - target) >= FINAL_LIMIT:
        raise MeasureError(
            f"final OUT - REF is {1e3 * (out_final - ref_final):.4g} mV, not within "
            f"{1e3 * FINAL_LIMIT:g} mV of 10 vstep = {1e3 * target:.4g} mV"
        )

    # settling
    delay, _ = settle_time(t, wave["out"], release, 0.01 * abs(target), length, "OUT")
    figures = [("t_wake_us", delay * 1e6)]
    for name in ("n1_a1", "n1_a2"):
        if name in wave:
            final = final_value(t, wave[name], length, release)
            figures.append((f"t_{name}_us", 1e6 * first_entry(t, wave[name], release, N1_BAND, final, name)))
    return figures


def main(argv=None):
    return cli.main(measure, "wake", argv)


if __name__ == "__main__":
    raise SystemExit(main())

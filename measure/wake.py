from measure import cli
from measure.design import GAIN
from measure.settle import check_final_output, final_value, first_entry, settle_time
from measure.waveform import MeasureError, read_waveform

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

    # liveness and final level
    target = GAIN * vstep
    check_final_output(wave, length, release, target, corner, "10 vstep")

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

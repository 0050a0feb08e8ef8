from measure import cli
from measure.settle import settle_time
from measure.waveform import read_waveform, window_mean

STEP = 0.5    # OUT - REF for vid = 50 mV, V
BAND = 0.01 * STEP


def measure(argv=None):
    parser = cli.parser("startup", "Start-up time after the VDD ramp and the settled output error.")
    parser.add_argument("--ramp", help="VDD ramp time, s (default from SIGNOFF_RAMP)")
    parser.add_argument("--ramp-start", default="1u", help="start of the VDD ramp, s (default 1u)")
    parser.add_argument("--final-window", default="2u", help="window at the end of the record that sets the final value, s (default 2u)")
    args = cli.parse(parser, argv)

    folder = cli.run_dir(args)
    ramp = cli.number(args.ramp, "--ramp", "SIGNOFF_RAMP")
    ramp_end = cli.number(args.ramp_start, "--ramp-start") + ramp
    length = cli.number(args.final_window, "--final-window")
    wave = read_waveform(folder / "startup.dat", ["out", "ref"])
    t = wave["time"]

    delay, out_final = settle_time(t, wave["out"], ramp_end, BAND, length, "OUT")
    ref_final = window_mean(t, wave["ref"], t[-1] - length, t[-1])
    return [
        ("t_start_us", delay * 1e6),
        ("out_error_mv", 1e3 * (out_final - (ref_final + STEP))),
    ]


def main(argv=None):
    return cli.main(measure, "startup", argv)


if __name__ == "__main__":
    raise SystemExit(main())

from measure import cli
from measure.design import GAIN, check_alive
from measure.settle import final_value
from measure.waveform import read_waveform


def measure(argv=None):
    parser = cli.parser("offset", "Input-referred offset at zero input, after a liveness check.")
    parser.add_argument("--corner", help="corner name for messages (default from SIGNOFF_CORNER)")
    parser.add_argument("--final-window", default="2u", help="averaging window at the end of the record, s (default 2u)")
    args = cli.parse(parser, argv)

    folder = cli.run_dir(args)
    corner = cli.optional(args.corner, "SIGNOFF_CORNER")
    length = cli.number(args.final_window, "--final-window")
    wave = read_waveform(folder / "offset.dat", ["out", "ref", "idd"])
    t = wave["time"]

    check_alive(final_value(t, wave["idd"], length, t[0]), corner)
    difference = final_value(t, wave["out"] - wave["ref"], length, t[0])
    return [("vos_mv", 1e3 * difference / GAIN)]


def main(argv=None):
    return cli.main(measure, "offset", argv)


if __name__ == "__main__":
    raise SystemExit(main())

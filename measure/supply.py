from measure import cli
from measure.waveform import MeasureError, read_waveform, window_mean


def measure(argv=None):
    parser = cli.parser("supply", "Supply current with PD low and with PD high.")
    parser.add_argument("--on-end", help="end of the PD-low window, s")
    parser.add_argument("--off-end", help="end of the PD-high window, s")
    parser.add_argument("--window", default="2u", help="averaging window, s (default 2u)")
    args = cli.parse(parser, argv)

    folder = cli.run_dir(args)
    on_end = cli.number(args.on_end, "--on-end")
    off_end = cli.number(args.off_end, "--off-end")
    window = cli.number(args.window, "--window")
    wave = read_waveform(folder / "supply.dat", ["idd"])

    figures = []
    for name, end in (("idd_ua", on_end), ("ipd_ua", off_end)):
        mean = window_mean(wave["time"], wave["idd"], end - window, end)
        if mean <= 0:
            raise MeasureError(f"{name}: mean supply current {mean * 1e6:.4g} uA is not positive (check the ammeter sign)")
        figures.append((name, mean * 1e6))
    return figures


def main(argv=None):
    return cli.main(measure, "supply", argv)


if __name__ == "__main__":
    raise SystemExit(main())

from measure import cli
from measure.settle import final_value, settle_time
from measure.waveform import read_waveform

TYPICAL = 2.5e-6    # IB1 and IB2 at tt, A
BAND = 0.02         # of each output's final value
OUTPUTS = ("ib1", "ib2")


def refused(reason):
    """Print the reason and no figure. signoff takes a post script that exits non-zero for a run it could not
    measure rather than a failed row, so a bias that does not start still exits 0."""
    print(f"measure.bias_start: no settling time: {reason}")
    return []


def measure(argv=None):
    parser = cli.parser("bias_start", "Settling time of both bias outputs from PD release, with a start check.")
    parser.add_argument("--release", help="PD release time, s")
    parser.add_argument("--final-window", default="5u", help="window at the end of the record that sets the final value, s (default 5u)")
    args = cli.parse(parser, argv)

    folder = cli.run_dir(args)
    release = cli.number(args.release, "--release")
    length = cli.number(args.final_window, "--final-window")
    wave = read_waveform(folder / "bias_start.dat", list(OUTPUTS))
    t = wave["time"]

    # start check
    finals = {}
    for name in OUTPUTS:
        label = name.upper()
        final = final_value(t, wave[name], length, release)
        if final < 0.5 * TYPICAL:
            return refused(
                f"failed start, {label} ends at {final * 1e6:.4g} uA, under half of its typical {TYPICAL * 1e6:g} uA"
            )
        before = wave[name][t <= release][-1]
        if before >= 0.5 * TYPICAL:
            return refused(f"{label} was already {before * 1e6:.4g} uA at the release, so the bias did not power down")
        finals[name] = final

    # settling, the later output
    delays = [
        settle_time(t, wave[name], release, BAND * finals[name], length, name.upper(), "nA", 1e9)[0]
        for name in OUTPUTS
    ]
    return [("t_settle_us", 1e6 * max(delays))]


def main(argv=None):
    return cli.main(measure, "bias_start", argv)


if __name__ == "__main__":
    raise SystemExit(main())

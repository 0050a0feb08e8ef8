import numpy as np

from measure import cli
from measure.waveform import MeasureError, read_waveform

AMPLIFIERS = ("a1", "a2")
LOW_PHASE_LIMIT = 45.0   # deg, a larger low-frequency phase means the injection sign is wrong


def loop_gain(tv, ti):
    """Middlebrook's double injection: T from the voltage and current return ratios."""
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margins(frequency, gain, name="loop"):
    """Crossover frequency, phase margin and low-frequency gain, at the worst crossover."""
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(gain)) or np.any(magnitude == 0):
        raise MeasureError(f"{name}: loop gain is zero or not finite")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > LOW_PHASE_LIMIT:
        raise MeasureError(
            f"{name}: loop gain phase is {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, "
            "expected near 0 (large and positive at low frequency)"
        )
    if magnitude[0] < 1:
        raise MeasureError(f"{name}: |T| is {magnitude[0]:.3g} at the lowest frequency, below 1")

    level = np.log(magnitude)
    log_frequency = np.log(frequency)
    crossings = np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:]))
    if not crossings.size:
        raise MeasureError(f"{name}: |T| does not cross 1 between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")

    results = []
    for index in crossings:
        fraction = level[index] / (level[index] - level[index + 1])
        crossover = np.exp(log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        results.append((180.0 + angle, crossover))
    margin, crossover = min(results)
    return margin, crossover, 20.0 * np.log10(magnitude[0])


def measure(argv=None):
    parser = cli.parser("loop", "Phase margin of each op-amp loop from double injection.")
    parser.add_argument("--single", metavar="AMPLIFIER", choices=AMPLIFIERS,
                        help="read only this op-amp's loop and print pm_deg, fc_mhz and t0_db")
    args = cli.parse(parser, argv)

    folder = cli.run_dir(args)
    figures = []
    for amplifier in (args.single,) if args.single else AMPLIFIERS:
        wave = read_waveform(folder / f"loop_{amplifier}.dat", ["tv_re", "tv_im", "ti_re", "ti_im"], scale="frequency")
        gain = loop_gain(wave["tv_re"] + 1j * wave["tv_im"], wave["ti_re"] + 1j * wave["ti_im"])
        margin, crossover, low = margins(wave["frequency"], gain, f"loop_{amplifier}")
        tag = "" if args.single else f"_{amplifier}"
        figures += [
            (f"pm{tag}_deg", margin),
            (f"fc{tag}_mhz", crossover / 1e6),
            (f"t0{tag}_db", low),
        ]
    return figures


def main(argv=None):
    return cli.main(measure, "loop", argv)


if __name__ == "__main__":
    raise SystemExit(main())

from collections import defaultdict

import numpy as np

from measure import cli
from measure.design import GAIN, check_alive
from measure.waveform import MeasureError, read_waveform, window_mean

GAIN_TOLERANCE = 0.015    # chord gain within 10 +- 1.5 %, as gain_low and gain_high
SETTLE_LIMIT = 1e-3       # OUT may move this much between the last two windows of a hold, V
LEVEL_TOLERANCE = 1e-6    # common mode counted as one level, V
REACH = 1e-3              # the levels must come this close to VSS and VDD, V
COLUMNS = ["vcm", "vid", "out", "ref", "idd"]
SIGNS = ("pos", "neg")


# VISITS
# A visit is one stay at a common-mode level: the mean of each column there, and whether OUT had settled.

def holds(t, vcm, shortest):
    """(start, stop) of each stretch where the common mode stands still for at least shortest."""
    still = np.abs(np.diff(vcm)) <= LEVEL_TOLERANCE
    spans, begin = [], None
    for index, flat in enumerate(still):
        if flat and begin is None:
            begin = index
        if not flat and begin is not None:
            spans.append((begin, index))
            begin = None
    if begin is not None:
        spans.append((begin, len(still)))
    return [(t[first], t[last]) for first, last in spans if t[last] - t[first] >= shortest]


def transient_visits(wave, window):
    t = wave["time"]
    visits = []
    for start, stop in holds(t, wave["vcm"], 2 * window):
        last = {name: window_mean(t, wave[name], stop - window, stop) for name in COLUMNS}
        previous = window_mean(t, wave["out"], stop - 2 * window, stop - window)
        last["settled"] = abs(last["out"] - previous) <= SETTLE_LIMIT
        visits.append(last)
    if not visits:
        raise MeasureError(f"{wave.path}: the common mode never stands still for {2 * window * 1e6:.3g} us")
    return visits


def sweep_visits(waves):
    visits = []
    for wave in waves:
        for row in range(len(wave["vcm"])):
            point = {name: float(wave[name][row]) for name in COLUMNS}
            point["settled"] = True
            visits.append(point)
    return visits


# FIGURES

def pair(positive, negative, what):
    """Join the two runs visit by visit; they must have walked the same levels."""
    if len(positive) != len(negative):
        raise MeasureError(f"{what}: {len(positive)} levels at vid > 0 against {len(negative)} at vid < 0")
    joined = []
    for plus, minus in zip(positive, negative):
        if abs(plus["vcm"] - minus["vcm"]) > LEVEL_TOLERANCE:
            raise MeasureError(
                f"{what}: common mode {plus['vcm']:.6g} V at vid > 0 against {minus['vcm']:.6g} V at vid < 0"
            )
        if not (plus["vid"] > 0 > minus["vid"]):
            raise MeasureError(
                f"{what}: vid is {plus['vid'] * 1e3:.4g} and {minus['vid'] * 1e3:.4g} mV, "
                "expected one positive and one negative run"
            )
        chord = (plus["out"] - minus["out"]) / (plus["vid"] - minus["vid"])
        joined.append({
            "vcm": plus["vcm"],
            "idd": min(plus["idd"], minus["idd"]),
            "settled": plus["settled"] and minus["settled"],
            "holds": plus["settled"] and minus["settled"] and abs(chord / GAIN - 1) <= GAIN_TOLERANCE,
            "wrong": plus["out"] < plus["ref"] or minus["out"] > minus["ref"],
            "chord": chord,
        })
    return joined


def judge(visits, centre, vdd, corner, what):
    levels = defaultdict(list)
    for visit in visits:
        levels[round(visit["vcm"] / LEVEL_TOLERANCE)].append(visit)
    order = sorted(levels)
    values = {key: levels[key][0]["vcm"] for key in order}
    if values[order[0]] > REACH or values[order[-1]] < vdd - REACH:
        raise MeasureError(
            f"{what}: common mode runs from {values[order[0]]:.4g} to {values[order[-1]]:.4g} V, "
            f"not from VSS to VDD = {vdd:.4g} V"
        )
    middle = round(centre / LEVEL_TOLERANCE)
    if middle not in levels:
        raise MeasureError(f"{what}: no level at the centre {centre:.4g} V")

    check_alive(levels[middle][0]["idd"], corner, f"{what} at {centre:.4g} V")
    failed = [visit["chord"] for visit in levels[middle] if not visit["holds"]]
    if failed:
        raise MeasureError(
            f"{what}: the chord gain does not hold at the centre {centre:.4g} V "
            f"({failed[0]:.5g}, or OUT had not settled)"
        )

    def edge(keys):
        reached = middle
        for key in keys:
            if not all(visit["holds"] for visit in levels[key]):
                break
            reached = key
        return values[reached]

    def reversals(keys):
        return [values[key] for key in keys if any(visit["wrong"] for visit in levels[key])]

    below = [key for key in reversed(order) if key < middle]
    above = [key for key in order if key > middle]
    return edge(below), edge(above), reversals(below), reversals(above)


def figures(prefix, judged):
    low, high, wrong_low, wrong_high = judged
    result = [(f"{prefix}cm_low_v", low), (f"{prefix}cm_high_v", high)]
    # A reversal level is printed only where there is one; the count says when there is none.
    for side, wrong in (("low", wrong_low), ("high", wrong_high)):
        result.append((f"{prefix}reversal_{side}_levels", float(len(wrong))))
        if wrong:
            result.append((f"{prefix}reversal_{side}_v", wrong[0]))
    return result


def measure(argv=None):
    parser = cli.parser("cm_range", "Input common-mode range of the chord gain, and where OUT takes the wrong sign.")
    parser.add_argument("--vdd", help="supply, V (default from SIGNOFF_VDD)")
    parser.add_argument("--window", default="5u", help="averaging window at the end of each hold, s (default 5u)")
    parser.add_argument("--corner", help="corner name for messages (default from SIGNOFF_CORNER)")
    args = cli.parse(parser, argv)

    folder = cli.run_dir(args)
    vdd = cli.number(args.vdd, "--vdd", "SIGNOFF_VDD")
    window = cli.number(args.window, "--window")
    corner = cli.optional(args.corner, "SIGNOFF_CORNER")
    if not vdd > 0:
        raise MeasureError(f"--vdd {vdd:g} V must be positive")
    if not window > 0:
        raise MeasureError("--window must be longer than zero")

    # transient, from power-on at the centre
    runs = {sign: transient_visits(read_waveform(folder / f"cm_tran_{sign}.dat", COLUMNS), window) for sign in SIGNS}
    visits = pair(runs["pos"], runs["neg"], "transient")
    centre = visits[0]["vcm"]
    judged = judge(visits, centre, vdd, corner, "transient")
    unsettled = sum(not visit["settled"] for visit in visits)

    # DC sweeps outward from the centre
    sweeps = {
        sign: sweep_visits([read_waveform(folder / f"cm_dc_{way}_{sign}.dat", COLUMNS, scale="point")
                            for way in ("down", "up")])
        for sign in SIGNS
    }
    dc_judged = judge(pair(sweeps["pos"], sweeps["neg"], "DC sweep"), centre, vdd, corner, "DC sweep")

    return [*figures("", judged), ("unsettled_holds", float(unsettled)), *figures("dc_", dc_judged)]


def main(argv=None):
    return cli.main(measure, "cm_range", argv)


if __name__ == "__main__":
    raise SystemExit(main())

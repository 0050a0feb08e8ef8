import argparse
import math

import numpy as np

from measure import cli
from measure.design import GAIN
from measure.settle import FINAL_LIMIT
from measure.waveform import (MeasureError, fundamental_amplitude, parse_window, read_waveform, whole_periods,
                              window_mean)

COLUMNS = ["out", "ref", "phase"]
SUPPLY_COLUMNS = ["idd", "logic", "phase"]
STARTUP_COLUMNS = [*COLUMNS, "ph1", "ph2", "vddf"]
GRID_TOLERANCE = 0.05    # CLK cycles that a PHASE edge may sit off a whole cycle
WAKE_BAND = 0.01         # of the output step
SETTLED_PAIRS = 2      # the pair that ends the wake and one more
PEAK_TOLERANCE = 0.02    # of the peak that a pin must carry


# PHASE EDGES

def phase_edges(t, phase, vdd):
    """Times at which PHASE crosses half the supply, and whether it rises there."""
    level = vdd / 2
    high = phase > level
    index = np.flatnonzero(high[1:] != high[:-1])
    fraction = (level - phase[index]) / (phase[index + 1] - phase[index])
    return t[index] + fraction * (t[index + 1] - t[index]), high[index + 1]


def check_span(t, start, stop, what):
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(
            f"record covers {t[0]:.6g} to {t[-1]:.6g} s, which does not hold {what} {start:.6g} to {stop:.6g} s"
        )


# ADC

class Adc:
    """OUT - REF sampled on one grid locked to CLK, with half a sample between every PHASE edge and its
    neighbouring samples, so that windows of equal length always hold equal counts."""

    def __init__(self, wave, vdd, clock, per_cycle, blank, start, stop, half=None):
        self.t = wave["time"]
        self.per_cycle = per_cycle
        self.half = half
        self.signal = wave["out"] - wave["ref"]
        self.edges, self.rising = phase_edges(self.t, wave["phase"], vdd)
        self.rate = per_cycle * clock
        self.blank = math.ceil(blank * self.rate - 0.5)

        used = self.inside(start, stop, "the spans from")
        self.origin = self.edges[used[0]]
        cycles = (self.edges - self.origin) * clock
        whole = np.round(cycles)
        self.check_grid(used, cycles, whole)
        self.positions = whole.astype(int) * per_cycle

    def inside(self, start, stop, what):
        index = np.flatnonzero((self.edges >= start) & (self.edges <= stop))
        if not index.size:
            raise MeasureError(f"no PHASE edge in {what} {start:.6g} to {stop:.6g} s")
        return index

    def check_grid(self, used, cycles, whole):
        off = np.abs(cycles[used] - whole[used])
        if off.max() > GRID_TOLERANCE:
            edge = used[int(np.argmax(off))]
            raise MeasureError(
                f"PHASE edge at {self.edges[edge]:.9g} s lies {off.max():.3f} CLK cycles off a whole number of cycles "
                f"from the edge at {self.origin:.9g} s: wrong CLK frequency or broken PHASE"
            )
        close = np.flatnonzero(np.diff(whole[used]) < 1)
        if close.size:
            edge = used[int(close[0])]
            raise MeasureError(
                f"PHASE edges at {self.edges[edge]:.9g} and {self.edges[edge + 1]:.9g} s are less than a CLK cycle apart"
            )

    def periods(self, start, stop, what, wanted=None):
        """First edges of the whole chopper periods in a span, pairs counted from its first PHASE edge."""
        index = self.inside(start, stop, what)
        count = (index.size - 1) // 2
        if count < 1:
            raise MeasureError(
                f"{what} {start:.6g} to {stop:.6g} s holds no whole chopper period: {index.size} PHASE edges, 3 needed"
            )
        if wanted is not None:
            if count < wanted:
                raise MeasureError(
                    f"{what} {start:.6g} to {stop:.6g} s holds {count} whole chopper periods, not {wanted}"
                )
            count = wanted
        starts = index[0] + 2 * np.arange(count)
        if self.half is not None:
            for edge in np.concatenate((starts, starts + 1)):
                cycles = (self.positions[edge + 1] - self.positions[edge]) // self.per_cycle
                if cycles != self.half:
                    raise MeasureError(
                        f"the half period from the PHASE edge at {self.edges[edge]:.9g} s lasts {cycles} CLK cycles, "
                        f"not {self.half}"
                    )
        return starts

    def window(self, edge):
        """Signed samples from t_blank after one PHASE edge to the next."""
        first = self.positions[edge] + self.blank
        stop = self.positions[edge + 1]
        if stop <= first:
            raise MeasureError(f"the half period from {self.edges[edge]:.6g} s is no longer than t_blank")
        times = self.origin + (np.arange(first, stop) + 0.5) / self.rate
        sign = -1.0 if self.rising[edge] else 1.0
        return sign * np.interp(times, self.t, self.signal)

    def average(self, starts):
        """D over every sample of the pairs of half periods that begin at the given edges."""
        samples = np.concatenate([self.window(edge + half) for edge in starts for half in (0, 1)])
        return float(np.mean(samples))


# OPTIONS

def whole_number(text, flag):
    try:
        value = int(str(text).strip())
    except ValueError:
        raise MeasureError(f"{flag}: '{text}' is not a whole number")
    if value < 1:
        raise MeasureError(f"{flag} must be at least 1")
    return value


def span(args, name):
    return parse_window(cli.option(getattr(args, name), f"--{name}"), f"--{name}")


def disjoint(args, first, second, allowed=0.0):
    one, other = span(args, first), span(args, second)
    if min(one[1], other[1]) - max(one[0], other[0]) > allowed:
        raise MeasureError(f"--{first} and --{second} overlap")


def converter(args, wave, start, stop):
    """An ADC locked to the first PHASE edge from start, checked against every edge up to stop."""
    vdd = cli.number(args.vdd, "--vdd", "SIGNOFF_VDD")
    clock = cli.number(args.clk, "--clk")
    per_cycle = whole_number(args.samples, "--samples")
    blank = cli.number(args.blank, "--blank")
    if not vdd > 0:
        raise MeasureError(f"--vdd {vdd:g} V must be positive")
    if not clock > 0:
        raise MeasureError(f"--clk {clock:g} Hz must be positive")
    if blank < 0:
        raise MeasureError(f"--blank {blank:g} s must not be negative")
    half = whole_number(args.half, "--half") if args.half is not None else None
    return Adc(wave, vdd, clock, per_cycle, blank, start, stop, half)


def load(args, columns=COLUMNS):
    return read_waveform(cli.run_dir(args) / (args.file or f"{args.mode}.dat"), columns)


def demodulated(args, *names):
    """D over the whole periods of each named span, in volts at the output."""
    spans = [span(args, name) for name in names]
    wanted = whole_number(args.periods, "--periods") if args.periods is not None else None
    wave = load(args)
    for name, (start, stop) in zip(names, spans):
        check_span(wave["time"], start, stop, f"--{name}")

    adc = converter(args, wave, min(start for start, _ in spans), max(stop for _, stop in spans))
    return [adc.average(adc.periods(start, stop, f"--{name}", wanted)) for name, (start, stop) in zip(names, spans)]


# MODES

def function(args):
    vid = cli.number(args.vid, "--vid", "SIGNOFF_VID")
    if vid == 0:
        raise MeasureError("--vid must not be zero, the chord gain divides by it")
    # The spans may share the PHASE edge at which vid steps, so they may overlap by less than a CLK cycle.
    disjoint(args, "zero", "signal", 0.99 / cli.number(args.clk, "--clk"))
    zero, signal = demodulated(args, "zero", "signal")

    gain = (signal - zero) / vid
    error = max(abs(zero), abs(signal - GAIN * vid)) / GAIN
    return [("error_mv", 1e3 * error), ("gain_min", gain), ("gain_max", gain),
            ("d0_mv", 1e3 * zero), ("dvid_mv", 1e3 * signal)]


def offset(args):
    (value,) = demodulated(args, "window")
    return [("vos_mv", 1e3 * value / GAIN)]


def pin_peak(args, name):
    """Peak at the carrier of the pin column, over the whole carrier periods of a span; None without --pin."""
    if args.pin is None:
        return None
    wanted = cli.number(cli.option(args.peak, "--peak"), "--peak")
    if not wanted > 0:
        raise MeasureError(f"--peak {wanted:g} V must be positive")
    wave = load(args, COLUMNS + [args.pin])
    start, stop = span(args, name)
    check_span(wave["time"], start, stop, f"--{name}")
    clock = cli.number(args.clk, "--clk")
    start, _, periods = whole_periods(start, stop, clock)
    peak = fundamental_amplitude(wave["time"], wave[args.pin], start, periods, clock)
    if abs(peak - wanted) > PEAK_TOLERANCE * wanted:
        raise MeasureError(f"{args.pin} has {1e3 * peak:.4g} mV peak over --{name}, not within "
                           f"{PEAK_TOLERANCE:.0%} of {1e3 * wanted:.4g} mV")
    return peak


def shift(args):
    """D's input-referred change from the base span to the end span, and the pin's checked peak."""
    if span(args, "base")[1] > span(args, "end")[0]:
        raise MeasureError("--base must end before --end starts")
    base, end = demodulated(args, "base", "end")
    return (end - base) / GAIN, base, end, pin_peak(args, "end")


def emi(args):
    change, base, end, peak = shift(args)
    figures = [("dc_shift_mv", 1e3 * change), ("d_base_mv", 1e3 * base), ("d_end_mv", 1e3 * end)]
    return figures + ([("pin_peak_mv", 1e3 * peak)] if peak is not None else [])


def emirr(args):
    if args.pin is None:
        raise MeasureError("emirr needs --pin and --peak, the wave's pin and its peak")
    change, base, end, peak = shift(args)
    if change == 0:
        raise MeasureError("D did not move at all, so the rejection has no finite value")
    return [("shift_mv", 1e3 * change), ("emirr_db", 20 * math.log10(peak / abs(change))),
            ("d_base_mv", 1e3 * base), ("d_end_mv", 1e3 * end), ("pin_peak_mv", 1e3 * peak)]


def rejection(change, difference, what):
    if difference == 0:
        raise MeasureError(f"D is exactly equal {what}, so the rejection has no finite value")
    return 20 * math.log10(change / abs(difference))


def cmrr(args):
    change = cli.number(args.dvcm, "--dvcm")
    if not change > 0:
        raise MeasureError(f"--dvcm {change:g} V must be positive")
    disjoint(args, "low", "high")
    names = ["low", "high"] + (["repeat"] if args.repeat is not None else [])
    values = demodulated(args, *names)
    low, high = values[0], values[1]

    figures = [("cmrr_db", rejection(change, high - low, "at both common modes")),
               ("cmrr_input_db", rejection(GAIN * change, high - low, "at both common modes")),
               ("d_low_mv", 1e3 * low), ("d_high_mv", 1e3 * high)]
    if args.repeat is not None:
        figures.append(("floor_db", rejection(change, values[2] - low, "in --low and --repeat")))
    return figures


def check_final(values, target, label):
    """Refuse a dead macro, or one whose final pair's D is not target; label names target in the message."""
    if abs(values[-1] - target) >= FINAL_LIMIT:
        raise MeasureError(
            f"final pair's D is {1e3 * values[-1]:.4g} mV, not within {1e3 * FINAL_LIMIT:g} mV "
            f"of {label} = {1e3 * target:.4g} mV"
        )


def first_settled(values, band):
    """Index of the first pair from which every pair stays within band of the final pair."""
    outside = np.flatnonzero(np.abs(values - values[-1]) > band)
    first = int(outside[-1]) + 1 if outside.size else 0
    settled = values.size - first
    if settled < SETTLED_PAIRS:
        raise MeasureError(f"run too short: {settled} settled pairs at its end, {SETTLED_PAIRS} needed")
    return first


def wake(args):
    release = cli.number(args.release, "--release")
    vstep = cli.number(args.vstep, "--vstep", "SIGNOFF_VSTEP")
    if vstep == 0:
        raise MeasureError("--vstep must not be zero, the band is 1 % of the output step")

    wave = load(args)
    stop = wave["time"][-1]
    check_span(wave["time"], release, stop, "--release")
    adc = converter(args, wave, release, stop)
    starts = adc.periods(release, stop, "the record after --release")
    values = np.array([adc.average([edge]) for edge in starts])

    target = GAIN * vstep
    check_final(values, target, "10 vstep")
    first = first_settled(values, WAKE_BAND * abs(target))
    return [("t_wake_us", 1e6 * (adc.edges[starts[first] + 2] - release))]


def chopper_period(args, wave, start, stop):
    """The first whole chopper period in a span: three PHASE edges, with two equal halves of whole CLK cycles."""
    vdd = cli.number(args.vdd, "--vdd", "SIGNOFF_VDD")
    clock = cli.number(args.clk, "--clk")
    edges, _ = phase_edges(wave["time"], wave["phase"], vdd)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(
            f"span {start:.6g} to {stop:.6g} s holds no whole chopper period: {edges.size} PHASE edges, 3 needed"
        )
    halves = np.diff(edges[:3]) * clock
    if np.max(np.abs(halves - np.round(halves))) > GRID_TOLERANCE or round(halves[0]) != round(halves[1]):
        raise MeasureError(
            f"the chopper period from {edges[0]:.9g} s has halves of {halves[0]:.3f} and {halves[1]:.3f} CLK cycles, "
            "not two equal whole numbers"
        )
    return edges[0], edges[2]


def supply(args):
    clock = cli.number(args.clk, "--clk")
    on, off = span(args, "on"), span(args, "off")
    wave = load(args, SUPPLY_COLUMNS)
    t = wave["time"]
    for name, (start, stop) in (("on", on), ("off", off)):
        check_span(t, start, stop, f"--{name}")

    # PD low over one chopper period, PD high over whole CLK cycles
    windows = {"on": chopper_period(args, wave, *on), "off": whole_periods(*off, clock)[:2]}

    figures = []
    for name, column, window in (("idd_ua", "idd", "on"), ("logic_ua", "logic", "on"),
                                 ("ipd_ua", "idd", "off"), ("logic_pd_ua", "logic", "off")):
        mean = window_mean(t, wave[column], *windows[window])
        if not mean > 0:
            raise MeasureError(f"{name}: mean current {mean * 1e6:.4g} uA over --{window} is not positive "
                               "(check the ammeter's sign, and that the clock block is on transistors)")
        figures.append((name, 1e6 * mean))
    return figures


def overlaps(t, first, second, rail, start):
    """Intervals from start in which both gates stand above half the rail, and their total length."""
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"record ends before the overlap check starts at {start:.6g} s")
    t = t[after]
    both = (first[after] > rail[after] / 2) & (second[after] > rail[after] / 2)
    count = int(both[0]) + int(np.count_nonzero(both[1:] & ~both[:-1]))
    weight = (both[1:].astype(float) + both[:-1]) / 2
    return count, float(np.sum(weight * np.diff(t)))


def startup(args):
    ramp_end = cli.number(args.ramp_start, "--ramp-start") + cli.number(args.ramp, "--ramp", "SIGNOFF_RAMP")
    vid = cli.number(args.vid, "--vid", "SIGNOFF_VID")
    clock = cli.number(args.clk, "--clk")
    delay = cli.number(args.clk_delay, "--clk-delay")
    if vid == 0:
        raise MeasureError("--vid must not be zero, the band is 1 % of 10 vid")
    wave = load(args, STARTUP_COLUMNS)
    t = wave["time"]
    if not t[0] <= ramp_end < t[-1]:
        raise MeasureError(f"record covers {t[0]:.6g} to {t[-1]:.6g} s, which does not hold the ramp's end {ramp_end:.6g} s")

    # checks from the first CLK rising edge at or after the ramp's end
    start = delay + math.ceil((ramp_end - delay) * clock - 1e-9) / clock
    count, both = overlaps(t, wave["ph1"], wave["ph2"], wave["vddf"], start)

    adc = converter(args, wave, start, t[-1])
    starts = adc.periods(start, t[-1], "the record after the first CLK edge after the ramp")
    values = np.array([adc.average([edge]) for edge in starts])
    target = GAIN * vid
    check_final(values, target, "10 vid")
    settled = adc.edges[starts[first_settled(values, WAKE_BAND * abs(target))] + 2]
    return [("overlaps", count), ("overlap_ns", 1e9 * both), ("t_start_us", 1e6 * (settled - ramp_end)),
            ("d_error_mv", 1e3 * (values[-1] - target)),
            ("vddf_ramp_v", float(np.interp(ramp_end, t, wave["vddf"]))),
            ("vddf_settled_v", float(np.interp(settled, t, wave["vddf"])))]


# COMMAND LINE

def common_options():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", default=argparse.SUPPRESS, help="run folder holding the waveforms (default from SIGNOFF_DIR)")
    common.add_argument("--file", help="waveform in the run folder (default MODE.dat)")
    common.add_argument("--vdd", help="supply, V, whose half is PHASE's threshold (default from SIGNOFF_VDD)")
    common.add_argument("--clk", default="13.56meg", help="CLK frequency, Hz (default 13.56meg)")
    common.add_argument("--samples", default="8", help="ADC samples a CLK cycle (default 8)")
    common.add_argument("--blank", default="3u", help="t_blank after each PHASE edge, s (default 3u)")
    common.add_argument("--half", help="CLK cycles that every half period averaged must last (default any)")
    return common


def pin_options(parser):
    parser.add_argument("--pin", help="column of the pin that carries the wave, checked over --end")
    parser.add_argument("--peak", help="peak that the pin must carry at the CLK frequency, V")


def spans_option(parser):
    parser.add_argument("--periods", help="whole chopper periods averaged in each span (default every one it holds)")


def build_parser():
    parser = cli.parser("chop", "The ADC of the chopped macro: OUT - REF demodulated by PHASE over whole chopper periods.")
    modes = parser.add_subparsers(dest="mode", required=True, metavar="MODE")
    common = common_options()

    mode = modes.add_parser("function", parents=[common], help="D(0), then D(vid), one vid a run")
    mode.add_argument("--zero", help="span at vid = 0, START:STOP, s")
    mode.add_argument("--signal", help="span at vid, START:STOP, s")
    mode.add_argument("--vid", help="input vid, V (default from SIGNOFF_VID)")
    spans_option(mode)

    mode = modes.add_parser("offset", parents=[common], help="input offset D/10")
    mode.add_argument("--window", help="span START:STOP, s")
    spans_option(mode)

    mode = modes.add_parser("emi", parents=[common], help="shift of D under a supply interferer")
    mode.add_argument("--base", help="span before the interferer, START:STOP, s")
    mode.add_argument("--end", help="span under the interferer, START:STOP, s")
    pin_options(mode)
    spans_option(mode)

    mode = modes.add_parser("emirr", parents=[common], help="EMI rejection of D under a wave at one input pin")
    mode.add_argument("--base", help="span before the wave, START:STOP, s")
    mode.add_argument("--end", help="span under the wave, START:STOP, s")
    pin_options(mode)
    spans_option(mode)

    mode = modes.add_parser("cmrr", parents=[common], help="rejection of a common-mode change in D")
    mode.add_argument("--low", help="span at the first common mode, START:STOP, s")
    mode.add_argument("--high", help="span at the second common mode, START:STOP, s")
    mode.add_argument("--dvcm", help="common-mode change between the spans, V")
    mode.add_argument("--repeat", help="a second span at the first common mode, START:STOP, s; prints floor_db")
    spans_option(mode)

    mode = modes.add_parser("wake", parents=[common], help="time from PD release until every pair's D has settled")
    mode.add_argument("--release", help="PD release time, s")
    mode.add_argument("--vstep", help="input step vid, V (default from SIGNOFF_VSTEP)")

    mode = modes.add_parser("supply", parents=[common], help="VDD pin and logic currents with PD low and PD high")
    mode.add_argument("--on", help="span with PD low holding a whole chopper period, START:STOP, s")
    mode.add_argument("--off", help="span with PD high, averaged over the whole CLK cycles it holds, START:STOP, s")

    mode = modes.add_parser("startup", parents=[common],
                            help="power-on: switch-gate overlaps and the time until every pair's D has settled")
    mode.add_argument("--ramp", help="VDD ramp time, s (default from SIGNOFF_RAMP)")
    mode.add_argument("--ramp-start", default="1u", help="start of the VDD ramp, s (default 1u)")
    mode.add_argument("--vid", help="input vid, V (default from SIGNOFF_VID)")
    mode.add_argument("--clk-delay", default="0", help="time of a CLK rising edge, s (default 0)")
    return parser


MODES = {"function": function, "offset": offset, "emi": emi, "emirr": emirr, "cmrr": cmrr, "wake": wake, "supply": supply,
         "startup": startup}


def measure(argv=None):
    args = cli.parse(build_parser(), argv)
    return MODES[args.mode](args)


def main(argv=None):
    return cli.main(measure, "chop", argv)


if __name__ == "__main__":
    raise SystemExit(main())

"""Figures of the chopper drive and switch decks, printed as name = value."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.waveform import MeasureError, read_waveform, window_mean  # noqa: E402

CLOCK = 1 / 13.56e6
HALF = 64 * CLOCK
CORE_INPUT = 0.5e-12       # each core input, as loaded in the drive deck
FLOAT_TIME = 60e-9         # after a phase turns off, before the other turns on
DIP_WINDOW = 60e-9
ON_LOW = 0.1               # of VDDF: an NMOS gate above it, or a PMOS gate below
ON_HIGH = 0.9              # 1 - ON_LOW, is counted as on
DEVICE_ON = 0.3            # gate drive against the input, below every corner's threshold, for the power-on check
SETTLED = 0.99             # VDDF over VDD for the edges, dips and injection to be judged
DRIVERS_UP = 0.5           # VDDF over VDD from which the phases must never be on together
INPUT_LOW, INPUT_HIGH = 0.6, 1.2

DRIVE_COLUMNS = ["v(vdd)", "v(vddf)", "v(pd)", "v(ph1in)", "v(ph2in)", "v(ph1)", "v(ph1b)", "v(ph2)",
                 "v(ph2b)", "v(a)", "v(b)", "v(inp)", "i(vdd)"]


# CROSSINGS

def crossings(t, y, level, direction):
    """Interpolated times at which y crosses level, rising (+1) or falling (-1)."""
    above = y > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def first_crossing(t, y, level, direction, start, stop=np.inf, what="signal"):
    times = crossings(t, y, level, direction)
    times = times[(times >= start) & (times <= stop)]
    if times.size == 0:
        kind = "rising" if direction > 0 else "falling"
        raise MeasureError(f"{what}: no {kind} crossing of {level:.4g} between {start:.6g} and {min(stop, t[-1]):.6g} s")
    return float(times[0])


def settle_time(t, y, target, fraction=SETTLED):
    """First time y reaches fraction of target."""
    if y[-1] < fraction * target:
        raise MeasureError(f"VDDF ends at {y[-1]:.4g} V, below {fraction:.0%} of {target:.4g} V")
    return first_crossing(t, y, fraction * target, +1, t[0], what="VDDF") if y[0] < fraction * target else float(t[0])


# ON-RESISTANCE

def efold_voltage(v, ron):
    """Input change over which the switch conductance changes by a factor e."""
    conductance = 1 / ron
    with np.errstate(divide="ignore"):
        return conductance / np.abs(np.gradient(conductance, v))


def ron_figures(v, ron, vdd, low=INPUT_LOW, high=INPUT_HIGH):
    if v.size < 5 or np.any(np.diff(v) <= 0):
        raise MeasureError("on-resistance sweep: input voltage must rise through at least 5 points")
    if not (v[0] <= low and v[-1] >= high and v[0] <= vdd / 2 <= v[-1]):
        raise MeasureError(f"on-resistance sweep {v[0]:.3g} to {v[-1]:.3g} V does not cover {low} to {high} V and VDD/2")
    if np.any(ron <= 0):
        raise MeasureError("on-resistance sweep: a resistance is zero or negative, the switch is not driven")
    inside = (v >= low - 1e-9) & (v <= high + 1e-9)
    worst = int(np.argmax(np.where(inside, ron, -np.inf)))
    efold = efold_voltage(v, ron)
    flattest = int(np.argmin(np.where(inside, efold, np.inf)))
    return {
        "mid_kohm": float(np.interp(vdd / 2, v, ron)) / 1e3,
        "max_kohm": float(ron[worst]) / 1e3,
        "max_at_v": float(v[worst]),
        "efold_mid_mv": float(np.interp(vdd / 2, v, efold)) * 1e3,
        "efold_min_mv": float(efold[flattest]) * 1e3,
        "efold_min_at_v": float(v[flattest]),
    }


# PHASE OVERLAP

def phase_on(gate, gate_bar, vddf):
    return (gate > ON_LOW * vddf) | (gate_bar < ON_HIGH * vddf)


def device_on(gate, gate_bar, channel):
    """Either device of a phase's gates driven past DEVICE_ON against the channel, whatever VDDF is."""
    return (gate - channel > DEVICE_ON) | (channel - gate_bar > DEVICE_ON)


def last_overlap(t, on1, on2):
    """Last sample time at which both phases are on, or None."""
    both = np.flatnonzero(on1 & on2)
    return float(t[both[-1]]) if both.size else None


def on_intervals(t, on):
    """(first, last) sample time of each run of samples that are on."""
    edges = np.diff(on.astype(int))
    starts = list(np.flatnonzero(edges == 1) + 1)
    stops = list(np.flatnonzero(edges == -1))
    if on[0]:
        starts.insert(0, 0)
    if on[-1]:
        stops.append(on.size - 1)
    return [(float(t[a]), float(t[b])) for a, b in zip(starts, stops)]


def phase_gap(t, on1, on2):
    """Shortest time between one phase's last on sample and the other's first; negative if they overlap."""
    both = on1 & on2
    if both.any():
        first = int(np.flatnonzero(both)[0])
        return -float(np.count_nonzero(both)), float(t[first])
    intervals = sorted([(a, b, 1) for a, b in on_intervals(t, on1)] + [(a, b, 2) for a, b in on_intervals(t, on2)])
    gaps = [nxt[0] - cur[1] for cur, nxt in zip(intervals, intervals[1:]) if cur[2] != nxt[2]]
    if not gaps:
        raise MeasureError("phases: no change from one phase to the other in the record")
    return float(min(gaps)), None


# EDGES

def input_edges(t, wave, start, vdd):
    """Phase input edges after start as (time, phase, rising)."""
    edges = []
    for phase in (1, 2):
        signal = wave[f"v(ph{phase}in)"]
        for rising in (True, False):
            for time in crossings(t, signal, vdd / 2, +1 if rising else -1):
                if time >= start:
                    edges.append((float(time), phase, rising))
    return sorted(edges)


def edge_timing(t, wave, edges):
    """Worst delay and 10-90 % transition of PHx and PHxB after their input edges."""
    delays, transitions = [], []
    for time, phase, rising in edges:
        vddf = float(np.interp(time, t, wave["v(vddf)"]))
        stop = time + FLOAT_TIME
        for name, out_rising in ((f"v(ph{phase})", rising), (f"v(ph{phase}b)", not rising)):
            direction = +1 if out_rising else -1
            y = wave[name]
            middle = first_crossing(t, y, vddf / 2, direction, time, stop, name)
            low = first_crossing(t, y, ON_LOW * vddf, direction, time - 1e-9, stop, name)
            high = first_crossing(t, y, ON_HIGH * vddf, direction, time - 1e-9, stop, name)
            delays.append(middle - time)
            transitions.append(abs(high - low))
    if not delays:
        raise MeasureError("no phase input edge after the drivers settled")
    return max(delays), max(transitions)


def edge_dips(t, vddf, edges):
    """VDDF just before each edge less its lowest value in the following window, by edge kind."""
    dips = {}
    for time, phase, rising in edges:
        before = float(np.interp(time - 1e-9, t, vddf))
        inside = (t >= time) & (t <= time + DIP_WINDOW)
        if not inside.any():
            raise MeasureError(f"no samples of VDDF within {DIP_WINDOW:g} s after the edge at {time:.6g} s")
        kind = f"ph{phase}_{'on' if rising else 'off'}"
        dips.setdefault(kind, []).append(before - float(vddf[inside].min()))
    return dips


def injection(t, wave, edges, capacitance=CORE_INPUT):
    """Charge left on each core input as each phase turns off, from the step of the floating node."""
    charges = {}
    for time, phase, rising in edges:
        if rising or time + FLOAT_TIME > t[-1]:
            continue
        for node in ("a", "b"):
            y = wave[f"v({node})"]
            step = float(np.interp(time + FLOAT_TIME, t, y) - np.interp(time - 1e-9, t, y))
            charges.setdefault(f"{node}_ph{phase}_off", []).append(step * capacitance)
    if len(charges) < 4:
        raise MeasureError("both phases must turn off early enough in the record to read the injection")
    return {kind: float(np.mean(values)) for kind, values in sorted(charges.items())}


def whole_period(edges):
    """The last whole chopper period between two PH1 turn-offs."""
    offs = [time for time, phase, rising in edges if phase == 1 and not rising]
    if len(offs) < 2:
        raise MeasureError("fewer than two PH1 turn-offs after the drivers settled, no whole period")
    return offs[-2], offs[-1]


# COMMANDS

def report(name, value, unit_format="{:.4g}"):
    print(f"{name} = {unit_format.format(value)}")


def command_ron(folder):
    sweep = read_waveform(folder / "ron.txt", ["v(vdd)", "ron_a", "ron_b", "ron_ref", "vth_n", "vth_p", "vth_ref"],
                          scale="v-sweep")
    v, vdd = sweep["v-sweep"], float(sweep["v(vdd)"][0])
    for name, column in (("switch", "ron_a"), ("reference", "ron_ref")):
        for key, value in ron_figures(v, sweep[column], vdd).items():
            report(f"{name}_{key}", value)
    for point in (0.5, 0.6, vdd / 2, 1.0, 1.2, 1.3):
        report(f"switch_kohm_at_{point:.2f}V", float(np.interp(point, v, sweep["ron_a"])) / 1e3)
    report("switch_ab_mismatch_pct", 100 * float(np.max(np.abs(sweep["ron_a"] / sweep["ron_b"] - 1))))
    mid = vdd / 2
    report("nmos_overdrive_mid_v", vdd - mid - float(np.interp(mid, v, sweep["vth_n"])))
    report("pmos_overdrive_mid_v", mid - float(np.interp(mid, v, np.abs(sweep["vth_p"]))))
    report("reference_nmos_overdrive_mid_v", vdd - mid - float(np.interp(mid, v, sweep["vth_ref"])))
    for side in ("above", "below"):
        leak = read_waveform(folder / f"leak_{side}.txt", [f"leak_{side}"], scale="v-sweep")
        if leak["v-sweep"].size != v.size:
            raise MeasureError(f"leak_{side}.txt has {leak['v-sweep'].size} points, the sweep {v.size}")
        report(f"off_leak_{side}_max_pa", float(np.max(np.abs(leak[f"leak_{side}"]))) * 1e12)


def command_drive(folder):
    wave = read_waveform(folder / "drive.txt", DRIVE_COLUMNS)
    t, vdd, vddf = wave["time"], float(wave["v(vdd)"][-1]), wave["v(vddf)"]
    for time in (1e-6, 2e-6, 5e-6, 10e-6):
        if time > t[-1]:
            raise MeasureError(f"record ends at {t[-1]:.6g} s, before {time:g} s")
        report(f"vddf_pct_at_{time * 1e6:g}us", 100 * float(np.interp(time, t, vddf)) / vdd)
    settled = settle_time(t, vddf, vdd)
    report("vddf_99pct_us", settled * 1e6)

    edges = input_edges(t, wave, settled, vdd)
    on1 = phase_on(wave["v(ph1)"], wave["v(ph1b)"], vddf)
    on2 = phase_on(wave["v(ph2)"], wave["v(ph2b)"], vddf)
    checked_from = settle_time(t, vddf, vdd, DRIVERS_UP)
    report("phase_check_from_us", checked_from * 1e6)
    judged = t >= checked_from
    power_on = last_overlap(t, device_on(wave["v(ph1)"], wave["v(ph1b)"], wave["v(inp)"]),
                            device_on(wave["v(ph2)"], wave["v(ph2b)"], wave["v(inp)"]))
    report("poweron_overlap_end_us", 0.0 if power_on is None else power_on * 1e6)
    gap, overlap_at = phase_gap(t[judged], on1[judged], on2[judged])
    delay, transition = edge_timing(t, wave, edges)
    report("edge_delay_max_ns", delay * 1e9)
    report("edge_transition_max_ns", transition * 1e9)
    dips = edge_dips(t, vddf, edges)
    for kind, values in sorted(dips.items()):
        report(f"vddf_dip_{kind}_max_mv", max(values) * 1e3)
    report("vddf_dip_spread_mv", max(max(values) - min(values) for values in dips.values()) * 1e3)
    charges = injection(t, wave, edges)
    for kind, charge in charges.items():
        report(f"injection_{kind}_fc", charge * 1e15)
    report("injection_spread_fc", (max(charges.values()) - min(charges.values())) * 1e15)
    start, stop = whole_period(edges)
    report("drive_current_na", -window_mean(t, wave["i(vdd)"], start, stop) * 1e9)
    if overlap_at is not None:
        print(f"chop_figures: PH1 and PH2 on together from {overlap_at:.6g} s", file=sys.stderr)
        return 1
    report("phase_gap_ns", gap * 1e9)
    return 0


def command_release(folder):
    wave = read_waveform(folder / "drive.txt", ["v(vdd)", "v(vddf)", "v(pd)"])
    t, vdd, vddf = wave["time"], float(wave["v(vdd)"][-1]), wave["v(vddf)"]
    for time in (1e-6, 1.2e-6, 2e-6):
        report(f"vddf_pct_at_{time * 1e6:g}us", 100 * float(np.interp(time, t, vddf)) / vdd)
    report("vddf_99pct_us", settle_time(t, vddf, vdd) * 1e6)
    release = first_crossing(t, wave["v(pd)"], vdd / 2, -1, 2e-6, what="PD")
    after = (t >= release) & (t <= release + 3e-6)
    if t[-1] < release + 3e-6:
        raise MeasureError(f"record ends {(t[-1] - release) * 1e6:.3g} us after PD falls, 3 us are needed")
    report("release_step_mv", float(np.max(np.abs(vddf[after] - wave["v(vdd)"][after]))) * 1e3)


def command_static(folder):
    wave = read_waveform(folder / "static.txt", ["i(vdd)", "i(vcm)"])
    t = wave["time"]
    if t[-1] < 20e-6:
        raise MeasureError(f"record ends at {t[-1]:.6g} s, 20 us are needed")
    report("supply_current_na", -window_mean(t, wave["i(vdd)"], t[-1] - 10e-6, t[-1]) * 1e9)
    report("bridge_current_na", -window_mean(t, wave["i(vcm)"], t[-1] - 10e-6, t[-1]) * 1e9)


def command_ac(folder, frequency=13.56e6):
    sweep = read_waveform(folder / "ac.txt", ["gain_db"], scale="frequency")
    f, gain = sweep["frequency"], sweep["gain_db"]
    if not f[0] <= 1e3 or not f[-1] >= frequency:
        raise MeasureError(f"sweep {f[0]:.3g} to {f[-1]:.3g} Hz does not hold 1 kHz and {frequency:g} Hz")
    corner = crossings(np.log10(f), gain, gain[0] - 10 * np.log10(2), -1)
    if corner.size == 0:
        raise MeasureError("VDDF never falls 3 dB below its low-frequency level")
    report("low_frequency_db", float(gain[0]))
    report("corner_khz", 10 ** float(corner[0]) / 1e3)
    report("rejection_db", -float(np.interp(np.log10(frequency), np.log10(f), gain)))


COMMANDS = {"ron": command_ron, "drive": command_drive, "release": command_release, "static": command_static,
            "ac": command_ac}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=COMMANDS)
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    try:
        return COMMANDS[args.kind](args.folder) or 0
    except MeasureError as error:
        print(f"chop_figures: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

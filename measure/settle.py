import numpy as np

from measure.design import check_alive
from measure.waveform import MeasureError, window_mean

FINAL_LIMIT = 0.05    # allowed distance of the final OUT - REF from its target, V


def final_window(t, final_window_length, start):
    """The last final_window_length of the record, which must begin after start."""
    if not final_window_length > 0:
        raise MeasureError("the final window must be longer than zero")
    if start < t[0]:
        raise MeasureError(f"record starts at {t[0]:.6g} s, after the start time {start:.6g} s")
    begin = t[-1] - final_window_length
    if begin < start:
        raise MeasureError(
            f"record ends at {t[-1]:.6g} s, too short for a {final_window_length:.3g} s final window after {start:.6g} s"
        )
    return begin, t[-1]


def final_value(t, y, final_window_length, start):
    begin, end = final_window(t, final_window_length, start)
    return window_mean(t, y, begin, end)


def check_final_output(wave, final_window_length, start, target, corner, label):
    """Refuse a dead macro, or one whose final OUT - REF is not target; label names target in the message."""
    t = wave["time"]
    check_alive(final_value(t, wave["idd"], final_window_length, start), corner)
    out_final = final_value(t, wave["out"], final_window_length, start)
    ref_final = final_value(t, wave["ref"], final_window_length, start)
    if abs(out_final - ref_final - target) >= FINAL_LIMIT:
        raise MeasureError(
            f"final OUT - REF is {1e3 * (out_final - ref_final):.4g} mV, not within "
            f"{1e3 * FINAL_LIMIT:g} mV of {label} = {1e3 * target:.4g} mV"
        )
    return out_final


def _crossing(t, y, index, level):
    """Time at which y crosses level between samples index and index + 1."""
    rise = y[index + 1] - y[index]
    if rise == 0:
        return t[index + 1]
    fraction = np.clip((level - y[index]) / rise, 0.0, 1.0)
    return t[index] + fraction * (t[index + 1] - t[index])


def settle_time(t, y, start, band, final_window_length, name="signal", unit="mV", scale=1e3):
    """Time from start until y last leaves the band around its final value, never below 0. Messages give
    the band in unit, which is scale times y's own."""
    if not band > 0:
        raise MeasureError(f"settling band {band:g} must be positive")
    final = final_value(t, y, final_window_length, start)
    error = y - final
    outside = np.abs(error) > band

    begin = t[-1] - final_window_length
    late = outside & (t >= begin)
    if late.any():
        worst = float(np.max(np.abs(error[t >= begin])))
        raise MeasureError(
            f"{name} never settled: it leaves the {band * scale:.3g} {unit} band by up to {worst * scale:.3g} {unit} "
            f"inside the final window from {begin:.6g} s"
        )

    if not outside.any():
        return 0.0, final
    last = int(np.flatnonzero(outside)[-1])
    level = final + np.sign(error[last]) * band
    instant = _crossing(t, y, last, level)
    return max(0.0, float(instant - start)), final


def first_entry(t, y, start, band, final, name="signal"):
    """First time from start at which y comes within band of final."""
    after = t >= start
    if not after.any():
        raise MeasureError(f"{name}: record ends before {start:.6g} s")
    y_start = np.interp(start, t, y)
    if abs(y_start - final) <= band:
        return 0.0
    times = np.concatenate(([start], t[after]))
    values = np.concatenate(([y_start], y[after]))
    inside = np.flatnonzero(np.abs(values - final) <= band)
    if not inside.size:
        raise MeasureError(f"{name} never comes within {band * 1e3:.3g} mV of its final value")
    index = int(inside[0]) - 1
    level = final + np.sign(values[index] - final) * band
    return float(_crossing(times, values, index, level) - start)

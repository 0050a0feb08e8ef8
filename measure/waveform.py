import math
import re
import warnings
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# SPICE NUMBERS

_NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?(s|v|a|hz|ohm)?$",
    re.IGNORECASE,
)
_SCALE = {
    None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
    "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6,
}


def parse_number(text, what="value"):
    match = _NUMBER.match(str(text).strip())
    if not match:
        raise MeasureError(f"{what}: '{text}' is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    value = float(match.group(1)) * _SCALE[suffix]
    if not math.isfinite(value):
        raise MeasureError(f"{what}: '{text}' is not finite")
    return value


def parse_window(text, what="window"):
    parts = str(text).split(":")
    if len(parts) != 2:
        raise MeasureError(f"{what}: '{text}' is not of the form START:STOP")
    start = parse_number(parts[0], what)
    stop = parse_number(parts[1], what)
    if not stop > start:
        raise MeasureError(f"{what}: stop {stop:g} s is not after start {start:g} s")
    return start, stop


# READER

class Waveform:
    def __init__(self, path, columns):
        self.path = Path(path)
        self.columns = columns

    def __getitem__(self, name):
        return self.columns[name]

    def __contains__(self, name):
        return name in self.columns


def _header(path, lines):
    """First non-blank line as column names, and the line number it came from."""
    for number, line in lines:
        names = line.split()
        if names:
            return number, names
    raise MeasureError(f"{path}: empty file")


def _read_fast(path):
    with open(path, encoding="utf-8") as stream:
        _, names = _header(path, enumerate(stream, 1))
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(stream, dtype=float, comments=None, ndmin=2)
    return names, data, None


def _read_slow(path):
    """Line by line, so that an error can name its line."""
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    _, names = _header(path, lines)
    rows, numbers = [], []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            bad = next(field for field in fields if not _is_float(field))
            raise MeasureError(f"{path}: line {number}: '{bad}' is not a number")
        numbers.append(number)
    data = np.array(rows, dtype=float).reshape(len(rows), len(names))
    return names, data, numbers


def _is_float(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _check(path, names, data, numbers, required, scale):
    def line(row):
        return f"line {numbers[row]}" if numbers else f"row {row + 1}"

    if names[0] != scale:
        raise MeasureError(f"{path}: first column is '{names[0]}', expected '{scale}'")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(
            f"{path}: column names repeated: {' '.join(repeated)} (write complex vectors as real and imaginary parts)"
        )
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {' '.join(missing)} (columns present: {' '.join(names)})")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header's {len(names)} columns")
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: only {data.shape[0]} data rows, the run is too short")

    bad = ~np.isfinite(data)
    if bad.any():
        raise MeasureError(f"{path}: {line(int(np.argwhere(bad)[0][0]))}: value is NaN or infinite")

    steps = np.diff(data[:, 0])
    if scale == "time":
        backwards = np.flatnonzero(steps < 0)
        if backwards.size:
            raise MeasureError(f"{path}: {line(int(backwards[0]) + 1)}: time goes backwards")
        if data[-1, 0] <= data[0, 0]:
            raise MeasureError(f"{path}: time does not advance")
    else:
        stalled = np.flatnonzero(steps <= 0)
        if stalled.size:
            raise MeasureError(f"{path}: {line(int(stalled[0]) + 1)}: {scale} does not increase")
        if data[0, 0] <= 0:
            raise MeasureError(f"{path}: {scale} must be positive")


def read_waveform(path, required, optional=(), scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    # The fast reader gives no line numbers, so any fault is read again line by line to report it.
    try:
        names, data, numbers = _read_fast(path)
        _check(path, names, data, numbers, required, scale)
    except (ValueError, UnicodeDecodeError, MeasureError):
        names, data, numbers = _read_slow(path)
        _check(path, names, data, numbers, required, scale)

    wanted = [names[0], *required, *[name for name in optional if name in names]]
    columns = {name: data[:, names.index(name)] for name in dict.fromkeys(wanted)}
    return Waveform(path, columns)


# WINDOW AVERAGES

def _covered(t, start, stop):
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(
            f"record covers {t[0]:.6g} to {t[-1]:.6g} s, which does not hold the window {start:.6g} to {stop:.6g} s"
        )
    return max(start, t[0]), min(stop, t[-1])


def window_mean(t, y, start, stop):
    """Trapezoid mean of y over [start, stop], interpolated at both edges."""
    if not stop > start:
        raise MeasureError(f"empty window {start:.6g} to {stop:.6g} s")
    start, stop = _covered(t, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.trapezoid(values, times) / (stop - start))


def whole_periods(start, stop, frequency):
    """The window from start holding the most whole periods that fit before stop."""
    if not frequency > 0:
        raise MeasureError(f"frequency {frequency:g} Hz must be positive")
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s holds no whole period at {frequency:g} Hz")
    return start, start + periods / frequency, periods


def fundamental_phasor(t, y, start, periods, frequency, points_per_period=256):
    """Peak phasor of the component of y at frequency, over whole periods from start, phase taken at start."""
    stop = start + periods / frequency
    _covered(t, start, stop)
    count = periods * points_per_period
    grid = start + np.arange(count) / (points_per_period * frequency)
    samples = np.interp(grid, t, y)
    return complex(2.0 * np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start))) / count)


def fundamental_amplitude(t, y, start, periods, frequency, points_per_period=256):
    """Peak amplitude of the component of y at frequency, over whole periods from start."""
    return abs(fundamental_phasor(t, y, start, periods, frequency, points_per_period))

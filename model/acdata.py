"""Small-signal results written by wrdata as real and imaginary columns over frequency."""
from pathlib import Path

import numpy as np

from model.spice import ModelError


def read(path, names):
    """Complex phasors for each name from its NAME_re and NAME_im columns, and the frequencies."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ModelError(f"{path}: empty file")
    header = lines[0].split()
    if header[0] != "frequency":
        raise ModelError(f"{path}: first column is '{header[0]}', expected 'frequency'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise ModelError(f"{path}: line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path}: line {number}: not a number") from None
    if not rows:
        raise ModelError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is NaN or infinite")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path}: frequencies are not positive and increasing")
    result = {}
    for name in names:
        try:
            result[name] = data[:, header.index(f"{name}_re")] + 1j * data[:, header.index(f"{name}_im")]
        except ValueError:
            raise ModelError(f"{path}: no columns {name}_re and {name}_im") from None
    return frequency, result


def write_control(filename, vectors, scale="1"):
    """Control lines that write each (name, expression) as NAME_re and NAME_im columns."""
    lines = []
    for name, expression in vectors:
        lines.append(f"let {name}_re = real({expression})*{scale}")
        lines.append(f"let {name}_im = imag({expression})*{scale}")
    columns = " ".join(f"{name}_re {name}_im" for name, _ in vectors)
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=12", f"wrdata {filename} {columns}"]
    return "\n".join(lines)

import os
import subprocess
import sys
from pathlib import Path

# one BLAS thread, for this process and every measurement it starts
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIGNOFF_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VSTEP", "SIGNOFF_RAMP", "SIGNOFF_VDD", "SIGNOFF_VID")

# CROSSINGS
# VDD current of the live macro and of one whose start-up never fires, uA, from the supply bench on
# the schematic at each crossing (the ff crossings with a dead bias at 1.62 V and 85 C, where leakage
# alone draws the most). The names are made up: a crossing's name must not matter.
CROSSINGS = [
    pytest.param("ss_85c", 245.3, 0.74, id="ss-85C"),
    pytest.param("ff_1v62", 312.5, 43.4, id="ff-1.62V"),
    pytest.param("ff_m40c", 297.5, 43.4, id="ff-minus40C"),
    pytest.param("ss_rc_low", 279.3, 0.0043, id="ss-passives-low"),
    pytest.param("ff_rc_high", 256.1, 41.1, id="ff-passives-high"),
]


def write_wave(path, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<20s}" for name in names) + "\n")
        for row in data:
            stream.write("".join(f" {value: .12e} " for value in row) + "\n")
    return path


def uneven_time(stop, mean_step, seed=1):
    """Non-uniform time points from 0 to stop, steps between 0.2 and 1.8 times mean_step."""
    generator = np.random.default_rng(seed)
    steps = mean_step * generator.uniform(0.2, 1.8, int(1.2 * stop / mean_step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


def with_knots(t, knots):
    return np.unique(np.concatenate((t, knots)))


class Result:
    def __init__(self, code, out, err):
        self.code, self.out, self.err = code, out, err

    def figures(self):
        values = {}
        for line in self.out.splitlines():
            if "=" in line:
                name, value = line.split("=")
                values[name.strip()] = float(value)
        return values


def assert_failed(result, *words):
    assert result.code != 0
    assert "=" not in result.out, result.out
    assert "error" in result.err
    for word in words:
        assert word in result.err, result.err


@pytest.fixture
def clean_env(monkeypatch):
    for name in SIGNOFF_VARIABLES:
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


@pytest.fixture
def run_module(clean_env, capsys):
    """Run a measurement in this process, the way its post script is called."""
    def run(module, folder, *args, **variables):
        clean_env.setenv("SIGNOFF_DIR", str(folder))
        for name, value in variables.items():
            clean_env.setenv(name, value)
        try:
            code = module.main(list(args))
        except SystemExit as stop:
            code = stop.code
        captured = capsys.readouterr()
        return Result(code, captured.out, captured.err)
    return run


def run_cli(name, folder, *args, **variables):
    """Run python3 -m measure.NAME from the project root, as signoff does."""
    env = {key: value for key, value in os.environ.items() if key not in SIGNOFF_VARIABLES}
    env["SIGNOFF_DIR"] = str(folder)
    env.update(variables)
    process = subprocess.run(
        [sys.executable, "-m", f"measure.{name}", *args],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=60,
    )
    return Result(process.returncode, process.stdout, process.stderr)

import csv
import subprocess
import sys

import numpy as np
import pytest

from model import sweep
from model.spice import ModelError
from tests.conftest import ROOT

COLLECT = ROOT / "design" / "sweep_collect.py"


def one_frequency():
    return (np.array([13.56e6]), np.array([50e-6]), np.array([54e-6]), np.array([4e-6]), np.array([5e-3]),
            np.array([0.2]))


def test_amplitude_rows_follow_the_square_law():
    rows = sweep.curve_rows("tt", *one_frequency(), amplitudes=[0.1, 0.2, 0.4])
    assert [row[2] for row in rows] == [0.1, 0.2, 0.4]
    assert [row[3] for row in rows] == pytest.approx([1e-3, 4e-3, 16e-3])     # mV
    assert [row[4] for row in rows] == pytest.approx([12.5e-3, 50e-3, 200e-3])
    assert [row[6] for row in rows] == pytest.approx([2.5, 5.0, 10.0])        # OUT ripple, linear
    assert [row[7] for row in rows] == pytest.approx([100, 200, 400])


def test_frequency_rows_keep_sign_and_order():
    rows = sweep.curve_rows("ss", np.array([1e6, 1e8]), np.array([1e-6, 2e-6]), np.array([3e-6, -5e-6]),
                            np.array([2e-6, -7e-6]), np.array([1e-3, 2e-3]), np.array([0.2, 0.2]))
    assert [row[1] for row in rows] == [1e6, 1e8]
    assert [row[3] for row in rows] == pytest.approx([2e-3, -7e-3])
    assert rows[1][0] == "ss"


def test_amplitude_sweep_refuses_several_frequencies():
    frequency, *rest = one_frequency()
    with pytest.raises(ModelError):
        sweep.curve_rows("tt", np.array([1e6, 2e6]), *[np.repeat(part, 2) for part in rest], amplitudes=[0.1])


def write_csv(path, rows):
    with open(path, "w", newline="") as stream:
        csv.writer(stream).writerows(rows)
    return path


def collect(*arguments):
    return subprocess.run([sys.executable, str(COLLECT), *map(str, arguments)], capture_output=True, text=True)


def test_collect_joins_under_one_header(tmp_path):
    for corner in ("tt", "ss"):
        (tmp_path / corner).mkdir()
        write_csv(tmp_path / corner / "s.csv", [["corner", "model_mv"], [corner, "0.004"]])
    done = collect(tmp_path / "out.csv", tmp_path / "tt", tmp_path / "ss", "--file", "s.csv")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "out.csv").read_text().splitlines() == ["corner,model_mv", "tt,0.004", "ss,0.004"]


@pytest.mark.parametrize("rows, message", [
    ([["corner", "model_mv"]], "holds no rows"),
    ([["corner", "model_mv"], ["tt"]], "line 2 has 1 fields"),
])
def test_collect_refuses_short_or_garbled_files(tmp_path, rows, message):
    write_csv(tmp_path / "a.csv", rows)
    done = collect(tmp_path / "out.csv", tmp_path / "a.csv", "--merge")
    assert done.returncode != 0 and message in done.stderr


def test_collect_refuses_missing_file_and_other_header(tmp_path):
    done = collect(tmp_path / "out.csv", tmp_path / "none.csv", "--merge")
    assert done.returncode != 0 and "does not exist" in done.stderr
    write_csv(tmp_path / "a.csv", [["corner", "model_mv"], ["tt", "1"]])
    write_csv(tmp_path / "b.csv", [["corner", "other"], ["tt", "1"]])
    done = collect(tmp_path / "out.csv", tmp_path / "a.csv", tmp_path / "b.csv", "--merge")
    assert done.returncode != 0 and "another header" in done.stderr

import shutil

import numpy as np
import pytest
from conftest import CASES, assert_failed, run_cli, uneven_time, with_knots, write_wave

from measure import startup
from measure.settle import settle_time
from measure.waveform import MeasureError

RAMP_START = 1e-6
RAMP = 1e-6
RAMP_END = RAMP_START + RAMP
REF = 0.9
FINAL = REF + 0.5 + 0.0123


def ringing_out(t, last_exit):
    """OUT that leaves the 5 mV band first near last_exit - 2 us and last exactly at last_exit."""
    knots = np.array([0.0, RAMP_END - 0.5e-6, last_exit - 2e-6, last_exit - 1.5e-6, last_exit - 0.5e-6,
                      last_exit + 0.5e-6, last_exit + 1.5e-6])
    deviation = np.array([-FINAL, -0.2, 0.030, -0.002, -0.013, 0.003, 0.0])
    return FINAL + np.interp(t, knots, deviation), knots


def write_startup(folder, last_exit, stop=20e-6):
    t = uneven_time(stop, 20e-9)
    _, knots = ringing_out(t, last_exit)
    t = with_knots(t, knots[(knots > 0) & (knots < stop)])
    out, _ = ringing_out(t, last_exit)
    write_wave(folder / "startup.dat", {"time": t, "out": out, "ref": np.full(t.size, REF)})


def test_settles_three_us_after_ramp(tmp_path, run_module):
    write_startup(tmp_path, RAMP_END + 3e-6)
    result = run_module(startup, tmp_path, "--ramp", "1u", "--ramp-start", "1u")
    assert result.code == 0, result.err
    figures = result.figures()
    assert figures["t_start_us"] == pytest.approx(3.0, abs=0.05)
    assert figures["out_error_mv"] == pytest.approx(12.3, abs=1e-3)


def test_settled_before_ramp_end_is_zero(tmp_path, run_module):
    write_startup(tmp_path, RAMP_END + 3e-6)
    figures = run_module(startup, tmp_path, "--ramp", "5u", "--ramp-start", "1u").figures()
    assert figures["t_start_us"] == 0.0


def test_ramp_from_environment(tmp_path):
    write_startup(tmp_path, RAMP_END + 3e-6)
    result = run_cli("startup", tmp_path, SIGNOFF_RAMP="500n")
    assert result.code == 0, result.err
    assert result.figures()["t_start_us"] == pytest.approx(3.5, abs=0.05)


def test_never_settled_fails(tmp_path, run_module):
    t = uneven_time(20e-6, 20e-9)
    out = FINAL + 0.02 * np.sin(2 * np.pi * 1e6 * t)
    write_wave(tmp_path / "startup.dat", {"time": t, "out": out, "ref": np.full(t.size, REF)})
    assert_failed(run_module(startup, tmp_path, "--ramp", "1u"), "never settled")


def test_drift_in_final_window_fails():
    t = np.linspace(0, 20e-6, 2001)
    y = 1.4 + 0.02 * (t > 19e-6)
    with pytest.raises(MeasureError, match="never settled"):
        settle_time(t, y, 2e-6, 0.005, 2e-6)


def test_short_run_fails(tmp_path, run_module):
    write_startup(tmp_path, RAMP_END + 3e-6, stop=3e-6)
    assert_failed(run_module(startup, tmp_path, "--ramp", "1u"), "too short")


def test_missing_ramp_fails(tmp_path, run_module):
    write_startup(tmp_path, RAMP_END + 3e-6)
    assert_failed(run_module(startup, tmp_path), "SIGNOFF_RAMP")


def test_missing_file_fails(tmp_path):
    assert_failed(run_cli("startup", tmp_path, "--ramp", "1u"), "startup.dat")


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "startup_garbled.dat", tmp_path / "startup.dat")
    assert_failed(run_cli("startup", tmp_path, "--ramp", "1u"), "time goes backwards")


def test_missing_column_fails(tmp_path, run_module):
    t = uneven_time(20e-6, 20e-9)
    write_wave(tmp_path / "startup.dat", {"time": t, "out": np.full(t.size, FINAL)})
    assert_failed(run_module(startup, tmp_path, "--ramp", "1u"), "missing column ref")


def test_start_before_record_fails():
    t = np.linspace(1e-6, 20e-6, 2001)
    with pytest.raises(MeasureError, match="record starts"):
        settle_time(t, np.ones(t.size), 0.5e-6, 0.005, 2e-6)

import shutil

import numpy as np
import pytest
from conftest import CASES, CROSSINGS, assert_failed, run_cli, uneven_time, with_knots, write_wave

from measure import overload

REF = 0.9
IDD = 300e-6
START, RELEASE = 30e-6, 50e-6
OVERLOAD = ("--overload", "30u:50u")


def write_overload(folder, vid=0.05, settle=6e-6, idd=IDD, final_error=0.0, peak=1.78, ripple=0.0, stop=110e-6):
    """OUT sits at REF + 10 vid, goes to peak during the overload, and leaves its 1 % band last at RELEASE + settle."""
    final = REF + 10 * vid + final_error
    band = 0.01 * abs(10 * vid)
    exit_time = RELEASE + settle
    knots = np.array([START, START + 0.1e-6, RELEASE, RELEASE + 1e-6, exit_time - 1e-6, exit_time + 1e-6, exit_time + 2e-6])
    deviation = np.array([0.0, peak - final, peak - final, peak - final, 1.8 * band, 0.2 * band, 0.0])
    t = with_knots(uneven_time(stop, 50e-9), knots[knots < stop])
    out = final + np.interp(t, knots, deviation) + ripple * np.sin(2 * np.pi * 3e5 * t)
    columns = {"time": t, "out": out, "ref": np.full(t.size, REF), "idd": np.where(t < 1e-6, 0.1e-6, idd)}
    write_wave(folder / "overload.dat", columns)


@pytest.mark.parametrize("settle", [6e-6, 12.5e-6])
def test_known_recovery(tmp_path, run_module, settle):
    write_overload(tmp_path, settle=settle)
    result = run_module(overload, tmp_path, *OVERLOAD, "--vid", "50m", "--corner", "tt")
    assert result.code == 0, result.err
    assert result.figures() == {"t_recover_us": pytest.approx(settle * 1e6, abs=0.05)}


def test_negative_input(tmp_path, run_module):
    # OUT below REF, overloaded towards VSS
    write_overload(tmp_path, vid=-0.05, settle=9e-6, peak=0.05)
    result = run_module(overload, tmp_path, *OVERLOAD, "--vid", "-50m", "--corner", "tt")
    assert result.code == 0, result.err
    assert result.figures()["t_recover_us"] == pytest.approx(9.0, abs=0.05)


def test_cli_with_environment(tmp_path):
    write_overload(tmp_path, settle=8e-6)
    result = run_cli("overload", tmp_path, *OVERLOAD, "--vid", "50m", SIGNOFF_CORNER="ff")
    assert result.code == 0, result.err
    assert result.figures() == {"t_recover_us": pytest.approx(8.0, abs=0.05)}


def test_swapped_sign_fails(tmp_path, run_module):
    write_overload(tmp_path)
    assert_failed(run_module(overload, tmp_path, *OVERLOAD, "--vid", "-50m", "--corner", "tt"), "10 vid")


def test_final_error_limit(tmp_path, run_module):
    write_overload(tmp_path, final_error=0.049)
    assert run_module(overload, tmp_path, *OVERLOAD, "--vid", "50m", "--corner", "tt").code == 0
    write_overload(tmp_path, final_error=-0.051)
    assert_failed(run_module(overload, tmp_path, *OVERLOAD, "--vid", "50m", "--corner", "tt"), "10 vid")


@pytest.mark.parametrize("corner, live_ua, dead_ua", CROSSINGS)
def test_liveness(tmp_path, run_module, corner, live_ua, dead_ua):
    write_overload(tmp_path, idd=live_ua * 1e-6)
    assert run_module(overload, tmp_path, *OVERLOAD, "--vid", "50m", "--corner", corner).code == 0
    write_overload(tmp_path, idd=dead_ua * 1e-6)
    assert_failed(run_module(overload, tmp_path, *OVERLOAD, "--vid", "50m", "--corner", corner), "not alive", corner)


def test_overload_that_never_reached_out_fails(tmp_path, run_module):
    write_overload(tmp_path, peak=REF + 0.5 + 0.004)
    assert_failed(run_module(overload, tmp_path, *OVERLOAD, "--vid", "50m", "--corner", "tt"), "never reached")


def test_never_settled_fails(tmp_path, run_module):
    write_overload(tmp_path, ripple=0.02)
    assert_failed(run_module(overload, tmp_path, *OVERLOAD, "--vid", "50m", "--corner", "tt"), "never settled")


def test_zero_input_fails(tmp_path, run_module):
    write_overload(tmp_path)
    assert_failed(run_module(overload, tmp_path, *OVERLOAD, "--vid", "0", "--corner", "tt"), "--vid")


def test_missing_options_fail(tmp_path, run_module):
    write_overload(tmp_path)
    assert_failed(run_module(overload, tmp_path, "--vid", "50m", "--corner", "tt"), "--overload")
    assert_failed(run_module(overload, tmp_path, *OVERLOAD, "--corner", "tt"), "--vid")
    assert_failed(run_module(overload, tmp_path, "--overload", "50u:30u", "--vid", "50m", "--corner", "tt"), "stop")


def test_short_record_fails(tmp_path, run_module):
    write_overload(tmp_path, stop=51e-6)
    assert_failed(run_module(overload, tmp_path, *OVERLOAD, "--vid", "50m", "--corner", "tt"), "too short")


def test_missing_file_fails(tmp_path):
    assert_failed(run_cli("overload", tmp_path, *OVERLOAD, "--vid", "50m", "--corner", "tt"), "overload.dat", "no such file")


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "overload_garbled.dat", tmp_path / "overload.dat")
    assert_failed(run_cli("overload", tmp_path, "--overload", "2u:4u", "--vid", "50m", "--corner", "tt"),
                  "line 7", "1.39S4e+00")


def test_missing_column_fails(tmp_path, run_module):
    t = uneven_time(110e-6, 1e-7)
    write_wave(tmp_path / "overload.dat", {"time": t, "out": t, "idd": t})
    assert_failed(run_module(overload, tmp_path, *OVERLOAD, "--vid", "50m", "--corner", "tt"), "missing column ref")

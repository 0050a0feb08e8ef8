import shutil

import numpy as np
import pytest

from conftest import CASES, CROSSINGS, assert_failed, run_cli, uneven_time, with_knots, write_wave

from measure import wake
from measure.design import IDD_ALIVE_UA

RELEASE = 5e-6
REF = 0.9
IDD = 280e-6


def write_wake(folder, vstep=-0.05, settle=7e-6, idd=IDD, final_error=0.0, n1=True, ripple=0.0, stop=60e-6):
    """OUT moves from REF to REF + 10 vstep, rings, and leaves its 1 % band last at RELEASE + settle."""
    step = 10 * vstep
    band = 0.01 * abs(step)
    exit_time = RELEASE + settle
    out_knots = np.array([RELEASE, RELEASE + 1e-6, exit_time - 1e-6, exit_time + 1e-6, exit_time + 2e-6])
    out_deviation = np.array([-step, *(np.sign(step) * band * np.array([0.5, 1.8, 0.2])), 0.0])

    # n1 of A1 first comes within 20 mV at RELEASE + 2 us, leaves again and returns near RELEASE + 5 us
    n1_knots = RELEASE + np.array([0.0, 1.5e-6, 2.5e-6, 3.5e-6, 4.5e-6, 5.5e-6, 6.5e-6])
    n1_a1_deviation = np.array([0.82, 0.03, 0.01, 0.01, 0.04, 0.01, 0.0])
    # n1 of A2 rises from below and arrives at RELEASE + 3.5 us
    n1_a2_knots = RELEASE + np.array([0.0, 3e-6, 4e-6, 5e-6])
    n1_a2_deviation = np.array([-0.52, -0.03, -0.01, 0.0])

    t = with_knots(uneven_time(stop, 50e-9), np.concatenate((out_knots, n1_knots, n1_a2_knots)))
    out = REF + step + final_error + np.interp(t, out_knots, out_deviation) + ripple * np.sin(2e5 * 2 * np.pi * t)
    columns = {"time": t, "out": out, "ref": np.full(t.size, REF), "idd": np.where(t < RELEASE, 0.1e-6, idd)}
    if n1:
        columns["n1_a1"] = 1.0 + np.interp(t, n1_knots, n1_a1_deviation)
        columns["n1_a2"] = 1.1 + np.interp(t, n1_a2_knots, n1_a2_deviation)
    write_wave(folder / "wake.dat", columns)


@pytest.mark.parametrize("vstep", ["-50m", "50m"])
def test_known_wake_time(tmp_path, run_module, vstep):
    write_wake(tmp_path, vstep=float(vstep[:-1]) * 1e-3)
    result = run_module(wake, tmp_path, "--release", "5u", SIGNOFF_VSTEP=vstep, SIGNOFF_CORNER="tt")
    assert result.code == 0, result.err
    figures = result.figures()
    assert figures["t_wake_us"] == pytest.approx(7.0, abs=0.05)
    assert figures["t_n1_a1_us"] == pytest.approx(2.0, abs=0.01)
    assert figures["t_n1_a2_us"] == pytest.approx(3.5, abs=0.01)


def test_cli_without_n1(tmp_path):
    write_wake(tmp_path, settle=12e-6, n1=False)
    result = run_cli("wake", tmp_path, "--release", "5u", "--vstep", "-50m", "--corner", "ss",
                     SIGNOFF_VSTEP="50m", SIGNOFF_CORNER="ff")
    assert result.code == 0, result.err
    assert result.figures() == {"t_wake_us": pytest.approx(12.0, abs=0.05)}


def test_swapped_step_sign_fails(tmp_path, run_module):
    write_wake(tmp_path, vstep=-0.05)
    assert_failed(run_module(wake, tmp_path, "--release", "5u", "--vstep", "50m", "--corner", "tt"), "10 vstep")


def test_dead_macro_fails(tmp_path, run_module):
    # a dead macro leaves OUT near REF and draws almost nothing
    write_wake(tmp_path, idd=1e-6, final_error=0.5)
    assert_failed(run_module(wake, tmp_path, "--release", "5u", "--vstep", "-50m", "--corner", "tt"), "not alive")


@pytest.mark.parametrize("idd_ua, alive", [
    (0.99 * IDD_ALIVE_UA[0], False), (1.01 * IDD_ALIVE_UA[0], True),
    (0.99 * IDD_ALIVE_UA[1], True), (1.01 * IDD_ALIVE_UA[1], False),
])
def test_liveness_limits(tmp_path, run_module, idd_ua, alive):
    write_wake(tmp_path, idd=idd_ua * 1e-6)
    result = run_module(wake, tmp_path, "--release", "5u", "--vstep", "-50m", "--corner", "tt")
    assert (result.code == 0) == alive, result.err


@pytest.mark.parametrize("corner, live_ua, dead_ua", CROSSINGS)
def test_crossing_corners(tmp_path, run_module, corner, live_ua, dead_ua):
    write_wake(tmp_path, vstep=0.05, idd=live_ua * 1e-6)
    result = run_module(wake, tmp_path, "--release", "5u", SIGNOFF_VSTEP="50m", SIGNOFF_CORNER=corner)
    assert result.code == 0, result.err
    assert result.figures()["t_wake_us"] == pytest.approx(7.0, abs=0.05)
    write_wake(tmp_path, vstep=0.05, idd=dead_ua * 1e-6)
    assert_failed(run_module(wake, tmp_path, "--release", "5u", SIGNOFF_VSTEP="50m", SIGNOFF_CORNER=corner),
                  "not alive", corner)


def test_final_error_limit(tmp_path, run_module):
    write_wake(tmp_path, final_error=0.049)
    assert run_module(wake, tmp_path, "--release", "5u", "--vstep", "-50m", "--corner", "tt").code == 0
    write_wake(tmp_path, final_error=-0.051)
    assert_failed(run_module(wake, tmp_path, "--release", "5u", "--vstep", "-50m", "--corner", "tt"), "10 vstep")


def test_never_settled_fails(tmp_path, run_module):
    write_wake(tmp_path, ripple=0.02)
    assert_failed(run_module(wake, tmp_path, "--release", "5u", "--vstep", "-50m", "--corner", "tt"), "never settled")


def test_cli_without_corner(tmp_path):
    write_wake(tmp_path, idd=0.3e-6)
    assert_failed(run_cli("wake", tmp_path, "--release", "5u", "--vstep", "-50m"), "not alive")
    write_wake(tmp_path)
    result = run_cli("wake", tmp_path, "--release", "5u", "--vstep", "-50m")
    assert result.code == 0, result.err


def test_missing_file_fails(tmp_path):
    assert_failed(run_cli("wake", tmp_path, "--release", "5u", "--vstep", "-50m", "--corner", "tt"), "wake.dat")


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "wake_garbled.dat", tmp_path / "wake.dat")
    assert_failed(run_cli("wake", tmp_path, "--release", "1u", "--vstep", "-50m", "--corner", "tt"), "NaN")

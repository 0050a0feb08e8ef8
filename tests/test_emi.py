import shutil

import numpy as np
import pytest
from conftest import CASES, CROSSINGS, assert_failed, run_cli, uneven_time, write_wave

from measure import emi

FREQUENCY = 13.56e6
WINDOWS = ("--base", "4u:6u", "--end", "9.5u:11.5u")


def smooth_step(t, start, stop):
    x = np.clip((t - start) / (stop - start), 0.0, 1.0)
    return x * x * (3 - 2 * x)


def write_emi(folder, out_step=10e-3, v1_step=2e-3, idd_base=280e-6, drift=1.0, isu_mean=0.5e-6, stop=12e-6, vpin_peak=0.2):
    """Interferer from 6.5 us on; OUT and V1 move by a known DC step between the windows."""
    t = uneven_time(stop, 1 / FREQUENCY / 60, seed=7)
    phase = 2 * np.pi * FREQUENCY * t
    on = smooth_step(t, 6.5e-6, 8e-6)
    columns = {
        "time": t,
        "out": 0.9 + 0.2 * np.sin(phase + 0.3) + out_step * on,
        "v1": 0.9 + 0.05 * np.sin(phase + 1.1) + v1_step * on,
        "idd": idd_base * (1 + (drift - 1) * on) + 0.2 * idd_base * np.sin(phase),
        "isu": isu_mean + 20e-6 * np.sin(phase + 0.5) * on,
        "vpin": 1.8 + on * (vpin_peak * np.sin(phase) + 0.03 * np.sin(2 * phase + 0.4)),
    }
    write_wave(folder / "emi.dat", columns)


@pytest.mark.parametrize("out_step, v1_step", [(10e-3, 2e-3), (-10e-3, -3e-3)])
def test_known_shift(tmp_path, run_module, out_step, v1_step):
    write_emi(tmp_path, out_step=out_step, v1_step=v1_step)
    result = run_module(emi, tmp_path, *WINDOWS, "--corner", "tt")
    assert result.code == 0, result.err
    figures = result.figures()
    assert figures["dc_shift_mv"] == pytest.approx(out_step * 100, rel=0.01)
    assert figures["a1_shift_mv"] == pytest.approx(900 * v1_step, rel=0.01)
    assert figures["a2_shift_mv"] == pytest.approx(out_step * 100 + 900 * v1_step, rel=0.01)
    assert figures["vdd_peak_mv"] == pytest.approx(200.0, rel=0.01)


def test_cli_with_environment(tmp_path):
    write_emi(tmp_path, vpin_peak=0.1)
    result = run_cli("emi", tmp_path, *WINDOWS, "--freq", "13.56meg", SIGNOFF_CORNER="tt")
    assert result.code == 0, result.err
    figures = result.figures()
    assert set(figures) == {"dc_shift_mv", "a1_shift_mv", "a2_shift_mv", "vdd_peak_mv"}
    assert figures["dc_shift_mv"] == pytest.approx(1.0, rel=0.01)
    assert figures["vdd_peak_mv"] == pytest.approx(100.0, rel=0.01)


@pytest.mark.parametrize("isu_mean, passes", [(2.5e-6, True), (3e-6, False), (-3e-6, False)])
def test_startup_branch_check(tmp_path, run_module, isu_mean, passes):
    write_emi(tmp_path, isu_mean=isu_mean)
    result = run_module(emi, tmp_path, *WINDOWS, "--corner", "tt")
    if passes:
        assert result.code == 0, result.err
    else:
        assert_failed(result, "start-up branch")


@pytest.mark.parametrize("drift, passes", [(1.04, True), (1.06, False), (0.94, False), (0.96, True)])
def test_supply_drift_check(tmp_path, run_module, drift, passes):
    write_emi(tmp_path, drift=drift)
    result = run_module(emi, tmp_path, *WINDOWS, "--corner", "tt")
    if passes:
        assert result.code == 0, result.err
    else:
        assert_failed(result, "VDD current moved")


@pytest.mark.parametrize("corner, live_ua, dead_ua", CROSSINGS)
def test_crossing_corners(tmp_path, run_module, corner, live_ua, dead_ua):
    write_emi(tmp_path, idd_base=live_ua * 1e-6)
    result = run_module(emi, tmp_path, *WINDOWS, SIGNOFF_CORNER=corner)
    assert result.code == 0, result.err
    assert result.figures()["dc_shift_mv"] == pytest.approx(1.0, rel=0.01)
    write_emi(tmp_path, idd_base=dead_ua * 1e-6, isu_mean=0.0)
    assert_failed(run_module(emi, tmp_path, *WINDOWS, "--corner", corner), "not alive", corner)


def test_idd_dead_fails(tmp_path, run_module):
    write_emi(tmp_path, idd_base=0.3e-6, isu_mean=0.0)
    assert_failed(run_module(emi, tmp_path, *WINDOWS, "--corner", "tt"), "not alive")


def test_truncated_waveform_fails(tmp_path):
    shutil.copy(CASES / "emi_truncated.dat", tmp_path / "emi.dat")
    result = run_cli("emi", tmp_path, "--freq", "1meg", "--base", "0:2u", "--end", "4u:6u", "--corner", "tt")
    assert_failed(result, "does not hold")


def test_truncated_case_passes_when_covered(tmp_path):
    # the same file with an end window it does cover, so the failure above is the truncation
    shutil.copy(CASES / "emi_truncated.dat", tmp_path / "emi.dat")
    result = run_cli("emi", tmp_path, "--freq", "1meg", "--base", "0:2u", "--end", "3u:5u", "--corner", "tt")
    assert result.code == 0, result.err


def test_truncated_generated_fails(tmp_path, run_module):
    write_emi(tmp_path, stop=11e-6)
    assert_failed(run_module(emi, tmp_path, *WINDOWS, "--corner", "tt"), "does not hold")


def test_overlapping_windows_fail(tmp_path, run_module):
    write_emi(tmp_path)
    assert_failed(run_module(emi, tmp_path, "--base", "4u:10u", "--end", "9.5u:11.5u", "--corner", "tt"), "--base")


def test_missing_file_fails(tmp_path):
    assert_failed(run_cli("emi", tmp_path, *WINDOWS, "--corner", "tt"), "emi.dat", "no such file")


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "emi_garbled.dat", tmp_path / "emi.dat")
    assert_failed(run_cli("emi", tmp_path, "--freq", "1meg", "--base", "0:2u", "--end", "3u:5u", "--corner", "tt"), "fields")


def test_missing_column_fails(tmp_path, run_module):
    t = uneven_time(12e-6, 1e-9)
    write_wave(tmp_path / "emi.dat", {"time": t, "out": t, "v1": t, "idd": t, "vpin": t})
    assert_failed(run_module(emi, tmp_path, *WINDOWS, "--corner", "tt"), "missing column isu")

import math
import shutil

import numpy as np
import pytest
from conftest import CASES, CROSSINGS, assert_failed, run_cli, uneven_time, write_wave

from measure import emirr

FREQUENCY = 13.56e6
WINDOWS = ("--base", "4u:6u", "--end", "9.5u:11.5u")


def write_emirr(folder, out_step=14e-3, idd_base=300e-6, drift=1.0, pin_peak=0.1, stop=12e-6):
    """Wave at INP from 6.5 us on; OUT moves by out_step between the windows."""
    t = uneven_time(stop, 1 / FREQUENCY / 200, seed=3)
    phase = 2 * np.pi * FREQUENCY * t
    on = np.clip((t - 6.5e-6) / 1.5e-6, 0.0, 1.0)
    columns = {
        "time": t,
        "out": 1.4 + 0.05 * np.sin(phase + 0.7) * on + out_step * on,
        "idd": idd_base * (1 + (drift - 1) * on) + 0.1 * idd_base * np.sin(phase),
        "vinp": 0.9 + on * (pin_peak * np.sin(phase + 0.2) + 0.01 * np.sin(3 * phase)),
    }
    write_wave(folder / "emirr.dat", columns)


@pytest.mark.parametrize("out_step", [14e-3, -14e-3, 3e-3])
def test_known_shift(tmp_path, run_module, out_step):
    write_emirr(tmp_path, out_step=out_step)
    result = run_module(emirr, tmp_path, *WINDOWS, "--corner", "tt")
    assert result.code == 0, result.err
    figures = result.figures()
    assert figures["shift_mv"] == pytest.approx(100 * out_step, rel=1e-3)
    assert figures["emirr_db"] == pytest.approx(20 * math.log10(0.1 / abs(out_step / 10)), abs=0.01)
    assert figures["inp_peak_mv"] == pytest.approx(100.0, rel=1e-3)


def test_cli_with_environment(tmp_path):
    write_emirr(tmp_path, out_step=10e-3, pin_peak=0.05)
    result = run_cli("emirr", tmp_path, *WINDOWS, "--peak", "50m", "--freq", "13.56meg", SIGNOFF_CORNER="ss")
    assert result.code == 0, result.err
    assert result.figures() == {
        "shift_mv": pytest.approx(1.0, rel=1e-3),
        "emirr_db": pytest.approx(33.98, abs=0.01),
        "inp_peak_mv": pytest.approx(50.0, rel=1e-3),
    }


@pytest.mark.parametrize("pin_peak, passes", [(0.1019, True), (0.0981, True), (0.1021, False), (0.0979, False), (0.2, False)])
def test_pin_peak_check(tmp_path, run_module, pin_peak, passes):
    write_emirr(tmp_path, pin_peak=pin_peak)
    result = run_module(emirr, tmp_path, *WINDOWS, "--corner", "tt")
    if passes:
        assert result.code == 0, result.err
    else:
        assert_failed(result, "INP sees")


@pytest.mark.parametrize("drift, passes", [(1.04, True), (0.96, True), (1.06, False), (0.94, False)])
def test_supply_drift_check(tmp_path, run_module, drift, passes):
    write_emirr(tmp_path, drift=drift)
    result = run_module(emirr, tmp_path, *WINDOWS, "--corner", "tt")
    if passes:
        assert result.code == 0, result.err
    else:
        assert_failed(result, "VDD current moved")


@pytest.mark.parametrize("corner, live_ua, dead_ua", CROSSINGS)
def test_liveness(tmp_path, run_module, corner, live_ua, dead_ua):
    write_emirr(tmp_path, idd_base=live_ua * 1e-6)
    assert run_module(emirr, tmp_path, *WINDOWS, "--corner", corner).code == 0
    write_emirr(tmp_path, idd_base=dead_ua * 1e-6)
    assert_failed(run_module(emirr, tmp_path, *WINDOWS, "--corner", corner), "not alive", corner)


def test_no_shift_fails(tmp_path, run_module):
    write_emirr(tmp_path, out_step=0.0)
    t = np.linspace(0, 12e-6, 4000)
    write_wave(tmp_path / "emirr.dat", {
        "time": t, "out": np.full(t.size, 1.4), "idd": np.full(t.size, 300e-6),
        "vinp": 0.9 + 0.1 * np.sin(2 * np.pi * FREQUENCY * t),
    })
    assert_failed(run_module(emirr, tmp_path, *WINDOWS, "--corner", "tt"), "did not move")


def test_bad_peak_option_fails(tmp_path, run_module):
    write_emirr(tmp_path)
    assert_failed(run_module(emirr, tmp_path, *WINDOWS, "--peak", "-100m", "--corner", "tt"), "--peak")
    assert_failed(run_module(emirr, tmp_path, *WINDOWS, "--peak", "lots", "--corner", "tt"), "--peak")


def test_missing_window_fails(tmp_path, run_module):
    write_emirr(tmp_path)
    assert_failed(run_module(emirr, tmp_path, "--base", "4u:6u", "--corner", "tt"), "--end")


def test_short_record_fails(tmp_path, run_module):
    write_emirr(tmp_path, stop=11e-6)
    assert_failed(run_module(emirr, tmp_path, *WINDOWS, "--corner", "tt"), "does not hold")


def test_missing_file_fails(tmp_path):
    assert_failed(run_cli("emirr", tmp_path, *WINDOWS, "--corner", "tt"), "emirr.dat", "no such file")


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "emirr_garbled.dat", tmp_path / "emirr.dat")
    assert_failed(run_cli("emirr", tmp_path, "--base", "0:2u", "--end", "4u:6u", "--freq", "1meg",
                          "--corner", "tt"), "line 9", "fields")


def test_missing_column_fails(tmp_path, run_module):
    t = uneven_time(12e-6, 1e-9)
    write_wave(tmp_path / "emirr.dat", {"time": t, "out": t, "idd": t})
    assert_failed(run_module(emirr, tmp_path, *WINDOWS, "--corner", "tt"), "missing column vinp")

import shutil

import numpy as np
import pytest
from conftest import CASES, CROSSINGS, assert_failed, run_cli, uneven_time, write_wave

from measure import offset
from measure.design import IDD_ALIVE_UA, IDD_LIVE_UA, check_alive
from measure.waveform import MeasureError

REF = 0.9


def write_offset(folder, vos, idd=280e-6, stop=20e-6):
    """OUT settles at REF + 10 vos, with a larger transient well before the final window."""
    t = uneven_time(stop, 20e-9)
    out = REF + 10 * vos + 0.3 * np.exp(-t / 1e-6) + 2e-4 * np.sin(2 * np.pi * 3e6 * t)
    idd_wave = np.where(t < 2e-6, 0.0, idd)
    write_wave(folder / "offset.dat", {"time": t, "out": out, "ref": np.full(t.size, REF), "idd": idd_wave})


@pytest.mark.parametrize("vos", [1.234e-3, -0.321e-3])
def test_known_offset(tmp_path, run_module, vos):
    write_offset(tmp_path, vos)
    result = run_module(offset, tmp_path, "--corner", "tt")
    assert result.code == 0, result.err
    assert result.figures()["vos_mv"] == pytest.approx(vos * 1e3, abs=2e-3)


def test_cli_corner_from_environment(tmp_path):
    write_offset(tmp_path, 2e-3, idd=300e-6)
    result = run_cli("offset", tmp_path, SIGNOFF_CORNER="ff")
    assert result.code == 0, result.err
    assert result.figures() == {"vos_mv": pytest.approx(2.0, abs=2e-3)}


def test_dead_macro_fails(tmp_path):
    # a dead macro reads about -1.8 mV off the resistor string, which must not print
    write_offset(tmp_path, -1.8e-3, idd=0.05e-6)
    assert_failed(run_cli("offset", tmp_path, SIGNOFF_CORNER="tt"), "not alive")


@pytest.mark.parametrize("corner, live_ua, dead_ua", CROSSINGS)
def test_crossing_corners(tmp_path, run_module, corner, live_ua, dead_ua):
    write_offset(tmp_path, -0.7e-3, idd=live_ua * 1e-6)
    result = run_module(offset, tmp_path, SIGNOFF_CORNER=corner)
    assert result.code == 0, result.err
    assert result.figures()["vos_mv"] == pytest.approx(-0.7, abs=2e-3)
    write_offset(tmp_path, -1.8e-3, idd=dead_ua * 1e-6)
    assert_failed(run_module(offset, tmp_path, SIGNOFF_CORNER=corner), "not alive", corner)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "ss_85c", None])
def test_same_bounds_at_every_corner(tmp_path, run_module, corner):
    variables = {"SIGNOFF_CORNER": corner} if corner else {}
    write_offset(tmp_path, 1e-3, idd=400e-6)
    assert run_module(offset, tmp_path, **variables).code == 0
    write_offset(tmp_path, 1e-3, idd=90e-6)
    assert_failed(run_module(offset, tmp_path, **variables), "not alive")


@pytest.mark.parametrize("share, alive", [(0.99, False), (1.01, True)])
def test_bound_edges(share, alive):
    low, high = IDD_ALIVE_UA
    for idd_ua, inside in ((share * low, alive), (high / share, alive)):
        if inside:
            check_alive(idd_ua * 1e-6)
        else:
            with pytest.raises(MeasureError, match="not alive"):
                check_alive(idd_ua * 1e-6)


def test_bounds_clear_the_live_range():
    low, high = IDD_ALIVE_UA
    assert low == pytest.approx(0.5 * IDD_LIVE_UA[0])
    assert high == pytest.approx(1.5 * IDD_LIVE_UA[1])
    # widest dead current seen (43.4 uA) and the live extremes, 202 and 352 uA
    assert 43.4 < low < 202.0 and high > 352.0


def test_short_run_fails(tmp_path, run_module):
    write_offset(tmp_path, 1e-3, stop=1.5e-6)
    assert_failed(run_module(offset, tmp_path, "--corner", "tt"), "too short")


def test_missing_file_fails(tmp_path):
    assert_failed(run_cli("offset", tmp_path, "--corner", "tt"), "offset.dat")


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "offset_garbled.dat", tmp_path / "offset.dat")
    assert_failed(run_cli("offset", tmp_path, "--corner", "tt"), "line 5")

import math
import shutil

import numpy as np
import pytest
from conftest import CASES, assert_failed, run_cli, uneven_time, with_knots, write_wave

from measure import bias_start

RELEASE = 5e-6
FINAL = 2.4e-6
LEAKAGE = 5e-12


def rising(t, tau, final=FINAL):
    """Off until RELEASE, then an exponential rise whose 2 % time is tau ln 50."""
    return np.where(t < RELEASE, LEAKAGE, final * (1 - np.exp(-np.clip(t - RELEASE, 0, None) / tau)))


def write_bias(folder, tau1=1e-6, tau2=0.5e-6, final1=FINAL, final2=FINAL, stop=45e-6):
    t = with_knots(uneven_time(stop, 20e-9), [RELEASE])
    write_wave(folder / "bias_start.dat", {"time": t, "ib1": rising(t, tau1, final1), "ib2": rising(t, tau2, final2)})


@pytest.mark.parametrize("tau1, tau2", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)], ids=["ib1-later", "ib2-later"])
def test_later_output_sets_the_figure(tmp_path, run_module, tau1, tau2):
    write_bias(tmp_path, tau1, tau2)
    result = run_module(bias_start, tmp_path, "--release", "5u")
    assert result.code == 0, result.err
    assert result.figures() == {"t_settle_us": pytest.approx(math.log(50), abs=0.02)}


def test_overshoot_from_above(tmp_path, run_module):
    # IB2 overshoots to twice its final value and decays back, leaving the band last at 1 us ln 50
    t = with_knots(uneven_time(45e-6, 20e-9), [RELEASE])
    after = np.clip(t - RELEASE, 0, None)
    ib2 = np.where(t < RELEASE, 0.0, FINAL * (1 + np.exp(-after / 1e-6)))
    write_wave(tmp_path / "bias_start.dat", {"time": t, "ib1": rising(t, 0.2e-6), "ib2": ib2})
    figures = run_module(bias_start, tmp_path, "--release", "5u").figures()
    assert figures["t_settle_us"] == pytest.approx(math.log(50), abs=0.02)


def test_cli(tmp_path):
    write_bias(tmp_path, tau1=2e-6)
    result = run_cli("bias_start", tmp_path, "--release", "5u")
    assert result.code == 0, result.err
    assert result.figures() == {"t_settle_us": pytest.approx(2 * math.log(50), abs=0.02)}


def assert_no_figure(result, *words):
    """A measured failure: exit 0, no figure, the reason on stdout."""
    assert result.code == 0, result.err
    assert "=" not in result.out, result.out
    for word in ("no settling time", *words):
        assert word in result.out, result.out


@pytest.mark.parametrize("final1, final2", [(1.2e-6, FINAL), (FINAL, 1.2e-6), (-FINAL, -FINAL)],
                         ids=["ib1-low", "ib2-low", "negative"])
def test_failed_start_gives_no_figure(tmp_path, run_module, final1, final2):
    write_bias(tmp_path, final1=final1, final2=final2)
    assert_no_figure(run_module(bias_start, tmp_path, "--release", "5u"), "failed start")


def test_just_above_half_starts(tmp_path, run_module):
    write_bias(tmp_path, final1=1.3e-6, final2=1.3e-6)
    result = run_module(bias_start, tmp_path, "--release", "5u")
    assert result.figures() == {"t_settle_us": pytest.approx(math.log(50), abs=0.02)}


def test_failed_start_from_cli(tmp_path):
    write_bias(tmp_path, final2=1e-11)
    assert_no_figure(run_cli("bias_start", tmp_path, "--release", "5u"), "failed start, IB2 ends at 1e-05 uA")


def test_bias_on_before_release_gives_no_figure(tmp_path, run_module):
    write_bias(tmp_path)
    assert_no_figure(run_module(bias_start, tmp_path, "--release", "20u"), "IB1 was already", "did not power down")


def test_never_settled_fails(tmp_path, run_module):
    t = with_knots(uneven_time(45e-6, 20e-9), [RELEASE])
    ib2 = rising(t, 0.5e-6) * (1 + 0.05 * np.sin(2 * np.pi * 1e6 * t))
    write_wave(tmp_path / "bias_start.dat", {"time": t, "ib1": rising(t, 0.5e-6), "ib2": ib2})
    assert_failed(run_module(bias_start, tmp_path, "--release", "5u"), "IB2 never settled", "nA band")


def test_short_run_fails(tmp_path, run_module):
    write_bias(tmp_path, stop=8e-6)
    assert_failed(run_module(bias_start, tmp_path, "--release", "5u"), "too short")


def test_missing_release_fails(tmp_path, run_module):
    write_bias(tmp_path)
    assert_failed(run_module(bias_start, tmp_path), "--release")


def test_missing_file_fails(tmp_path):
    assert_failed(run_cli("bias_start", tmp_path, "--release", "5u"), "bias_start.dat", "no such file")


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "bias_start_garbled.dat", tmp_path / "bias_start.dat")
    assert_failed(run_cli("bias_start", tmp_path, "--release", "5u"), "line 4", "'2.49e-O6' is not a number")


def test_missing_column_fails(tmp_path, run_module):
    t = uneven_time(45e-6, 20e-9)
    write_wave(tmp_path / "bias_start.dat", {"time": t, "ib1": rising(t, 1e-6)})
    assert_failed(run_module(bias_start, tmp_path, "--release", "5u"), "missing column ib2")

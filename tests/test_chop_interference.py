import math

import numpy as np
import pytest
from conftest import assert_failed, write_wave
from test_chop import CYCLE, chop_columns, chopped_levels, edge_times

from measure import chop

CARRIER = 1 / CYCLE


def write_spans(path, levels, pin_peak=None, pin="vpin", steps=(15e-6, 25e-6)):
    """Chopped D that steps between levels at the halves that start after each step; a carrier of pin_peak on
    the pin from 25 us. The PHASE edges are at 2.1 us + k 4.72 us."""
    edges = edge_times([64] * 10)
    starts = np.concatenate(([0.0], edges))
    signal = np.select([starts < steps[0], starts < steps[1]], levels[:2], levels[2])
    stop = edges[-1] + 1e-6
    columns = chop_columns(edges, chopped_levels(edges.size + 1, signal, 0.03), stop,
                           extra_knots=np.arange(0.0, stop, 0.5e-9))
    if pin_peak is not None:
        t = columns["time"]
        columns[pin] = 1.8 + np.where(t >= 25e-6, pin_peak * np.sin(2 * math.pi * CARRIER * (t - 25e-6)), 0.0)
    write_wave(path, columns)


# SUPPLY AND INPUT WAVES

@pytest.mark.parametrize("base, end", [(1e-4, 3e-4), (2e-4, -1e-4)])
def test_emi_with_its_pin_checked(tmp_path, run_module, base, end):
    write_spans(tmp_path / "emi.dat", [base, base, end], pin_peak=0.2)
    result = run_module(chop, tmp_path, "emi", "--base", "2u:25u", "--end", "25u:50u", "--vdd", "1.8",
                        "--pin", "vpin", "--peak", "0.2")
    assert result.code == 0, result.err
    figures = result.figures()
    assert figures["dc_shift_mv"] == pytest.approx(100 * (end - base), rel=1e-5)
    assert figures["pin_peak_mv"] == pytest.approx(200, rel=1e-3)


@pytest.mark.parametrize("peak", [0.1, 0.4])
def test_emi_pin_off_its_peak_fails(tmp_path, run_module, peak):
    write_spans(tmp_path / "emi.dat", [0.0, 0.0, 1e-4], pin_peak=peak)
    assert_failed(run_module(chop, tmp_path, "emi", "--base", "2u:25u", "--end", "25u:50u", "--vdd", "1.8",
                             "--pin", "vpin", "--peak", "0.2"), "not within 2%")


@pytest.mark.parametrize("shift", [2e-3, -5e-3])
def test_emirr_known_answer(tmp_path, run_module, shift):
    write_spans(tmp_path / "emirr.dat", [1e-4, 1e-4, 1e-4 + 10 * shift], pin_peak=0.1, pin="vinp")
    result = run_module(chop, tmp_path, "emirr", "--base", "2u:25u", "--end", "25u:50u", "--vdd", "1.8",
                        "--pin", "vinp", "--peak", "0.1")
    assert result.code == 0, result.err
    figures = result.figures()
    assert figures["shift_mv"] == pytest.approx(1e3 * shift, rel=1e-5)
    assert figures["pin_peak_mv"] == pytest.approx(100, rel=1e-3)
    assert figures["emirr_db"] == pytest.approx(20 * math.log10(1e-3 * figures["pin_peak_mv"] / abs(shift)), abs=1e-4)


def test_emirr_needs_its_pin(tmp_path, run_module):
    write_spans(tmp_path / "emirr.dat", [0.0, 0.0, 1e-3], pin_peak=0.1, pin="vinp")
    assert_failed(run_module(chop, tmp_path, "emirr", "--base", "2u:25u", "--end", "25u:50u", "--vdd", "1.8"), "--pin")
    assert_failed(run_module(chop, tmp_path, "emirr", "--base", "2u:25u", "--end", "25u:50u", "--vdd", "1.8",
                             "--pin", "vpin", "--peak", "0.1"), "vpin")


# CMRR FLOOR

@pytest.mark.parametrize("low, repeat", [(0.0, 4e-6), (4e-6, 0.0)])
def test_cmrr_floor_from_a_repeated_span(tmp_path, run_module, low, repeat):
    write_spans(tmp_path / "cmrr.dat", [low, repeat, 4e-5], steps=(11.5e-6, 20.9e-6))
    result = run_module(chop, tmp_path, "cmrr", "--low", "2u:11.6u", "--repeat", "11.5u:21.1u", "--high", "20.9u:50u",
                        "--dvcm", "0.4", "--vdd", "1.8")
    assert result.code == 0, result.err
    figures = result.figures()
    assert figures["floor_db"] == pytest.approx(100.0, abs=1e-4)
    assert figures["cmrr_db"] == pytest.approx(20 * math.log10(0.4 / abs(4e-5 - low)), abs=1e-4)

import shutil

import numpy as np
import pytest
from conftest import CASES, assert_failed, run_cli, uneven_time, with_knots, write_wave

from measure import cm_range

REF = 0.9
VDD = 1.8
STEPS = 8             # levels 0, 0.225, ... 1.8 V
START, EDGE, HOLD = 30e-6, 1e-6, 20e-6
EPSILON = 1e-9


def schedule(steps):
    """Level indices as the deck walks them: centre down to VSS, up to VDD, back to the centre."""
    half = steps // 2
    return [*range(half, -1, -1), *range(1, steps + 1), *range(steps - 1, half - 1, -1)]


def model(hold=(0.45, 1.35), wrong_low=None, wrong_high=None, failing_visits=()):
    """OUT for a common mode, a vid and a visit: gain 10 inside hold and 8 outside, reversed at the ends."""
    def out(vcm, vid, visit):
        if wrong_low is not None and vcm <= wrong_low + EPSILON:
            return REF - 10 * vid
        if wrong_high is not None and vcm >= wrong_high - EPSILON:
            return REF - 10 * vid
        inside = hold[0] - EPSILON <= vcm <= hold[1] + EPSILON and visit not in failing_visits
        return REF + (10.0 if inside else 8.0) * vid
    return out


def write_cm(folder, out=None, dc_out=None, vdd=VDD, steps=STEPS, drifting=(), idd=300e-6, vid=0.05, signs=("pos", "neg")):
    out = out or model()
    dc_out = dc_out or out
    levels = [index * vdd / steps for index in schedule(steps)]
    for sign, value in zip(signs, (vid, -vid)):
        times, vcm, level_out = [], [], []
        for visit, level in enumerate(levels):
            stop = START + visit * (EDGE + HOLD)
            begin = 0.0 if visit == 0 else stop - HOLD
            final = out(level, value, visit)
            times += [begin, stop]
            vcm += [level, level]
            level_out += [final - 0.01 if visit in drifting else final, final]
        times = np.array(times)
        t = with_knots(uneven_time(times[-1], 0.5e-6, seed=5), times)
        write_wave(folder / f"cm_tran_{sign}.dat", {
            "time": t,
            "vcm": np.interp(t, times, vcm),
            "vid": np.full(t.size, value),
            "out": np.interp(t, times, level_out),
            "ref": np.full(t.size, REF),
            "idd": np.where(t < 1e-6, 0.0, idd),
        })

        half = steps // 2
        for way, indices in (("down", range(half, -1, -1)), ("up", range(half, steps + 1))):
            sweep = np.array([index * vdd / steps for index in indices])
            write_wave(folder / f"cm_dc_{way}_{sign}.dat", {
                "point": np.arange(1, sweep.size + 1),
                "vcm": sweep,
                "vid": np.full(sweep.size, value),
                "out": np.array([dc_out(level, value, -1) for level in sweep]),
                "ref": np.full(sweep.size, REF),
                "idd": np.full(sweep.size, idd),
            })


def run(run_module, folder, *args):
    return run_module(cm_range, folder, "--vdd", "1.8", "--corner", "tt", *args)


def test_known_range_with_low_reversal(tmp_path, run_module):
    write_cm(tmp_path, out=model(hold=(0.45, 1.35), wrong_low=0.225))
    result = run(run_module, tmp_path)
    assert result.code == 0, result.err
    assert result.figures() == {
        "cm_low_v": pytest.approx(0.45), "cm_high_v": pytest.approx(1.35),
        "reversal_low_levels": 2, "reversal_low_v": pytest.approx(0.225), "reversal_high_levels": 0,
        "unsettled_holds": 0,
        "dc_cm_low_v": pytest.approx(0.45), "dc_cm_high_v": pytest.approx(1.35),
        "dc_reversal_low_levels": 2, "dc_reversal_low_v": pytest.approx(0.225), "dc_reversal_high_levels": 0,
    }


def test_known_range_with_high_reversal(tmp_path, run_module):
    write_cm(tmp_path, out=model(hold=(0.675, 1.575), wrong_high=1.8))
    result = run(run_module, tmp_path)
    assert result.code == 0, result.err
    figures = result.figures()
    assert figures["cm_low_v"] == pytest.approx(0.675)
    assert figures["cm_high_v"] == pytest.approx(1.575)
    assert figures["reversal_low_levels"] == 0 and "reversal_low_v" not in figures
    assert figures["reversal_high_levels"] == 1
    assert figures["reversal_high_v"] == pytest.approx(1.8)


def test_reversal_reported_nearest_the_centre(tmp_path, run_module):
    write_cm(tmp_path, out=model(hold=(0.675, 1.125), wrong_low=0.45, wrong_high=1.35))
    figures = run(run_module, tmp_path).figures()
    assert figures["reversal_low_v"] == pytest.approx(0.45) and figures["reversal_low_levels"] == 3
    assert figures["reversal_high_v"] == pytest.approx(1.35) and figures["reversal_high_levels"] == 3


def test_worst_visit_sets_the_range(tmp_path, run_module):
    # the walk back up from VSS (visit 6) misses at 0.45 V, the walk down (visit 2) meets it
    levels = [index * VDD / STEPS for index in schedule(STEPS)]
    assert levels[2] == pytest.approx(0.45) and levels[6] == pytest.approx(0.45)
    write_cm(tmp_path, out=model(hold=(0.45, 1.35), failing_visits=(6,)), dc_out=model(hold=(0.225, 1.575)))
    figures = run(run_module, tmp_path).figures()
    assert figures["cm_low_v"] == pytest.approx(0.675)
    assert figures["cm_high_v"] == pytest.approx(1.35)
    assert figures["dc_cm_low_v"] == pytest.approx(0.225)
    assert figures["dc_cm_high_v"] == pytest.approx(1.575)


def test_unsettled_hold_does_not_count(tmp_path, run_module):
    write_cm(tmp_path, drifting=(1,))
    figures = run(run_module, tmp_path).figures()
    assert figures["unsettled_holds"] == 1
    assert figures["cm_low_v"] == pytest.approx(0.9)
    assert figures["cm_high_v"] == pytest.approx(1.35)


def test_cli_with_environment(tmp_path):
    write_cm(tmp_path)
    result = run_cli("cm_range", tmp_path, SIGNOFF_VDD="1.8", SIGNOFF_CORNER="ss")
    assert result.code == 0, result.err
    assert result.figures()["cm_low_v"] == pytest.approx(0.45)


def test_gain_lost_at_centre_fails(tmp_path, run_module):
    write_cm(tmp_path, out=model(hold=(1.0, 1.5)))
    assert_failed(run(run_module, tmp_path), "centre")


def test_dead_macro_fails(tmp_path, run_module):
    write_cm(tmp_path, idd=1e-6)
    assert_failed(run(run_module, tmp_path), "not alive")


def test_walk_short_of_vdd_fails(tmp_path, run_module):
    write_cm(tmp_path)
    assert_failed(run_module(cm_range, tmp_path, "--vdd", "1.98", "--corner", "ff"), "not from VSS to VDD")


def test_swapped_runs_fail(tmp_path, run_module):
    write_cm(tmp_path, signs=("neg", "pos"))
    assert_failed(run(run_module, tmp_path), "one positive")


def test_runs_on_different_levels_fail(tmp_path, run_module):
    write_cm(tmp_path)
    (tmp_path / "cm_tran_neg.dat").unlink()
    other = tmp_path / "other"
    other.mkdir()
    write_cm(other, vdd=1.62)
    shutil.copy(other / "cm_tran_neg.dat", tmp_path / "cm_tran_neg.dat")
    assert_failed(run(run_module, tmp_path), "common mode")


def test_missing_option_fails(tmp_path, run_module):
    write_cm(tmp_path)
    assert_failed(run_module(cm_range, tmp_path, "--corner", "tt"), "--vdd")


def test_missing_sweep_fails(tmp_path, run_module):
    write_cm(tmp_path)
    (tmp_path / "cm_dc_up_neg.dat").unlink()
    assert_failed(run(run_module, tmp_path), "cm_dc_up_neg.dat", "no such file")


def test_garbled_file_fails(tmp_path):
    write_cm(tmp_path)
    shutil.copy(CASES / "cm_range_garbled.dat", tmp_path / "cm_tran_pos.dat")
    assert_failed(run_cli("cm_range", tmp_path, "--vdd", "1.8", "--corner", "tt"), "line 6", "NaN")

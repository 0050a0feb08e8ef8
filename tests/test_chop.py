import math
import shutil

import numpy as np
import pytest
from conftest import CASES, assert_failed, run_cli, uneven_time, with_knots, write_wave

from measure import chop

VDD = 1.8
REF = 0.9
CYCLE = 1 / 13.56e6
RATE = 8 / CYCLE
BLANK = 3e-6
TAIL = 2.5e-6      # settling after each edge, over before t_blank
FIRST = 2.1e-6
RELEASE = 1e-6


@pytest.fixture(autouse=True)
def no_supply_or_vid(monkeypatch):
    for name in ("SIGNOFF_VDD", "SIGNOFF_VID"):
        monkeypatch.delenv(name, raising=False)


# SYNTHETIC CHOPPED WAVES

def edge_times(halves, first=FIRST, seed=3):
    """PHASE edges whole CLK cycles apart, give or take 3 ps."""
    cycles = np.concatenate(([0], np.cumsum(halves)))
    jitter = np.random.default_rng(seed).uniform(-3e-12, 3e-12, cycles.size)
    return first + cycles * CYCLE + jitter


def smooth_step(x):
    x = np.clip(x, 0.0, 1.0)
    return x * x * (3 - 2 * x)


def chopped_levels(count, signal, offset):
    """OUT - REF of each half: +signal + offset in PH1 (PHASE low), -signal + offset in PH2."""
    signs = np.where(np.arange(count) % 2 == 0, 1.0, -1.0)
    return signs * np.broadcast_to(signal, count) + offset


def chop_columns(edges, levels, stop, inverted=False, extra_knots=()):
    """PHASE starts low and toggles at each edge with a 1 ns ramp. OUT - REF holds levels[h] in half h
    (h edges passed) and moves there from levels[h - 1] over TAIL. REF moves by 1 mV each half."""
    knots = np.concatenate(((edges[:, None] + np.array([-0.5e-9, 0.5e-9, TAIL])).ravel(), extra_knots))
    t = with_knots(uneven_time(stop, 20e-9), knots[knots < stop])

    passed = np.sum(np.clip((t[:, None] - edges[None, :]) / 1e-9 + 0.5, 0.0, 1.0), axis=1)
    whole = np.floor(passed)
    high = np.where(whole % 2 == 0, passed - whole, 1.0 - (passed - whole))
    phase = VDD * (1.0 - high if inverted else high)

    half = np.searchsorted(edges, t, side="right")
    since = t - edges[np.maximum(half - 1, 0)]
    tail = np.where(half > 0, (levels[np.maximum(half - 1, 0)] - levels[half]) * (1.0 - smooth_step(since / TAIL)), 0.0)
    ref = REF + 1e-3 * (half % 2)
    return {"time": t, "out": ref + levels[half] + tail, "ref": ref, "phase": phase}


def write_chop(path, edges, levels, stop, inverted=False):
    write_wave(path, chop_columns(edges, levels, stop, inverted))


def write_steady(path, halves, signal=0.5, offset=0.02, inverted=False):
    edges = edge_times(halves)
    write_chop(path, edges, chopped_levels(edges.size + 1, signal, offset), edges[-1] + 1e-6, inverted)
    return edges


def sample_counts(edges, origin):
    """Samples of each window, counted on the grid origin + (k + 0.5) / RATE."""
    grid = origin + (np.arange(int((edges[-1] - origin) * RATE) + 2) + 0.5) / RATE
    return np.array([np.count_nonzero((grid >= start + BLANK) & (grid < stop)) for start, stop in zip(edges[:-1], edges[1:])])


# DEMODULATION

@pytest.mark.parametrize("signal, offset", [(0.5, 0.02), (-0.25, -0.03)])
@pytest.mark.parametrize("half", [64, 128])
def test_known_gain_and_offset(tmp_path, run_module, signal, offset, half):
    edges = write_steady(tmp_path / "offset.dat", [half] * 8, signal, offset)
    result = run_module(chop, tmp_path, "offset", "--window", f"2u:{edges[-1] * 1e6 + 0.5:.3f}u", "--vdd", "1.8")
    assert result.code == 0, result.err
    assert result.figures()["vos_mv"] == pytest.approx(100 * signal, rel=1e-5)


@pytest.mark.parametrize("first, second", [(63, 65), (65, 63)])
def test_unequal_windows_keep_part_of_a_constant(tmp_path, run_module, first, second):
    constant = 0.3
    edges = edge_times([first, second] * 4)
    write_chop(tmp_path / "offset.dat", edges, np.full(edges.size + 1, constant), edges[-1] + 1e-6)

    # windows after a rising edge are PH2, so they count negative
    counts = sample_counts(edges, edges[0])
    signs = np.where(np.arange(counts.size) % 2 == 0, -1.0, 1.0)
    expected = constant * np.sum(signs * counts) / np.sum(counts)
    assert set(counts) == {8 * first - 325, 8 * second - 325}
    assert abs(expected) == pytest.approx(constant * 16 / 374, rel=1e-12)

    result = run_module(chop, tmp_path, "offset", "--window", "2u:40.5u", "--vdd", "1.8")
    assert result.code == 0, result.err
    assert result.figures()["vos_mv"] == pytest.approx(100 * expected, rel=1e-5)


@pytest.mark.parametrize("halves, wrong", [([64, 64, 63, 65, 64, 64], 63), ([64, 64, 65, 63, 64, 64], 65)])
def test_half_length_is_held(tmp_path, run_module, halves, wrong):
    write_steady(tmp_path / "offset.dat", halves)
    args = ["offset", "--window", "2u:30u", "--vdd", "1.8", "--half"]
    assert_failed(run_module(chop, tmp_path, *args, "64"), f"lasts {wrong} CLK cycles, not 64")
    assert run_module(chop, tmp_path, *args[:-1]).code == 0


def test_half_length_met(tmp_path, run_module):
    write_steady(tmp_path / "offset.dat", [64] * 6, signal=0.5, offset=0.02)
    result = run_module(chop, tmp_path, "offset", "--window", "2u:30u", "--vdd", "1.8", "--half", "64")
    assert result.code == 0, result.err
    assert result.figures()["vos_mv"] == pytest.approx(50.0, rel=1e-5)
    assert_failed(run_module(chop, tmp_path, "offset", "--window", "2u:30u", "--vdd", "1.8", "--half", "128"),
                  "not 128")


def test_swapped_phase_flips_sign(tmp_path, run_module):
    write_steady(tmp_path / "offset.dat", [64] * 6, signal=0.5, offset=0.02, inverted=True)
    result = run_module(chop, tmp_path, "offset", "--window", "2u:30u", "--vdd", "1.8")
    assert result.code == 0, result.err
    assert result.figures()["vos_mv"] == pytest.approx(-50.0, rel=1e-5)


def test_periods_counted_from_first_edge(tmp_path, run_module):
    # the first period reads 0.5 V, the second 0.6 V
    edges = edge_times([64] * 5)
    signal = np.array([0.5, 0.5, 0.5, 0.6, 0.6, 0.6, 0.6])
    write_chop(tmp_path / "offset.dat", edges, chopped_levels(edges.size + 1, signal, 0.02), edges[-1] + 1e-6)
    one = run_module(chop, tmp_path, "offset", "--window", "2u:26u", "--vdd", "1.8", "--periods", "1")
    assert one.code == 0, one.err
    assert one.figures()["vos_mv"] == pytest.approx(50.0, rel=1e-5)
    both = run_module(chop, tmp_path, "offset", "--window", "2u:26u", "--vdd", "1.8")
    assert both.figures()["vos_mv"] == pytest.approx(55.0, rel=1e-5)


def test_span_without_whole_period_fails(tmp_path, run_module):
    # edges at 2.1, 6.82 and 11.54 us
    write_steady(tmp_path / "offset.dat", [64] * 6)
    assert_failed(run_module(chop, tmp_path, "offset", "--window", "2u:10u", "--vdd", "1.8"),
                  "no whole chopper period")
    assert run_module(chop, tmp_path, "offset", "--window", "2u:12u", "--vdd", "1.8").code == 0


def test_span_short_of_asked_periods_fails(tmp_path, run_module):
    write_steady(tmp_path / "offset.dat", [64] * 6)
    assert_failed(run_module(chop, tmp_path, "offset", "--window", "2u:22u", "--vdd", "1.8", "--periods", "3"),
                  "holds 2 whole chopper periods, not 3")


def test_no_phase_edge_fails(tmp_path, run_module):
    t = uneven_time(30e-6, 20e-9)
    write_wave(tmp_path / "offset.dat", {"time": t, "out": np.full(t.size, 1.4), "ref": np.full(t.size, REF),
                                         "phase": np.zeros(t.size)})
    assert_failed(run_module(chop, tmp_path, "offset", "--window", "2u:30u", "--vdd", "1.8"), "no PHASE edge")


def test_wrong_clock_fails(tmp_path, run_module):
    write_steady(tmp_path / "offset.dat", [64] * 6)
    assert_failed(run_module(chop, tmp_path, "offset", "--window", "2u:30u", "--vdd", "1.8", "--clk", "12meg"),
                  "CLK cycles off")


def test_half_period_within_blank_fails(tmp_path, run_module):
    write_steady(tmp_path / "offset.dat", [64] * 6)
    assert_failed(run_module(chop, tmp_path, "offset", "--window", "2u:30u", "--vdd", "1.8", "--blank", "5u"),
                  "no longer than t_blank")


def test_phase_threshold_from_supply(tmp_path, run_module):
    # PHASE swings to 1.8 V, so a 4 V supply puts the threshold above it
    write_steady(tmp_path / "offset.dat", [64] * 6)
    assert_failed(run_module(chop, tmp_path, "offset", "--window", "2u:30u", "--vdd", "4"), "no PHASE edge")
    assert_failed(run_module(chop, tmp_path, "offset", "--window", "2u:30u"), "SIGNOFF_VDD")


# FUNCTION

def write_function(path, d0, dvid, offset=0.02):
    """D(0) = d0 in the halves up to 25 us, D(vid) = dvid after."""
    edges = edge_times([64] * 10)
    signal = np.where(np.concatenate(([0.0], edges)) < 25e-6, d0, dvid)
    write_chop(path, edges, chopped_levels(edges.size + 1, signal, offset), edges[-1] + 1e-6)


@pytest.mark.parametrize("vid, d0, dvid, error_mv", [
    (0.05, 2e-3, 0.501, 0.2),       # D(0) is the worse
    (0.05, 1e-3, 0.497, 0.3),       # D(vid) is the worse
    (-0.025, -1.5e-3, -0.2505, 0.15),
])
def test_function_known_answer(tmp_path, run_module, vid, d0, dvid, error_mv):
    write_function(tmp_path / "function.dat", d0, dvid)
    result = run_module(chop, tmp_path, "function", "--zero", "2u:25u", "--signal", "25u:50u",
                        "--vid", f"{vid * 1e3:g}m", SIGNOFF_VDD="1.8")
    assert result.code == 0, result.err
    figures = result.figures()
    gain = (dvid - d0) / vid
    assert figures == pytest.approx({"error_mv": error_mv, "gain_min": gain, "gain_max": gain,
                                     "d0_mv": 1e3 * d0, "dvid_mv": 1e3 * dvid}, rel=1e-5)


def test_function_zero_vid_fails(tmp_path, run_module):
    write_function(tmp_path / "function.dat", 0.0, 0.5)
    assert_failed(run_module(chop, tmp_path, "function", "--zero", "2u:25u", "--signal", "25u:50u", "--vid", "0",
                             SIGNOFF_VDD="1.8"), "--vid")


def test_function_overlapping_spans_fail(tmp_path, run_module):
    write_function(tmp_path / "function.dat", 0.0, 0.5)
    assert_failed(run_module(chop, tmp_path, "function", "--zero", "2u:30u", "--signal", "25u:50u",
                             SIGNOFF_VDD="1.8", SIGNOFF_VID="50m"), "overlap")


def test_function_cli(tmp_path):
    write_function(tmp_path / "function.dat", 0.0, -0.495)
    result = run_cli("chop", tmp_path, "function", "--zero", "2u:25u", "--signal", "25u:50u",
                     SIGNOFF_VDD="1.8", SIGNOFF_VID="-50m")
    assert result.code == 0, result.err
    assert result.figures()["gain_min"] == pytest.approx(9.9, rel=1e-5)
    assert result.figures()["error_mv"] == pytest.approx(0.5, rel=1e-5)


def write_step_at_edge(path, d0, dvid):
    """D(0) in the halves up to the edge at 20.98 us, D(vid) from it."""
    edges = edge_times([64] * 10)
    signal = np.where(np.arange(edges.size + 1) >= 5, dvid, d0)
    write_chop(path, edges, chopped_levels(edges.size + 1, signal, 0.02), edges[-1] + 1e-6)
    return edges


@pytest.mark.parametrize("vid, d0, dvid", [(0.05, 1e-3, 0.497), (-0.025, -2e-3, -0.2505)])
def test_function_spans_share_the_step_edge(tmp_path, run_module, vid, d0, dvid):
    edges = write_step_at_edge(tmp_path / "function.dat", d0, dvid)
    quarter = CYCLE / 4
    result = run_module(chop, tmp_path, "function", "--zero", f"2u:{edges[4] + quarter:.12g}",
                        "--signal", f"{edges[4] - quarter:.12g}:{edges[-1] + 0.5e-6:.12g}", "--vid", repr(vid), "--vdd", "1.8")
    assert result.code == 0, result.err
    figures = result.figures()
    assert figures["d0_mv"] == pytest.approx(1e3 * d0, rel=1e-5)
    assert figures["dvid_mv"] == pytest.approx(1e3 * dvid, rel=1e-5)
    assert figures["gain_min"] == pytest.approx((dvid - d0) / vid, rel=1e-5)


def test_function_spans_overlapping_by_a_cycle_fail(tmp_path, run_module):
    edges = write_step_at_edge(tmp_path / "function.dat", 0.0, 0.5)
    assert_failed(run_module(chop, tmp_path, "function", "--zero", f"2u:{edges[4] + 0.6 * CYCLE:.12g}",
                             "--signal", f"{edges[4] - 0.6 * CYCLE:.12g}:50u", "--vid", "50m", "--vdd", "1.8"),
                  "overlap")


# EMI AND CMRR

def write_two_spans(path, first, second):
    """Chopped D of first up to 25 us and of second after, with an offset that the chopper removes."""
    edges = edge_times([64] * 10)
    signal = np.where(np.concatenate(([0.0], edges)) < 25e-6, first, second)
    write_chop(path, edges, chopped_levels(edges.size + 1, signal, 0.03), edges[-1] + 1e-6)


@pytest.mark.parametrize("base, end", [(1e-4, 3e-4), (2e-4, -1e-4)])
def test_emi_known_shift(tmp_path, run_module, base, end):
    write_two_spans(tmp_path / "emi.dat", base, end)
    result = run_module(chop, tmp_path, "emi", "--base", "2u:25u", "--end", "25u:50u", "--vdd", "1.8")
    assert result.code == 0, result.err
    assert result.figures() == pytest.approx(
        {"dc_shift_mv": 100 * (end - base), "d_base_mv": 1e3 * base, "d_end_mv": 1e3 * end}, rel=1e-5)


def test_emi_base_after_end_fails(tmp_path, run_module):
    write_two_spans(tmp_path / "emi.dat", 0.0, 1e-4)
    assert_failed(run_module(chop, tmp_path, "emi", "--base", "25u:50u", "--end", "2u:25u", "--vdd", "1.8"), "--base")


@pytest.mark.parametrize("low, high", [(0.0, 4e-5), (4e-5, 0.0)])
def test_cmrr_known_answer(tmp_path, run_module, low, high):
    write_two_spans(tmp_path / "cmrr.dat", low, high)
    result = run_module(chop, tmp_path, "cmrr", "--low", "2u:25u", "--high", "25u:50u", "--dvcm", "0.4", "--vdd", "1.8")
    assert result.code == 0, result.err
    figures = result.figures()
    assert figures["cmrr_db"] == pytest.approx(80.0, abs=1e-5)
    assert figures["cmrr_input_db"] == pytest.approx(100.0, abs=1e-5)


def test_cmrr_equal_d_fails(tmp_path, run_module):
    # both spans start on a rising edge, so they hold the same samples in the same order
    write_two_spans(tmp_path / "cmrr.dat", 1e-4, 1e-4)
    assert_failed(run_module(chop, tmp_path, "cmrr", "--low", "2u:25u", "--high", "30u:50u", "--dvcm", "0.4",
                             "--vdd", "1.8"), "exactly equal")


def test_cmrr_needs_positive_change(tmp_path, run_module):
    write_two_spans(tmp_path / "cmrr.dat", 0.0, 4e-5)
    assert_failed(run_module(chop, tmp_path, "cmrr", "--low", "2u:25u", "--high", "25u:50u", "--dvcm", "-0.4",
                             "--vdd", "1.8"), "--dvcm")


# WAKE

def write_wake(path, vstep, deviations, pairs=8):
    """PHASE's first edge 98 cycles after RELEASE; pair j reads 10 vstep + deviations[j]."""
    edges = edge_times([64] * (2 * pairs), first=RELEASE + 98 * CYCLE)
    deviations = np.concatenate((deviations, np.zeros(pairs - len(deviations))))
    signal = np.concatenate(([0.0], np.repeat(10 * vstep + deviations, 2), [10 * vstep]))
    write_chop(path, edges, chopped_levels(edges.size + 1, signal, 0.02), edges[-1] + 1e-6)
    return edges


@pytest.mark.parametrize("vstep", [0.05, -0.05])
@pytest.mark.parametrize("deviations, settled", [
    ([0.02, 0.004], 1),             # late pair first: 4 mV is inside the 5 mV band
    ([0.0, 0.0, 0.006, 0.0], 3),    # late pair after settled ones: 6 mV is outside
    ([], 0),
])
def test_wake_known_time(tmp_path, run_module, vstep, deviations, settled):
    deviations = np.sign(vstep) * np.array(deviations)
    edges = write_wake(tmp_path / "wake.dat", vstep, deviations)
    result = run_module(chop, tmp_path, "wake", "--release", "1u", "--vdd", "1.8", SIGNOFF_VSTEP=f"{vstep * 1e3:g}m")
    assert result.code == 0, result.err
    assert result.figures()["t_wake_us"] == pytest.approx(1e6 * (edges[2 * settled + 2] - RELEASE), abs=1e-4)


def test_wake_late_final_pair_is_too_short(tmp_path, run_module):
    write_wake(tmp_path / "wake.dat", 0.05, [0.0] * 6 + [0.01, 0.0])
    assert_failed(run_module(chop, tmp_path, "wake", "--release", "1u", "--vstep", "50m", "--vdd", "1.8"),
                  "run too short")
    write_wake(tmp_path / "wake.dat", 0.05, [0.0] * 7 + [0.01])
    assert_failed(run_module(chop, tmp_path, "wake", "--release", "1u", "--vstep", "50m", "--vdd", "1.8"),
                  "run too short")


def test_wake_swapped_step_fails(tmp_path, run_module):
    write_wake(tmp_path / "wake.dat", 0.05, [])
    assert_failed(run_module(chop, tmp_path, "wake", "--release", "1u", "--vstep", "-50m", "--vdd", "1.8"),
                  "10 vstep")


def test_wake_cli(tmp_path):
    edges = write_wake(tmp_path / "wake.dat", -0.05, [-0.03])
    result = run_cli("chop", tmp_path, "wake", "--release", "1u", "--vstep", "-50m", SIGNOFF_VDD="1.8")
    assert result.code == 0, result.err
    assert result.figures()["t_wake_us"] == pytest.approx(1e6 * (edges[4] - RELEASE), abs=1e-4)
    assert math.isclose(edges[4] - RELEASE, (98 + 4 * 64) * CYCLE, abs_tol=1e-11)


# SUPPLY

SUPPLY_RELEASE = 8e-6


def write_supply(path, on, off, ripple=20e-6, edges=None, stop=26e-6):
    """Piecewise-linear currents, so that the trapezoid mean is exact. Before SUPPLY_RELEASE each column is
    its off value plus a triangle wave at CLK; after it, 500 uA until the first PHASE edge, then on[0] in
    PHASE-low halves and on[1] in PHASE-high halves, plus the triangle. on and off map column to values."""
    if edges is None:
        edges = edge_times([64] * 3, first=SUPPLY_RELEASE + 98 * CYCLE)
    triangle = np.arange(0, stop, CYCLE / 2)
    steps = (edges[:, None] + np.array([-0.5e-9, 0.5e-9])).ravel()
    t = with_knots(uneven_time(stop, 20e-9), np.concatenate((triangle, steps, [SUPPLY_RELEASE - 0.1e-9, SUPPLY_RELEASE])))
    wave = np.interp(t, triangle, np.where(np.arange(triangle.size) % 2 == 0, 1.0, -1.0))

    passed = np.sum(np.clip((t[:, None] - edges[None, :]) / 1e-9 + 0.5, 0.0, 1.0), axis=1)
    whole = np.floor(passed)
    high = np.where(whole % 2 == 0, passed - whole, 1.0 - (passed - whole))
    columns = {"time": t}
    for name in ("idd", "logic"):
        low_level, high_level = on[name]
        running = np.where(passed > 0, low_level + (high_level - low_level) * high, 500e-6)
        scale = ripple if name == "idd" else ripple / 10
        columns[name] = np.where(t < SUPPLY_RELEASE, off[name], running) + scale * wave
    columns["phase"] = VDD * high
    write_wave(path, columns)
    return edges


SUPPLY_ON = {"idd": (300e-6, 310e-6), "logic": (8e-6, 6e-6)}
SUPPLY_OFF = {"idd": 0.6e-6, "logic": 0.3e-6}


def test_supply_known_currents(tmp_path, run_module):
    write_supply(tmp_path / "supply.dat", SUPPLY_ON, SUPPLY_OFF, ripple=1e-6)
    result = run_module(chop, tmp_path, "supply", "--on", "8u:26u", "--off", "4.01u:8u", "--vdd", "1.8")
    assert result.code == 0, result.err
    assert result.figures() == pytest.approx({"idd_ua": 305.0, "logic_ua": 7.0, "ipd_ua": 0.6, "logic_pd_ua": 0.3},
                                             rel=1e-6)


def test_supply_off_window_in_whole_cycles(tmp_path, run_module):
    # a 3.6 cycle window of a triangle of 1 uA peak would read 0.6 uA off by about 70 nA
    write_supply(tmp_path / "supply.dat", SUPPLY_ON, SUPPLY_OFF, ripple=1e-6)
    result = run_module(chop, tmp_path, "supply", "--on", "8u:26u", "--off", "7.735u:8u", "--vdd", "1.8")
    assert result.code == 0, result.err
    assert result.figures()["ipd_ua"] == pytest.approx(0.6, rel=1e-6)


def test_supply_averages_the_first_whole_period(tmp_path, run_module):
    # the PD-low span starts after the first PHASE edge, so the average runs from the second to the fourth
    edges = write_supply(tmp_path / "supply.dat", SUPPLY_ON, SUPPLY_OFF)
    result = run_module(chop, tmp_path, "supply", "--on", f"{edges[0] + 1e-6:.12g}:26u", "--off", "4u:8u", "--vdd", "1.8")
    assert_failed(result, "no whole chopper period")


def test_supply_reversed_ammeter_fails(tmp_path, run_module):
    on = {"idd": (-300e-6, -310e-6), "logic": SUPPLY_ON["logic"]}
    write_supply(tmp_path / "supply.dat", on, SUPPLY_OFF, ripple=0.0)
    assert_failed(run_module(chop, tmp_path, "supply", "--on", "8u:26u", "--off", "4u:8u", "--vdd", "1.8"),
                  "idd_ua", "not positive")


def test_supply_logic_without_current_fails(tmp_path, run_module):
    # the co-simulation view draws nothing
    write_supply(tmp_path / "supply.dat", SUPPLY_ON, {"idd": 0.6e-6, "logic": 0.0}, ripple=0.0)
    assert_failed(run_module(chop, tmp_path, "supply", "--on", "8u:26u", "--off", "4u:8u", "--vdd", "1.8"),
                  "logic_pd_ua", "transistors")


def test_supply_without_chopping_fails(tmp_path, run_module):
    write_supply(tmp_path / "supply.dat", SUPPLY_ON, SUPPLY_OFF, edges=np.array([30e-6]))
    assert_failed(run_module(chop, tmp_path, "supply", "--on", "8u:26u", "--off", "4u:8u", "--vdd", "1.8"),
                  "0 PHASE edges")


def test_supply_short_windows_fail(tmp_path, run_module):
    write_supply(tmp_path / "supply.dat", SUPPLY_ON, SUPPLY_OFF)
    assert_failed(run_module(chop, tmp_path, "supply", "--on", "8u:26u", "--off", "7.96u:8u", "--vdd", "1.8"),
                  "no whole period")
    assert_failed(run_module(chop, tmp_path, "supply", "--on", "8u:30u", "--off", "4u:8u", "--vdd", "1.8"),
                  "does not hold --on")


def test_supply_missing_logic_column_fails(tmp_path, run_module):
    t = uneven_time(26e-6, 20e-9)
    write_wave(tmp_path / "supply.dat", {"time": t, "idd": np.full(t.size, 3e-4), "phase": np.zeros(t.size)})
    assert_failed(run_module(chop, tmp_path, "supply", "--on", "8u:26u", "--off", "4u:8u", "--vdd", "1.8"),
                  "missing column logic")


# STARTUP

RAMP_END = 2e-6
GAP = CYCLE          # both gates off after each PHASE edge
TAU_VDDF = 2.5e-6


def write_startup(path, deviations, vid=0.05, pairs=6, overlaps=(), gate=None, vddf_final=VDD):
    """PHASE's first edge 110 cycles after the ramp's end, pair j reading 10 vid + deviations[j]. PH1 is on in
    PHASE-low halves and PH2 in PHASE-high ones, each from one cycle after the edge, at gate (default VDDF).
    Each overlap (start, length) also turns the other gate on. VDDF rises with TAU_VDDF from the ramp's end."""
    edges = edge_times([64] * (2 * pairs), first=RAMP_END + 110 * CYCLE)
    deviations = np.concatenate((deviations, np.zeros(pairs - len(deviations))))
    signal = np.concatenate(([0.0], np.repeat(10 * vid + deviations, 2), [10 * vid]))
    knots = [edge + offset for edge in edges for offset in (-0.05e-9, 0.05e-9, GAP - 0.05e-9, GAP + 0.05e-9)]
    knots += [start + offset for start, length in overlaps for offset in (-0.05e-9, 0.05e-9, length - 0.05e-9,
                                                                          length + 0.05e-9)]
    knots.append(RAMP_END)
    columns = chop_columns(edges, chopped_levels(edges.size + 1, signal, 0.02), edges[-1] + 1e-6, extra_knots=knots)
    t = columns["time"]

    vddf = vddf_final * np.where(t > RAMP_END, 1 - 0.8 * np.exp(-(t - RAMP_END) / TAU_VDDF), 0.2 * t / RAMP_END)
    level = vddf if gate is None else np.full(t.size, gate)
    half = np.searchsorted(edges, t, side="right")
    since = t - edges[np.maximum(half - 1, 0)]
    on = (half == 0) | (since > GAP)
    ph1 = np.where(on & (half % 2 == 0), level, 0.0)
    ph2 = np.where(on & (half % 2 == 1), level, 0.0)
    for start, length in overlaps:
        inside = (t >= start) & (t <= start + length)
        ph1 = np.where(inside, level, ph1)
        ph2 = np.where(inside, level, ph2)
    columns.update(ph1=ph1, ph2=ph2, vddf=vddf)
    write_wave(path, columns)
    return edges, vddf_final * (1 - 0.8 * np.exp(-(np.asarray(edges) - RAMP_END) / TAU_VDDF))


def run_startup(run_module, folder, *args):
    return run_module(chop, folder, "startup", "--ramp", "1u", "--vdd", "1.8", *args)


@pytest.mark.parametrize("vid", [0.05, -0.05])
@pytest.mark.parametrize("deviations, settled", [
    ([0.02, 0.004], 1),             # 4 mV is inside the 5 mV band
    ([0.0, 0.006, 0.0], 2),         # 6 mV is outside
    ([], 0),
])
def test_startup_known_time(tmp_path, run_module, vid, deviations, settled):
    edges, vddf = write_startup(tmp_path / "startup.dat", np.sign(vid) * np.array(deviations), vid)
    result = run_startup(run_module, tmp_path, "--vid", repr(vid))
    assert result.code == 0, result.err
    figures = result.figures()
    assert figures["t_start_us"] == pytest.approx(1e6 * (edges[2 * settled + 2] - RAMP_END), abs=1e-4)
    assert figures["vddf_settled_v"] == pytest.approx(vddf[2 * settled + 2], rel=1e-3)
    assert figures["vddf_ramp_v"] == pytest.approx(0.2 * VDD, rel=1e-3)
    assert figures["d_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["overlaps"] == 0
    assert figures["overlap_ns"] == 0


def test_startup_counts_overlaps(tmp_path, run_module):
    # one overlap of 10 ns and one of 30 ns, and one before the first CLK edge after the ramp, which is not counted
    write_startup(tmp_path / "startup.dat", [], overlaps=[(1.5e-6, 20e-9), (5e-6, 10e-9), (12e-6, 30e-9)])
    result = run_startup(run_module, tmp_path, "--vid", "50m")
    assert result.code == 0, result.err
    figures = result.figures()
    assert figures["overlaps"] == 2
    assert figures["overlap_ns"] == pytest.approx(40.0, abs=0.2)


def test_startup_overlap_threshold_follows_vddf(tmp_path, run_module):
    # gates at 0.5 V stand above half of a 0.8 V VDDF, and below half of a 1.8 V one
    write_startup(tmp_path / "startup.dat", [], overlaps=[(5e-6, 10e-9)], gate=0.5, vddf_final=0.8)
    assert run_startup(run_module, tmp_path, "--vid", "50m").figures()["overlaps"] == 1
    write_startup(tmp_path / "startup.dat", [], overlaps=[(5e-6, 10e-9)], gate=0.5, vddf_final=VDD)
    assert run_startup(run_module, tmp_path, "--vid", "50m").figures()["overlaps"] == 0


def test_startup_final_error(tmp_path, run_module):
    write_startup(tmp_path / "startup.dat", [-0.003] * 6)
    result = run_startup(run_module, tmp_path, "--vid", "50m")
    assert result.code == 0, result.err
    assert result.figures()["d_error_mv"] == pytest.approx(-3.0, rel=1e-4)


def test_startup_swapped_vid_fails(tmp_path, run_module):
    write_startup(tmp_path / "startup.dat", [])
    assert_failed(run_startup(run_module, tmp_path, "--vid", "-50m"), "10 vid")


def test_startup_late_settling_is_too_short(tmp_path, run_module):
    write_startup(tmp_path / "startup.dat", [0.0] * 4 + [0.01])
    assert_failed(run_startup(run_module, tmp_path, "--vid", "50m"), "run too short")


def test_startup_bad_options_fail(tmp_path, run_module):
    write_startup(tmp_path / "startup.dat", [])
    assert_failed(run_startup(run_module, tmp_path, "--vid", "0"), "--vid")
    assert_failed(run_module(chop, tmp_path, "startup", "--vid", "50m", "--vdd", "1.8"), "SIGNOFF_RAMP")
    assert_failed(run_startup(run_module, tmp_path, "--vid", "50m", "--ramp-start", "90u"), "the ramp's end")


def test_startup_missing_gate_column_fails(tmp_path, run_module):
    edges = edge_times([64] * 6)
    write_chop(tmp_path / "startup.dat", edges, chopped_levels(edges.size + 1, 0.5, 0.02), edges[-1] + 1e-6)
    assert_failed(run_startup(run_module, tmp_path, "--vid", "50m"), "missing column ph1")


# BAD INPUT

def test_missing_file_fails(tmp_path):
    assert_failed(run_cli("chop", tmp_path, "offset", "--window", "2u:30u", "--vdd", "1.8"),
                  "offset.dat", "no such file")


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "chop_garbled.dat", tmp_path / "offset.dat")
    assert_failed(run_cli("chop", tmp_path, "offset", "--window", "0:1u", "--vdd", "1.8"), "line 5", "not a number")


def test_ragged_file_fails(tmp_path, run_module):
    lines = (CASES / "chop_garbled.dat").read_text().splitlines()
    (tmp_path / "offset.dat").write_text("\n".join([*lines[:3], lines[3].rsplit(None, 1)[0], *lines[5:]]) + "\n")
    assert_failed(run_module(chop, tmp_path, "offset", "--window", "0:1u", "--vdd", "1.8"), "line 4", "3 fields")


def test_empty_file_fails(tmp_path, run_module):
    (tmp_path / "offset.dat").write_text("")
    assert_failed(run_module(chop, tmp_path, "offset", "--window", "2u:30u", "--vdd", "1.8"), "empty file")


def test_missing_column_fails(tmp_path, run_module):
    t = uneven_time(30e-6, 20e-9)
    write_wave(tmp_path / "offset.dat", {"time": t, "out": t, "ref": t})
    assert_failed(run_module(chop, tmp_path, "offset", "--window", "2u:30u", "--vdd", "1.8"), "missing column phase")


def test_short_run_fails(tmp_path, run_module):
    write_two_spans(tmp_path / "emi.dat", 0.0, 1e-4)
    assert_failed(run_module(chop, tmp_path, "emi", "--base", "2u:25u", "--end", "25u:60u", "--vdd", "1.8"),
                  "does not hold --end")


def test_folder_after_mode(tmp_path):
    write_steady(tmp_path / "offset.dat", [64] * 6, signal=-0.25)
    result = run_cli("chop", tmp_path / "elsewhere", "offset", "--dir", str(tmp_path), "--window", "2u:30u", "--vdd", "1.8")
    assert result.code == 0, result.err
    assert result.figures()["vos_mv"] == pytest.approx(-25.0, rel=1e-5)


def test_unknown_mode_fails(tmp_path, run_module):
    write_steady(tmp_path / "offset.dat", [64] * 6)
    result = run_module(chop, tmp_path, "gain", "--window", "2u:30u", "--vdd", "1.8")
    assert result.code != 0

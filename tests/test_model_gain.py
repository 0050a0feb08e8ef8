import math

import numpy as np
import pytest
from conftest import CASES
from model_context import fake_context, log_of

from model import gain
from model.spice import ModelError

REF = 0.9
IDEAL = gain.resistors(10e3, ref_feed=0.0)      # 90k, 10k, 10k, 90k


# EQUATIONS

def test_resistors_put_the_ref_feed_in_r1():
    assert gain.resistors(10e3) == pytest.approx((90.1e3, 10e3, 10e3, 90e3))
    assert gain.resistors(12e3, ref_feed=0.0) == pytest.approx((108e3, 12e3, 12e3, 108e3))


def test_output_with_ideal_opamps():
    assert gain.output(0.905, 0.895, REF, 0.0, 0.0, *IDEAL) == pytest.approx(REF + 0.1, abs=1e-12)


def test_output_moves_with_each_error_in_opposite_directions():
    base = gain.output(0.9, 0.9, REF, 0.0, 0.0, *IDEAL)
    assert gain.output(0.9, 0.9, REF, 1e-3, 0.0, *IDEAL) - base == pytest.approx(+10e-3, abs=1e-12)
    assert gain.output(0.9, 0.9, REF, 0.0, 1e-3, *IDEAL) - base == pytest.approx(-10e-3, abs=1e-12)


def test_levels_with_ideal_opamps():
    v1, out = gain.levels([0.0, 0.05], 0.81, REF, 10e3)
    # V1 = REF + (R1 + R2)/R1 (INN - REF) with the feed in R1, OUT = 10 INP - 9 V1
    expected_v1 = REF + (100.1 / 90.1) * (np.array([0.81, 0.785]) - REF)
    assert v1 == pytest.approx(expected_v1, abs=1e-12)
    assert out == pytest.approx(10 * np.array([0.81, 0.835]) - 9 * expected_v1, abs=1e-12)
    assert out[1] - out[0] == pytest.approx(0.5, rel=2e-4)


def test_closed_loop_gain_ideal():
    assert gain.closed_loop_gain(math.inf, math.inf, *IDEAL) == pytest.approx(10.0, rel=1e-12)


def test_closed_loop_gain_known_answers():
    # A2 alone: 10 / (1 + 10/A2); A1 alone: 5 + 5 / (1 + (10/9)/A1)
    assert gain.closed_loop_gain(math.inf, 1000.0, *IDEAL) == pytest.approx(10 / 1.01, rel=1e-12)
    assert gain.closed_loop_gain(1000.0, math.inf, *IDEAL) == pytest.approx(5 + 5 / (1 + 1 / 900), rel=1e-12)


def test_closed_loop_gain_weights_the_opamps_differently():
    # the error is near 10/A2 + (5/9)/A1, so swapping the two gains must change the answer
    one = gain.closed_loop_gain(500.0, 3000.0, *IDEAL)
    other = gain.closed_loop_gain(3000.0, 500.0, *IDEAL)
    assert 10 * (1 - 10 / 3000 - (5 / 9) / 500) == pytest.approx(one, rel=2e-5)
    assert 10 * (1 - 10 / 500 - (5 / 9) / 3000) == pytest.approx(other, rel=5e-4)
    assert one > other


@pytest.mark.parametrize("a1, a2", [(500.0, 3000.0), (3000.0, 500.0), (200.0, 200.0)])
def test_closed_loop_gain_agrees_with_the_network(a1, a2):
    resistors = gain.resistors(9.9e3)

    def settle(vid):
        inp, inn, e1, e2 = REF + vid / 2, REF - vid / 2, 0.0, 0.0
        for _ in range(200):
            v1 = ((resistors[0] + resistors[1]) * (inn - e1) - resistors[1] * REF) / resistors[0]
            out = gain.output(inp, inn, REF, e1, e2, *resistors)
            e1, e2 = (v1 - REF) / a1, (out - REF) / a2
        return out

    chord = (settle(0.05) - settle(0.0)) / 0.05
    assert chord == pytest.approx(gain.closed_loop_gain(a1, a2, *resistors), rel=1e-9)


def test_open_loop_chords():
    vid = np.array([0.0, 0.01, -0.05])
    level = REF + 10 * vid
    error = -0.5e-3 + (level - REF) / np.array([1.0, 2000.0, 4000.0])
    steps, chords = gain.open_loop_chords(vid, level, error, "A2")
    assert steps == pytest.approx([0.01, -0.05])
    assert chords == pytest.approx([2000.0, 4000.0], rel=1e-9)


def test_open_loop_chord_of_the_wrong_sign_fails():
    vid = np.array([0.0, 0.01])
    with pytest.raises(ModelError, match="A1: open-loop chord gain at vid = 10 mV is not positive"):
        gain.open_loop_chords(vid, [0.9, 0.8], [0.0, 1e-4], "A1")


def test_chords_need_exactly_one_zero():
    with pytest.raises(ModelError, match="exactly once"):
        gain.open_loop_chords([0.01, 0.02], [1.0, 1.1], [0.0, 1e-5], "A2")
    with pytest.raises(ModelError, match="exactly once"):
        gain.chord_gains([0.0, 0.0, 0.01], [0.9, 0.9, 1.0])


def test_chord_gains():
    vid = np.array([0.0, 0.01, -0.01, 0.05])
    out = REF + np.array([0.0, 0.0995, -0.0997, 0.4990])
    _, chords = gain.chord_gains(vid, out)
    assert chords == pytest.approx([9.95, 9.97, 9.98])


@pytest.mark.parametrize("gains", [[9.95, 9.97, 9.96], [9.97, 9.96, 9.95]])
def test_least_and_greatest_in_either_order(gains):
    assert gain.least_and_greatest(gains) == (9.95, 9.97)


def test_least_and_greatest_refuses_nothing_or_nan():
    with pytest.raises(ModelError):
        gain.least_and_greatest([])
    with pytest.raises(ModelError):
        gain.least_and_greatest([9.9, math.nan])


def test_unit_geometry_of_the_array():
    assert gain.unit_geometry((gain.ROOT / "cells" / "rnet.spice").read_text()) == (2.85, 174.35)


def test_unit_geometry_refuses_unlike_units():
    text = (gain.ROOT / "cells" / "rnet.spice").read_text()
    unit = "XR21A FB1  r2_1 VSS sky130_fd_pr__res_high_po w=2.85 l=174.35"
    assert unit in text
    with pytest.raises(ModelError, match="2 sizes"):
        gain.unit_geometry(text.replace(unit, unit.replace("l=174.35", "l=80")))
    last = "XR33C r3_2 FB2  VSS sky130_fd_pr__res_high_po w=2.85 l=174.35"
    assert last in text
    with pytest.raises(ModelError, match="35 res_high_po"):
        gain.unit_geometry(text.replace(last, "R33C r3_2 FB2 20k"))


def extracted(text):
    """cells/rnet.spice written as Magic writes the drawn array, end dummies included."""
    text = text.replace("sky130_fd_pr__res_high_po w=2.85 l=174.35", "sky130_fd_pr__res_high_po_2p85 l=174.35001")
    dummies = "X0 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=174.35001\n" * 2
    return text.replace(".ends rnet", dummies + ".ends rnet")


def test_unit_geometry_of_the_extracted_array():
    text = (gain.ROOT / "cells" / "rnet.spice").read_text()
    assert gain.unit_geometry(extracted(text)) == (2.85, 174.35)


def test_unit_geometry_leaves_out_a_shorted_unit():
    text = extracted((gain.ROOT / "cells" / "rnet.spice").read_text())
    unit = "XR1A REF  r1_1 VSS sky130_fd_pr__res_high_po_2p85 l=174.35001"
    assert unit in text
    with pytest.raises(ModelError, match="35 res_high_po"):
        gain.unit_geometry(text.replace(unit, unit.replace("REF  r1_1", "REF  REF")))


def test_unit_geometry_refuses_a_unit_with_no_width():
    text = extracted((gain.ROOT / "cells" / "rnet.spice").read_text())
    with pytest.raises(ModelError, match="no width and length"):
        gain.unit_geometry(text.replace("res_high_po_2p85 l=174.35001", "res_high_po l=174.35001", 1))


# FIGURES FROM PREPARED SIMULATION OUTPUT

def held_log(a1, a2_positive, a2_negative, vid_shift=0.0):
    values = {}
    for vid in (0.0, *gain.VID):
        a2 = a2_positive if vid > 0 else a2_negative
        v1 = REF - (10 / 9) * vid / 2
        out = REF + 10 * vid
        values[gain.point_name("vid", vid)] = vid + (vid_shift if vid == 0.01 else 0.0)
        values[gain.point_name("a1_level", vid)] = v1
        values[gain.point_name("a1_error", vid)] = -0.57e-3 + (v1 - REF) / a1
        values[gain.point_name("a2_level", vid)] = out
        values[gain.point_name("a2_error", vid)] = -0.57e-3 + (out - REF) / a2
    return log_of(values)


def macro_log(positive, negative):
    values = {}
    for vid in (0.0, *gain.VID):
        values[gain.point_name("vid", vid)] = vid
        values[gain.point_name("macro_out", vid)] = REF + (positive if vid > 0 else negative) * vid
    return log_of(values)


def logs(**changes):
    result = {"gain_unit": log_of({"unit_ohm": 10e3}), "gain_opamps": held_log(500.0, 3000.0, 2000.0),
              "gain_macro": macro_log(9.961, 9.957)}
    result.update(changes)
    return result


def test_figures_from_prepared_runs(tmp_path):
    figures = dict(gain.figures(fake_context(tmp_path, logs())))
    resistors = gain.resistors(10e3)
    assert figures["gain_model_low"] == pytest.approx(gain.closed_loop_gain(500.0, 2000.0, *resistors), rel=1e-6)
    assert figures["gain_model_high"] == pytest.approx(gain.closed_loop_gain(500.0, 3000.0, *resistors), rel=1e-6)
    assert figures["gain_macro_low"] == pytest.approx(9.957, rel=1e-9)
    assert figures["gain_macro_high"] == pytest.approx(9.961, rel=1e-9)
    assert figures["gain_a1_open_db"] == pytest.approx(20 * math.log10(500.0), abs=1e-4)
    assert figures["gain_a2_open_db"] == pytest.approx(20 * math.log10(2000.0), abs=1e-4)
    assert figures["gain_unit_kohm"] == pytest.approx(10.0)


def test_figures_with_the_gains_swapped_between_signs(tmp_path):
    figures = dict(gain.figures(fake_context(tmp_path, logs(gain_opamps=held_log(500.0, 2000.0, 3000.0),
                                                            gain_macro=macro_log(9.957, 9.961)))))
    resistors = gain.resistors(10e3)
    assert figures["gain_model_low"] == pytest.approx(gain.closed_loop_gain(500.0, 2000.0, *resistors), rel=1e-6)
    assert figures["gain_macro_low"] == pytest.approx(9.957, rel=1e-9)
    assert figures["gain_macro_high"] == pytest.approx(9.961, rel=1e-9)


def test_held_opamps_are_set_to_the_ideal_levels(tmp_path):
    gain.figures(fake_context(tmp_path, logs()))
    deck = (tmp_path / "gain_opamps.sp").read_text().splitlines()
    v1, out = gain.levels([0.05], 0.9, REF, 10e3)
    at = deck.index("alter vvid dc = 0.05")
    assert deck[at + 1:at + 4] == [f"alter va1_level dc = {v1[0]:.12g}", f"alter va2_level dc = {out[0]:.12g}",
                                   "op"]
    assert out[0] == pytest.approx(1.4, abs=1e-4)


def test_garbled_unit_value_fails(tmp_path):
    context = fake_context(tmp_path, logs(gain_unit=(CASES / "model_unit_garbled.log").read_text()))
    with pytest.raises(ModelError, match="unit_ohm: '9.9956e\\+03ohm' is not a number"):
        gain.figures(context)


def test_missing_point_fails(tmp_path):
    text = "\n".join(line for line in held_log(500.0, 3000.0, 2000.0).splitlines()
                     if not line.startswith("a2_error_m25"))
    with pytest.raises(ModelError, match="held op-amps: no value for a2_error_m25"):
        gain.figures(fake_context(tmp_path, logs(gain_opamps=text)))


def test_vid_off_its_points_fails(tmp_path):
    with pytest.raises(ModelError, match="vid stood at 0.0125 V, not 0.01 V"):
        gain.figures(fake_context(tmp_path, logs(gain_opamps=held_log(500.0, 3000.0, 2000.0, vid_shift=0.0025))))


def test_railed_opamp_fails(tmp_path):
    with pytest.raises(ModelError, match="A2: open-loop chord gain"):
        gain.figures(fake_context(tmp_path, logs(gain_opamps=held_log(500.0, -3000.0, 2000.0))))


def test_empty_log_fails(tmp_path):
    with pytest.raises(ModelError, match="no value for unit_ohm"):
        gain.figures(fake_context(tmp_path, logs(gain_unit="")))


def test_missing_block_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(gain, "OPAMPS", tmp_path / "none.sp")
    with pytest.raises(ModelError, match="none.sp does not exist"):
        gain.figures(fake_context(tmp_path, logs()))

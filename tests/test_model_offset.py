import math

import numpy as np
import pytest
from conftest import CASES
from model_context import HEADER, cells_text, fake_context, log_of

from model import offset
from model.spice import ModelError

REF = 0.9
FINGERS = (CASES / "model_opamp_fingers.spice").read_text()


# EQUATIONS

def test_side_sigma_of_four_fingers():
    assert offset.side_sigma(0.9e-3, 4) == pytest.approx(0.45e-3, rel=1e-12)


def test_opamp_sigma_known_answer():
    # pair sides 0.5 mV each, mirror sides 1 mV each through gm ratio 0.5: sqrt(2 * 0.25 + 2 * 0.25) = 1 mV
    assert offset.opamp_sigma(0.5e-3, 1e-3, 20e-6, 10e-6) == pytest.approx(1e-3, rel=1e-12)


def test_opamp_sigma_weights_the_mirror_by_gm_mirror_over_gm_pair():
    assert offset.opamp_sigma(0.5e-3, 1e-3, 10e-6, 20e-6) == pytest.approx(math.sqrt(0.5 + 8) * 1e-3, rel=1e-12)
    assert offset.opamp_sigma(1e-3, 0.5e-3, 20e-6, 10e-6) == pytest.approx(math.sqrt(2 + 0.125) * 1e-3, rel=1e-12)


def test_network_sigma_known_answer():
    # unit spread 0.1 %, nine devices in each resistor: ratio spread 0.1 % * sqrt(4/9), times 90 mV over a gain of 10
    expected = 1e-3 * math.sqrt(4 / 9) * 0.09 / 10
    assert offset.network_sigma(1e-3, 0.81, REF) == pytest.approx(expected, rel=1e-12)
    assert offset.network_sigma(1e-3, 0.99, REF) == pytest.approx(expected, rel=1e-12)
    assert offset.network_sigma(1e-3, REF, REF) == 0
    # one-unit R2 and R3 spread more
    single = 1e-3 * math.sqrt(20 / 9) * 0.09 / 10
    assert offset.network_sigma(1e-3, 0.81, REF, devices=(9, 1, 1, 9)) == pytest.approx(single, rel=1e-12)


@pytest.mark.parametrize("a1, a2", [(0.6e-3, 0.8e-3), (0.8e-3, 0.6e-3)])
def test_macro_sigma_adds_in_power(a1, a2):
    assert offset.macro_sigma(a1, a2) == pytest.approx(1e-3, rel=1e-12)
    assert offset.macro_sigma(a1, a2, 1e-3) == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-12)


def test_systematic_is_a1_error_less_a2_error():
    # A1's error reaches OUT through (R4/R3)(R1 + R2)/R1, where R1 holds the 100 Ohm feed
    a1_weight = 9 * (1 + 10e3 / 90.1e3) / 10
    assert offset.systematic(REF, REF, 1e-3, 0.0, 10e3) == pytest.approx(a1_weight * 1e-3, rel=1e-9)
    assert offset.systematic(REF, REF, 0.0, 1e-3, 10e3) == pytest.approx(-1e-3, rel=1e-9)
    assert offset.systematic(REF, REF, -0.57e-3, -0.57e-3, 10e3) == pytest.approx((1 - a1_weight) * 0.57e-3,
                                                                                    rel=1e-6)


def test_systematic_common_mode_through_the_ref_feed():
    # R1 is 90 kOhm and the 100 Ohm feed, so 1 - R2 R4 / (R1 R3) = 100/90.1k of (cm - REF) reaches OUT
    expected = (1 - 90e3 / 90.1e3) * (0.81 - REF) / 10
    assert offset.systematic(0.81, REF, 0.0, 0.0, 10e3) == pytest.approx(expected, rel=1e-9)


def test_spread_is_three_sigma_about_the_mean():
    assert offset.spread(0.1e-3, 1e-3) == pytest.approx((-2.9e-3, 3.1e-3))


def test_sample_sigma():
    values = np.array([1.0, 3.0] * 10)
    assert offset.sample_sigma(values, "x") == pytest.approx(np.std(values, ddof=1))
    with pytest.raises(ModelError, match="9 samples"):
        offset.sample_sigma(np.arange(9.0), "pair copies")
    with pytest.raises(ModelError, match="pair copies"):
        offset.sample_sigma(np.append(np.arange(20.0), math.nan), "pair copies")


# NETLIST

def test_schematic_devices():
    text = cells_text()
    pair, mirror = offset.main_pair(text), offset.main_mirror(text)
    assert (pair.model, pair.width, pair.length, pair.sides) == ("sky130_fd_pr__nfet_01v8_lvt", 20, 8,
                                                                 (("XM1",), ("XM2",)))
    assert (mirror.model, mirror.width, mirror.length, mirror.sides) == ("sky130_fd_pr__pfet_01v8_lvt", 14, 8,
                                                                         (("XM3",), ("XM4",)))


def test_extracted_fingers():
    pair, mirror = offset.main_pair(FINGERS), offset.main_mirror(FINGERS)
    assert (pair.width, pair.length) == (5, 8)
    assert sorted(pair.sides[0]) == ["X107", "X127", "X61", "X96"]
    assert sorted(pair.sides[1]) == ["X105", "X123", "X73", "X91"]
    assert (mirror.width, mirror.length) == (3.5, 8)
    assert sorted(mirror.sides[0]) == ["X143", "X18", "X8", "X80"]
    assert sorted(mirror.sides[1]) == ["X128", "X5", "X92", "X93"]


def test_unlike_fingers_fail():
    narrow = FINGERS.replace("X93 n1 m1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.63 pd=3.86 as=0.63 ps=3.86 w=3.5",
                             "X93 n1 m1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.63 pd=3.86 as=0.63 ps=3.86 w=3")
    assert narrow != FINGERS
    with pytest.raises(ModelError, match="main mirror fingers are not all alike"):
        offset.main_mirror(narrow)


def test_a_side_short_of_fingers_fails():
    with pytest.raises(ModelError, match="4 and 3 fingers"):
        offset.main_mirror("\n".join(line for line in FINGERS.splitlines() if not line.startswith("X93 ")))


def test_mismatch_header(tmp_path):
    context = fake_context(tmp_path, {})
    header = offset.mismatch_context(context).header.read_text()
    assert ".param MC_MM_SWITCH=1" in header and "MC_MM_SWITCH=0" not in header
    assert ".option seed=1 num_threads=1" in header
    assert context.header.read_text() == HEADER


def test_header_without_the_switch_fails(tmp_path):
    context = fake_context(tmp_path, {}, header=HEADER.replace(".param MC_MM_SWITCH=0\n", ""))
    with pytest.raises(ModelError, match="MC_MM_SWITCH"):
        offset.mismatch_context(context)


# FIGURES FROM PREPARED SIMULATION OUTPUT

def operating_point_log(errors=(-0.57e-3, -0.58e-3), gm_pair=20e-6, gm_mirror=10e-6, current=0.93e-6):
    pair, mirror = offset.main_pair(cells_text()), offset.main_mirror(cells_text())
    values = {"a1_error": errors[0], "a2_error": errors[1], "a1_tail": 0.38, "a2_tail": 0.38}
    for opamp in offset.OPAMPS:
        for matched, gm in ((pair, gm_pair), (mirror, gm_mirror)):
            for instance in matched.sides[0] + matched.sides[1]:
                values[f"gm_{opamp}_{instance.lower()}"] = gm
                values[f"id_{opamp}_{instance.lower()}"] = current
    return log_of(values)


def copies_log(pair_values, mirror_values, unit_values):
    values = {}
    for kind, samples in (("pair", pair_values), ("mirror", mirror_values), ("unit", unit_values)):
        values.update({f"v({kind}{k})": value for k, value in enumerate(samples)})
    return log_of(values)


def samples(count, mean, spread, seed):
    return mean + spread * np.random.default_rng(seed).standard_normal(count)


PAIR_COPIES = samples(offset.COPIES, 0.55, 0.45e-3, 1)
MIRROR_COPIES = samples(offset.COPIES, 0.62, 0.9e-3, 2)
UNIT_COPIES = samples(offset.UNIT_COPIES, 0.1, 0.13e-3, 3)


def logs(**changes):
    result = {"gain_unit": log_of({"unit_ohm": 10e3}), "offset_opamps": operating_point_log(),
              "offset_mismatch": copies_log(PAIR_COPIES, MIRROR_COPIES, UNIT_COPIES)}
    result.update(changes)
    return result


def test_figures_from_prepared_runs(tmp_path):
    figures = dict(offset.figures(fake_context(tmp_path, logs())))
    pair = np.std(PAIR_COPIES, ddof=1)
    mirror = np.std(MIRROR_COPIES, ddof=1)
    a1 = math.sqrt(2 * pair ** 2 + 2 * (0.5 * mirror) ** 2)
    assert figures["offset_a1_sigma_mv"] == pytest.approx(1e3 * a1, rel=1e-9)
    assert figures["offset_model_sigma_mv"] == pytest.approx(1e3 * math.sqrt(2) * a1, rel=1e-9)
    mean = 1e3 * (9 * (1 + 10e3 / 90.1e3) / 10 * -0.57e-3 + 0.58e-3)
    assert figures["offset_model_mean_mv"] == pytest.approx(mean, rel=1e-6)
    assert figures["offset_model_low_mv"] == pytest.approx(mean - 3e3 * math.sqrt(2) * a1, rel=1e-6)
    assert figures["offset_model_high_mv"] == pytest.approx(mean + 3e3 * math.sqrt(2) * a1, rel=1e-6)
    assert figures["offset_network_sigma_mv"] == 0
    assert figures["offset_gm_ratio"] == pytest.approx(0.5)


def test_figures_at_a_low_supply_take_the_network(tmp_path):
    figures = dict(offset.figures(fake_context(tmp_path, logs(), vdd=1.62)))
    unit = np.std(UNIT_COPIES, ddof=1) / np.mean(UNIT_COPIES)
    assert figures["offset_network_sigma_mv"] == pytest.approx(1e3 * offset.network_sigma(unit, 0.81, REF), rel=1e-9)


def test_the_mismatch_run_uses_its_own_header(tmp_path):
    context = fake_context(tmp_path, logs())
    offset.figures(context)
    assert context.runs == ["gain_unit", "offset_opamps", "offset_mismatch"]
    assert "MC_MM_SWITCH" not in (tmp_path / "offset_opamps.sp").read_text()
    mismatch = (tmp_path / "offset_mismatch.sp").read_text()
    assert f".include {tmp_path / 'offset_mismatch_header.spice'}" in mismatch


def test_missing_copy_fails(tmp_path):
    text = "\n".join(line for line in logs()["offset_mismatch"].splitlines() if not line.startswith("v(mirror7) "))
    with pytest.raises(ModelError, match=r"mismatch copies: no value for v\(mirror7\)"):
        offset.figures(fake_context(tmp_path, logs(offset_mismatch=text)))


def test_garbled_gm_fails(tmp_path):
    text = logs()["offset_opamps"].replace("gm_a2_xm3 = 1.0", "gm_a2_xm3 = 1.0x")
    with pytest.raises(ModelError, match="gm_a2_xm3: .* is not a number"):
        offset.figures(fake_context(tmp_path, logs(offset_opamps=text)))


def test_dead_mirror_fails(tmp_path):
    with pytest.raises(ModelError, match="has no gm"):
        offset.figures(fake_context(tmp_path, logs(offset_opamps=operating_point_log(gm_mirror=0.0))))


def test_cells_with_different_pairs_fail():
    text = cells_text()
    start = text.index(".subckt ncff_opamp_b7")
    changed = text[:start] + text[start:].replace("tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8",
                                                  "tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=8", 2)
    assert changed != text
    with pytest.raises(ModelError, match="differs between the op-amp cells"):
        offset.matched_devices(changed)


def test_each_cell_gives_its_own_devices():
    devices = offset.matched_devices(cells_text())
    assert set(devices) == {"a1", "a2"}
    assert devices["a1"][0].width == devices["a2"][0].width

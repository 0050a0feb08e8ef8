import numpy as np
import pytest

from model import devices
from model.spice import ModelError

TOP = """.subckt leeshift VDD VSS INP INN REF OUT PD
Xa1 VDD VSS INN fb1 v1 ib1 pd_buf pdb_buf amp
Xrnet REF fb1 v1 fb2 OUT VSS rnet
.ends leeshift
"""
CELLS = """* amp, extracted by Magic
.subckt amp VDD VSS INP INN OUT IBIAS PD PDB
X0 OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2
X1 OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=20
X2 n1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
C0 n1 VSS 1f
.ends amp
.subckt rnet REF FB1 V1 FB2 OUT VSS
XR1 REF FB1 VSS sky130_fd_pr__res_high_po_2p85 l=10
.ends rnet
"""


# RECTIFIED CURRENT
def test_square_law_device_rectifies_half_the_peak_squared():
    k, peak = 2e-4, 0.1
    currents = [0.0] + [k * offset ** 2 for offset in (peak * np.cos(2 * np.pi * i / 16) for i in range(16))]
    assert devices.rectified(currents) == pytest.approx(k * peak ** 2 / 2, rel=1e-9)


def test_linear_device_rectifies_nothing_and_sign_follows_curvature():
    offsets = [0.1 * np.cos(2 * np.pi * i / 16) for i in range(16)]
    assert devices.rectified([1e-6] + [1e-6 + 3e-5 * v for v in offsets]) == pytest.approx(0, abs=1e-18)
    assert devices.rectified([1e-6] + [1e-6 - 2e-4 * v ** 2 for v in offsets]) == pytest.approx(-1e-6, rel=1e-9)


def test_fourth_order_term_is_kept():
    # I = v^4 averages to 3 a^4 / 8, which a second-order form would miss entirely
    peak = 0.2
    currents = [0.0] + [(peak * np.cos(2 * np.pi * i / 16)) ** 4 for i in range(16)]
    assert devices.rectified(currents) == pytest.approx(3 * peak ** 4 / 8, rel=1e-9)


@pytest.mark.parametrize("currents", [[1e-6], [], [1e-6, float("nan")], [[1e-6, 2e-6], [1e-6, 2e-6]]])
def test_short_or_garbled_currents_fail(currents):
    with pytest.raises(ModelError):
        devices.rectified(currents)


def test_phase_offsets_follow_each_terminal_phasor():
    offsets = np.array(devices.phase_offsets([0.1, 0.05j, 0, -0.02]))
    assert offsets.shape == (16, 4)
    assert offsets[0] == pytest.approx([0.1, 0, 0, -0.02])
    assert offsets[4] == pytest.approx([0, -0.05, 0, 0], abs=1e-15)
    assert np.mean(offsets ** 2, axis=0) == pytest.approx([0.005, 0.00125, 0, 0.0002])


# DEVICE GROUPS
def test_groups_name_bench_nodes_and_count_equal_fingers():
    found = devices.groups(CELLS, TOP)
    assert [(group.instance, group.nodes, group.count) for group in found] == [
        ("xa1", ("xdut.v1", "xdut.xa1.n1", "vdd_pin", "vdd_pin"), 2),
        ("xa1", ("xdut.xa1.n1", "inn", "xdut.xa1.tail", "0"), 1),
    ]
    assert devices.probed_nodes(found) == ["inn", "vdd_pin", "xdut.v1", "xdut.xa1.n1", "xdut.xa1.tail"]


def test_groups_refuse_a_missing_cell_or_wrong_port_count():
    with pytest.raises(ModelError):
        devices.groups(CELLS.replace(".subckt amp", ".subckt other"), TOP)
    with pytest.raises(ModelError):
        devices.groups(CELLS, TOP.replace("pdb_buf amp", "amp"))
    with pytest.raises(ModelError):
        devices.groups(CELLS.replace("fet", "res"), TOP)


def test_fixture_places_one_copy_a_point_with_its_drain_source():
    found = devices.groups(CELLS, TOP)
    levels = {"xdut.v1": 0.8, "xdut.xa1.n1": 0.9, "vdd_pin": 1.8, "inn": 0.9, "xdut.xa1.tail": 0.26, "0": 0.0}
    phasors = {node: 0j for node in levels}
    phasors["vdd_pin"] = 0.2
    body, names = devices.fixture([0], found, levels, phasors)
    assert len(names) == devices.PHASES + 1
    assert names[0] == "i(vd_0_0)"
    assert "Vs_0_0 s_0_0 0 1.800000000" in body
    assert "Vs_0_1 s_0_1 0 2.000000000" in body
    assert "XM_0_16 d_0_16 g_0_16 s_0_16 b_0_16 sky130_fd_pr__pfet_01v8 l=2 w=20" in body

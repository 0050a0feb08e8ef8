import math

import numpy as np
import pytest

from model import acdata, netlist, pair, rectification, shift
from model.blocks import HELD
from model.spice import Context, ModelError, printed

N_UT = 1.3 * 0.025852   # V, slope factor times thermal voltage
I_UNIT = 1e-6           # A, each side at equal gates


def weak_inversion_pair(step=pair.STEP, vd_offset=0.0):
    """Drain currents of an exponential pair at every fixture point, operating point at the origin."""
    rows = []
    for offset in pair.points(step):
        g1, g2, s = offset[0] + vd_offset, offset[1], offset[2]
        rows.append([I_UNIT * math.exp((g1 - s) / N_UT), I_UNIT * math.exp((g2 - s) / N_UT)])
    return np.array(rows)


# EQUATIONS

def test_pair_shift_known_answer():
    # gp 10 /V, gm 20 uS, It 40 nA in phase with Vd of 5 mV: 10 * 40n * 5m / 40u = 50 uV
    assert rectification.pair_shift(10.0, 20e-6, 40e-9, 5e-3) == pytest.approx(50e-6, rel=1e-12)
    assert rectification.pair_shift(10.0, 20e-6, -40e-9, 5e-3) == pytest.approx(-50e-6, rel=1e-12)


def test_common_mode_in_quadrature_gives_zero():
    assert rectification.pair_shift(10.0, 20e-6, 40e-9j, 5e-3) == pytest.approx(0, abs=1e-18)
    assert rectification.tail_admittance_form(10.0, 20e-6, 5e-3, 2e-3j, 30e-6) == pytest.approx(0, abs=1e-18)


def test_tail_admittance_form_matches_product():
    vd, vcm, y = 5e-3 * np.exp(0.3j), 2e-3 * np.exp(-0.7j), 30e-6 * np.exp(1.1j)
    expected = rectification.pair_shift(10.0, 20e-6, y * vcm, vd)
    assert rectification.tail_admittance_form(10.0, 20e-6, vd, vcm, y) == pytest.approx(expected, rel=1e-12)
    # angle Y of 90 degrees with phi = 0 gives zero
    assert rectification.tail_admittance_form(10.0, 20e-6, 5e-3, 2e-3, 30e-6j) == pytest.approx(0, abs=1e-18)


def test_equal_terms_give_zero_and_swapped_terms_flip_sign():
    assert rectification.macro_shift(54e-6, 54e-6) == 0
    assert rectification.macro_shift(54e-6, 58e-6) == pytest.approx(4e-6)
    assert rectification.macro_shift(58e-6, 54e-6) == pytest.approx(-4e-6)


def test_agreement_db_both_orders_and_sign():
    assert rectification.agreement_db(2e-6, 1e-6) == pytest.approx(6.0206, abs=1e-4)
    assert rectification.agreement_db(1e-6, 2e-6) == pytest.approx(-6.0206, abs=1e-4)
    assert rectification.agreement_db(-2e-6, -1e-6) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(ModelError, match="signs differ"):
        rectification.agreement_db(2e-6, -1e-6)
    with pytest.raises(ModelError, match="signs differ"):
        rectification.agreement_db(-2e-6, 1e-6)
    with pytest.raises(ModelError, match="no agreement"):
        rectification.agreement_db(0.0, 1e-6)


# PAIR COEFFICIENTS

def test_tanh_pair_gp_is_one_over_two_n_ut():
    parameters = pair.analyse(weak_inversion_pair())
    assert parameters.gm == pytest.approx(2 * I_UNIT / (2 * N_UT), rel=1e-2)
    assert parameters.gp == pytest.approx(1 / (2 * N_UT), rel=1e-2)


def test_gp_from_two_tail_currents_of_tanh_pair():
    gm = lambda current: current / (2 * N_UT)   # noqa: E731
    assert rectification.gp_from_two_currents(gm(1.9e-6), 1.9e-6, gm(2.1e-6), 2.1e-6) == pytest.approx(1 / (2 * N_UT))
    assert rectification.gp_from_two_currents(gm(2.1e-6), 2.1e-6, gm(1.9e-6), 1.9e-6) == pytest.approx(1 / (2 * N_UT))
    with pytest.raises(ModelError):
        rectification.gp_from_two_currents(1.0, 1e-6, 2.0, 1e-6)


def test_gp_form_equals_every_second_order_term_for_exponential_pair():
    parameters = pair.analyse(weak_inversion_pair())
    vd, vcm, vs = 4e-3 * np.exp(0.2j), 3e-3 * np.exp(-0.4j), 2e-3 * np.exp(0.9j)
    terminals = [vcm + vd / 2, vcm - vd / 2, vs, 0, 0]
    it = parameters.summed @ np.array(terminals)
    full = parameters.second_order(terminals) / parameters.gm
    assert rectification.pair_shift(parameters.gp, parameters.gm, it, vd) == pytest.approx(full, rel=2e-2)


def test_pair_analysis_refuses_short_or_garbled_currents():
    currents = weak_inversion_pair()
    with pytest.raises(ModelError, match="current pairs"):
        pair.analyse(currents[:-1])
    currents[5, 0] = np.nan
    with pytest.raises(ModelError, match="not finite"):
        pair.analyse(currents)
    with pytest.raises(ModelError, match="positive"):
        pair.analyse(-weak_inversion_pair())


# MODEL TERMS

class Parameters:
    """A pair with a plain summed-current gradient, for the assembly of terms."""
    gm = 20e-6
    gp = 10.0
    summed = np.array([20e-6, 20e-6, -40e-6, 0.1e-6, 0.1e-6])

    def second_order(self, terminals):
        return 0.0


def local_phasors(scale=1.0):
    phasors = {node: np.array([0.0j]) for node in HELD + ("tail1", "tail3")}
    phasors["vdd"] = np.array([0.2 * scale + 0j])
    phasors["inp"] = np.array([1e-3 * scale + 0j])
    phasors["inn"] = np.array([5e-3 * scale + 2e-3j * scale])
    phasors["n1"] = phasors["m1"] = np.array([0.19 * scale + 0j])
    return phasors


def tail_response(from_vdd=0.02):
    response = {node: {"tail1": np.array([0j]), "tail3": np.array([0j])} for node in HELD}
    response["vdd"]["tail1"] = np.array([from_vdd + 0j])
    return response


def test_shift_scales_with_square_of_amplitude():
    small = shift.pair_term(Parameters(), netlist.MAIN, tail_response(), local_phasors(1.0))
    large = shift.pair_term(Parameters(), netlist.MAIN, tail_response(), local_phasors(2.0))
    assert small.shift[0] != 0
    assert large.shift[0] == pytest.approx(4 * small.shift[0], rel=1e-12)


def test_summed_current_known_answer():
    # It = 20u * 1m + 20u * (5m + 2mj) - 40u * (0.02 * 0.2) + 0.1u * 0.19 * 2
    term = shift.pair_term(Parameters(), netlist.MAIN, tail_response(), local_phasors())
    expected = 20e-6 * 1e-3 + 20e-6 * (5e-3 + 2e-3j) - 40e-6 * 0.004 + 0.2e-6 * 0.19
    assert term.summed[0] == pytest.approx(expected, rel=1e-12)
    assert term.tail[0] == pytest.approx(0.004, rel=1e-12)
    vd = 1e-3 - (5e-3 + 2e-3j)
    assert term.shift[0] == pytest.approx(10.0 * np.real(expected * np.conj(vd)) / 40e-6, rel=1e-12)


def test_missing_phasor_fails():
    phasors = local_phasors()
    del phasors["m1"]
    with pytest.raises((ModelError, KeyError)):
        shift.pair_term(Parameters(), netlist.MAIN, tail_response(), phasors)
    with pytest.raises(ModelError, match="no phasor"):
        rectification.summed_current({"vdd": 1.0, "m1": 2.0}, {"vdd": 1.0})


# SIMULATION OUTPUTS

def write(path, text):
    path.write_text(text)
    return path


def test_ac_data_reads_real_and_imaginary_columns(tmp_path):
    path = write(tmp_path / "ac.dat", " frequency tail1_re tail1_im\n 1.356e7 2e-3 -1e-3\n")
    frequency, phasors = acdata.read(path, ["tail1"])
    assert frequency[0] == pytest.approx(13.56e6)
    assert phasors["tail1"][0] == pytest.approx(2e-3 - 1e-3j)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" frequency tail1_re tail1_im\n", "no data"),
    (" frequency tail1_re tail1_im\n 1.356e7 2e-3\n", "fields"),
    (" frequency tail1_re tail1_im\n 1.356e7 2e-3 x\n", "not a number"),
    (" frequency tail1_re tail1_im\n 1.356e7 nan 1\n", "NaN"),
    (" time tail1_re tail1_im\n 1 2 3\n", "expected 'frequency'"),
    (" frequency tail3_re tail3_im\n 1.356e7 2e-3 1e-3\n", "no columns tail1"),
    (" frequency tail1_re tail1_im\n 2e7 1 1\n 1e7 1 1\n", "increasing"),
])
def test_ac_data_refuses_garbled_files(tmp_path, text, message):
    with pytest.raises(ModelError, match=message):
        acdata.read(write(tmp_path / "ac.dat", text), ["tail1"])


def test_ac_data_refuses_missing_file(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        acdata.read(tmp_path / "none.dat", ["tail1"])


def test_printed_values_missing_twice_or_garbled():
    log = "op_vdd = 1.8\nop_inp = 9.0e-01\n"
    assert printed(log, ["op_vdd", "op_inp"]) == {"op_vdd": 1.8, "op_inp": 0.9}
    with pytest.raises(ModelError, match="no value for op_out"):
        printed(log, ["op_vdd", "op_out"])
    with pytest.raises(ModelError, match="twice"):
        printed(log + "op_vdd = 1.7\n", ["op_vdd"])
    with pytest.raises(ModelError, match="not a number"):
        printed("op_vdd = 1.8x\n", ["op_vdd"])


def test_context_outside_signoff_fails(tmp_path):
    with pytest.raises(ModelError, match="not run by signoff"):
        Context.from_env({})
    environ = {"SIGNOFF_HEADER": str(tmp_path / "none.spice"), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "0.9"}
    with pytest.raises(ModelError, match="does not exist"):
        Context.from_env(environ)
    environ["SIGNOFF_VDD"] = "one"
    with pytest.raises(ModelError, match="not a number"):
        Context.from_env(environ)


# NETLIST

NETLIST = """* ncff_opamp, extracted by Magic
.subckt ncff_opamp VDD VSS INP INN OUT IBIAS PD PDB
X1 n1 INP tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8
X2 tail1 INP n1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8
X3 m1 INN tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8
X4 tail1 INN m1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8
X5 tail1 tail1 tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8
X6 fa INP tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X7 fb INN tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
.ends
"""


def test_netlist_finds_both_sides_in_either_orientation():
    found = netlist.fingers(NETLIST, netlist.MAIN)
    assert [finger.name for finger in found] == ["X1", "X2", "X3", "X4"]
    assert [finger.gate for finger in found] == ["INP", "INP", "INN", "INN"]
    assert len(netlist.fingers(NETLIST, netlist.FEEDFORWARD)) == 2
    assert netlist.provenance(NETLIST) == "extracted"
    assert netlist.provenance(NETLIST.replace("* ncff_opamp, extracted by Magic\n", "")) == "schematic"


def test_netlist_refuses_lopsided_or_missing_pair():
    with pytest.raises(ModelError, match="2 devices on INP and 1"):
        netlist.fingers(NETLIST.replace("X4 tail1 INN m1 VSS", "X4 tail1 VSS m1 VSS"), netlist.MAIN)
    with pytest.raises(ModelError, match="channel end fb, not m1"):
        netlist.fingers(NETLIST.replace("X4 tail1 INN m1", "X4 tail1 INN fb"), netlist.MAIN)
    with pytest.raises(ModelError, match="no device on INN"):
        netlist.fingers(NETLIST.replace("INN m1", "INP n1").replace("m1 INN", "n1 INP"), netlist.MAIN)
    with pytest.raises(ModelError, match="no subcircuit"):
        netlist.fingers(NETLIST.replace("ncff_opamp VDD", "other VDD"), netlist.MAIN)


def test_ngspice_error_fails(tmp_path):
    from model.spice import run_ngspice
    deck = write(tmp_path / "bad.sp", "bad deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    with pytest.raises(ModelError, match="ngspice failed on bad.sp"):
        run_ngspice(deck)
    good = write(tmp_path / "good.sp", "good deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n")
    assert printed(run_ngspice(good), ["v(a)"]) == {"v(a)": 1.0}


def test_provenance_reads_each_cell_on_its_own():
    text = NETLIST + "* bias, extracted by Magic\n.subckt bias VDD VSS\nX0 VDD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends bias\n" \
        ".subckt rnet REF OUT\nXR1 REF OUT VSS sky130_fd_pr__res_high_po_2p85 l=10\n.ends rnet\n"
    assert netlist.provenance(text, "bias") == "extracted"
    assert netlist.provenance(text, "rnet") == "schematic"
    with pytest.raises(ModelError):
        netlist.provenance(text, "out_hold")

import pytest

from model import netlist
from model.spice import ModelError

NETLIST = """\
+ w=1 before any statement
.subckt other A B
XM9 A B VSS VSS nfet
+ w=9
.ends other
.subckt ncff_opamp INP INN OUT
XM1 n1 INP tail1 VSS
+ sky130_fd_pr__nfet_01v8_lvt
+ w=5 l=8
* a comment between a device and its continuation
+ m=2

  XM2 m1 INN tail1 VSS sky130_fd_pr__nfet_01v8_lvt
   + w=5 l=8
.ends ncff_opamp
+ w=3 after the subcircuit
"""


# CONTINUATION LINES IN A SUBCIRCUIT

def test_continuations_joined():
    assert netlist.subcircuit(NETLIST) == [
        "XM1 n1 INP tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 m=2",
        "XM2 m1 INN tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8",
    ]


def test_other_subcircuit_keeps_its_own():
    assert netlist.subcircuit(NETLIST, "other") == ["XM9 A B VSS VSS nfet w=9"]


def test_missing_subcircuit():
    with pytest.raises(ModelError, match="no subcircuit rnet in the netlist"):
        netlist.subcircuit(NETLIST, "rnet")

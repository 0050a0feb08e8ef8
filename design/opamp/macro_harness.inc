* Two op-amps in the macro's connection, with ideal bias, inputs and REF.
* A1 and A2 outputs each pass a 0 V ammeter and a 0 V series source, so either loop can be broken by double injection.

.param vcm={vdd/2} vid=0 vdd_dc={vdd} v1shift=0 c1=4p
* PD steps from vpd0 to vpd at tpd, the bias current from ib0 to ib at tpd + tib
.param vpd0=0 vpd=0 ib0=2.5u ib=2.5u tpd=1u tib=0

* SUPPLY AND INPUTS
VDD vdd 0 {vdd_dc}
VREF ref 0 {vref}
VINP inp_s 0 {vcm+vid/2}
VINN inn_s 0 {vcm-vid/2}
RINP inp_s inp 2.5k
RINN inn_s inn 2.5k
VPD pd_s 0 pwl(0 {vpd0} {tpd} {vpd0} {tpd+2n} {vpd})
RPD pd_s pd 1k
BPDB pdb 0 v={vdd_dc-v(pd)}
IB1 vdd ib1 pwl(0 {ib0} {tpd+tib} {ib0} {tpd+tib+100n} {ib})
IB2 vdd ib2 pwl(0 {ib0} {tpd+tib} {ib0} {tpd+tib+100n} {ib})

* RESISTOR NETWORK
* 10 kOhm unit of res_high_po, R1 and R4 nine units in series
.subckt unit a b sub
XR a b sub sky130_fd_pr__res_high_po w=2.85 l=88
.ends unit
.subckt nine a b sub
XU1 a n1 sub unit
XU2 n1 n2 sub unit
XU3 n2 n3 sub unit
XU4 n3 n4 sub unit
XU5 n4 n5 sub unit
XU6 n5 n6 sub unit
XU7 n6 n7 sub unit
XU8 n7 n8 sub unit
XU9 n8 b sub unit
.ends nine
XR1 ref fb1 0 nine
XR2 fb1 v1 0 unit
XR3 v1 fb2 0 unit
XR4 fb2 out 0 nine
C1 v1 0 {c1}

* A1
XA1 vdd 0 inn fb1 a1o ib1 pd pdb ncff_opamp
VM1 a1o a1x 0
VI1 v1 a1x dc {v1shift} ac 0
II1 0 a1x dc 0 ac 0

* A2
XA2 vdd 0 inp fb2 a2o ib2 pd pdb ncff_opamp
VM2 a2o a2x 0
VI2 out a2x dc 0 ac 0
II2 0 a2x dc 0 ac 0

* LOAD
* out_hold stands in as a 1 kOhm switch from OUT to REF while PD is high
SHOLD out ref pd 0 hold
.model hold sw vt={vdd_dc/2} vh=0.05 ron=1k roff=1e12
RL out 0 10meg
CL out 0 10p

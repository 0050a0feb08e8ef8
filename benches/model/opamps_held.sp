.param cm={vdd/2}

* SUPPLY AND BIAS, AS IN THE MACRO
Vdd vdd 0 {vdd}
Vpdin pdin 0 0
Xbias vdd 0 pdin pd pdb ib1 ib2 bias

* INPUTS
* fb2 stands for A2's virtual ground, which follows INP. A1 drives R3 into it.
Vvid vid 0 0
Binp inp 0 v = {cm} + v(vid)/2
Binn inn 0 v = {cm} - v(vid)/2
Bfb2 fb2 0 v = {cm} + v(vid)/2
Vref ref 0 {vref}

* A1 HELD AT A1_LEVEL
* A unity-gain servo on each INN sets the output, so INP - INN is the op-amp's DC error at that level.
Va1_level a1_level 0 {vref}
Xa1 vdd 0 inn a1_inn v1 ib1 pd pdb ncff_opamp
Ba1 a1_inn 0 v = v(inn) + v(v1) - v(a1_level)
R12 v1 ref {(n1 + n2)*runit}
R3 v1 fb2 {n3*runit}

* A2 HELD AT A2_LEVEL
Va2_level a2_level 0 {vref}
Xa2 vdd 0 inp a2_inn out ib2 pd pdb ncff_opamp_b7
Ba2 a2_inn 0 v = v(inp) + v(out) - v(a2_level)
R4 out fb2 {n4*runit}
Rload out 0 10meg

* The errors are tens of microvolts apart from one chord to the next. A tighter reltol makes the operating
* point fail at ss and fall back on a transient operating point that lands up to 30 uV off.
.options reltol=1e-5 vntol=1e-8

.param cm={vdd/2}
.param a1_level={vref + (1 + n2/n1)*(cm - vref)}

* SUPPLY AND BIAS, AS IN THE MACRO
Vdd vdd 0 {vdd}
Vpdin pdin 0 0
Xbias vdd 0 pdin pd pdb ib1 ib2 bias
Vref ref 0 {vref}
Vfb2 fb2 0 {cm}

* A1 AS A FOLLOWER AT ITS LEVEL AT VID = 0
* The loads are the macro's but noiseless, so that only the op-amp and its bias make noise.
Vin1 in1 0 dc {cm} ac 1
Xa1 vdd 0 in1 a1_inn v1 ib1 pd pdb ncff_opamp
Ea1 a1_fb 0 v1 0 1
Va1 a1_inn a1_fb {cm - a1_level}
R12 v1 ref {(n1 + n2)*runit} noisy=0
R3 v1 fb2 {n3*runit} noisy=0

* A2 AS A FOLLOWER AT REF
Vin2 in2 0 dc {cm} ac 1
Xa2 vdd 0 in2 a2_inn out ib2 pd pdb ncff_opamp_b7
Ea2 a2_fb 0 out 0 1
Va2 a2_inn a2_fb {cm - vref}
R4 out fb2 {n4*runit} noisy=0
Rload out 0 10meg noisy=0
Cload out 0 10p

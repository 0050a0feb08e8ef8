* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vpdin pdin 0 0
Xbias vdd 0 pdin pd pdb ib1 ib2 bias
Cib2 ib2 0 5f

* OP-AMP AS A FOLLOWER AT THE BRIDGE'S COMMON MODE
* The 100 kOhm return sits as far from VDD/2 as REF, so that the output carries A2's load current at vid = 0.
Vin inp 0 {vdd/2}
Xop vdd 0 inp out out ib1 pd pdb ncff_opamp
Rfb out refn 100k
Vrefn refn 0 {vdd-vref}
Cload out 0 10p

* DIFFERENCE CURRENTS FOR THE FEEDFORWARD WEIGHT
* Zero in the operating point. Each draws from the drain on one side of a pair, as that side's device would.
Imain_p xop.n1 0 0
Imain_n xop.m1 0 0
Iff_p xop.fa 0 0
Iff_n xop.fb 0 0

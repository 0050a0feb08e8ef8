.subckt leeshift VDD VSS INP INN REF OUT PD

* BIAS AND POWER-DOWN LOGIC
Xbias VDD VSS PD pd_buf pdb_buf ib1 ib2 bias

* OP-AMPS
Xa1 VDD VSS INN fb1 v1 ib1 pd_buf pdb_buf ncff_opamp
Xa2 VDD VSS INP fb2 OUT ib2 pd_buf pdb_buf ncff_opamp_b7

* RESISTOR ARRAY AND OUTPUT HOLD
Xrnet REF fb1 v1 fb2 OUT VSS rnet
Xhold VDD VSS OUT REF pd_buf pdb_buf out_hold

.ends leeshift

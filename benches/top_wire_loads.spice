* The top level with estimated loads for the wiring between its blocks. The leaves are simulated from their own
* extractions, which hold no top-level wiring, so the benches of the leaf configuration place this copy. In the whole
* drawn macro's configuration the extraction of the top cell replaces it. Apart from the loads it must equal
* cells/leeshift.spice, which a test checks.
.subckt leeshift VDD VSS INP INN REF OUT PD

* BIAS AND POWER-DOWN LOGIC
Xbias VDD VSS PD pd_buf pdb_buf ib1 ib2 bias

* OP-AMPS
Xa1 VDD VSS INN fb1 v1 ib1 pd_buf pdb_buf ncff_opamp
Xa2 VDD VSS INP fb2 OUT ib2 pd_buf pdb_buf ncff_opamp_b7

* RESISTOR ARRAY AND OUTPUT HOLD
Xrnet REF fb1 v1 fb2 OUT VSS rnet
Xhold VDD VSS OUT REF pd_buf pdb_buf out_hold

* WIRE LOAD ESTIMATES
Cw_fb1 fb1 VSS 5f   $ estimate
Cw_fb2 fb2 VSS 5f   $ estimate
Cw_v1 v1 VSS 10f    $ estimate
Cw_ib1 ib1 VSS 5f   $ estimate
Cw_ib2 ib2 VSS 5f   $ estimate
Cw_pd pd_buf VSS 10f    $ estimate
Cw_pdb pdb_buf VSS 10f  $ estimate

.ends leeshift

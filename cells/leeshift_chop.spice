.subckt leeshift_chop VDD VSS INP INN REF OUT PD CLK CHOP DIV PHASE

* CLOCK BLOCK
* The benches include one of two views of chop_clock: the synthesised gates on transistors, or the same
* netlist co-simulated in Icarus with bridges.
Xclock vdd_logic VSS CLK PD CHOP DIV ph1_in ph2_in PHASE chop_clock

* The logic's supply branch, a 0 V source where its own strap will leave the VDD pin, so that benches read its current
Vlogic VDD vdd_logic 0

* DRIVERS AND FILTERED RAIL
Xdrive VDD VSS PD ph1_in ph2_in ph1 ph1b ph2 ph2b vddf chop_drive

* INPUT CHOPPER
Xswitch INP INN core_p core_n ph1 ph1b ph2 ph2b vddf VSS chop_switch

* CORE
Xcore VDD VSS core_p core_n REF OUT PD leeshift

.ends leeshift_chop

leeshift headroom: operating point with VDD held at one level, every device's vds - vdsat
.include build/corner/ss.spice
.include cells/ncff_opamp.spice
.include cells/ncff_opamp_b7.spice
.include cells/bias.spice
.include cells/rnet.spice
.include cells/out_hold.spice
.include benches/macro_fixture.inc
Xdut vdd_pin 0 inp inn ref out pd leeshift

* VDD at the 1.42 V trough as DC, inputs at the 1.62 V supply's mid-point, unless the script sets another case
.param vsupply=1.42 vin=0.81
Vsup vdd_src 0 PWL(0 0 1u {vsupply})
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 0
Vinp inp_src 0 {vin}
Vinn inn_src 0 {vin}

.control
tran 20n 40u 0 100n

.endc
.end

leeshift out_hold_held: OUT - REF in power-down, with A2's output stage off on OUT
.include cells/ncff_opamp_b7.spice
Xdut vdd_pin 0 out ref pd pdb out_hold

* A2 IN POWER-DOWN, from its schematic. Its bias input has no source, as when the bias cell is off.
Xa2 vdd_pin 0 inp ref out ib2 pd pdb ncff_opamp_b7
Vinp inp_src 0 {vdd/2}
Rinp inp_src inp 2.5k

* SUPPLY
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_pin 1

* REF
Vref ref_src 0 {vref}
Rref ref_src ref 100

* POWER-DOWN
Vpd pd_src 0 {vdd}
Rpd pd_src pd 1k
Vpdb pdb_src 0 0
Rpdb pdb_src pdb 1k

* LOAD, the macro's
Rload out 0 10meg
Cload out 0 10p

.ic v(out)=0
.options method=gear
.save v(out) v(ref)

.control
tran 10n 10u 0 50n
meas tran out_end avg v(out) from=8u to=10u
meas tran ref_end avg v(ref) from=8u to=10u
let held_mv = (out_end - ref_end) * 1e3
print held_mv
.endc
.end

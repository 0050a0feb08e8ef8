leeshift out_hold_off: current into OUT with the switch open and OUT held at vout
Xdut vdd_pin 0 out ref pd pdb out_hold

Vsup vdd_pin 0 {vdd}
Vref ref_src 0 {vref}
Rref ref_src ref 100

* PD low, switch open
Vpd pd_src 0 0
Rpd pd_src pd 1k
Vpdb pdb_src 0 {vdd}
Rpdb pdb_src pdb 1k

* OUT forced through its ammeter
Vout out_src 0 {vout}
Vamm out_src out 0

.control
op
let ileak_na = abs(i(vamm)) * 1e9
print ileak_na
.endc
.end

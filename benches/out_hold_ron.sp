leeshift out_hold_ron: on-resistance of the closed switch with OUT 10 mV above REF
Xdut vdd_pin 0 out ref pd pdb out_hold

Vsup vdd_pin 0 {vdd}
Vref ref 0 {vref}

* POWER-DOWN, switch closed
Vpd pd_src 0 {vdd}
Rpd pd_src pd 1k
Vpdb pdb_src 0 0
Rpdb pdb_src pdb 1k

* OUT forced through its ammeter
Vout out_src 0 {vref+10m}
Vamm out_src out 0

.control
op
let ron_kohm = 10m / i(vamm) / 1k
print ron_kohm
.endc
.end

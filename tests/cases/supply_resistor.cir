* supply bench ammeter with a 10 kOhm resistor in place of the macro

* SUPPLY AND AMMETER
* The supply drops from 1.8 V to 0.9 V at 6 us, so the PD-low and PD-high windows read different currents.
Vdd vdd_src 0 pwl(0 1.8 6u 1.8 6.1u 0.9)
Vamm vdd_pin vdd_src 0
R1 vdd_pin 0 10k

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 20n 10u
let idd = -i(vamm)
wrdata supply.dat idd
.endc
.end

leeshift supply: VDD pin current with PD low, then with PD high
.include benches/macro_fixture.inc
Xdut vdd_pin 0 inp inn ref out pd leeshift

Vsup vdd_src 0 PWL(0 0 1u {vdd})
Rsup vdd_src vdd_feed 1
Vinp inp_src 0 {vdd/2}
Vinn inn_src 0 {vdd/2}

* PD asserted at 30 us
Vpd pd_src 0 PWL(0 0 30u 0 30.002u {vdd})

* Gear integration, because trapezoidal ringing in the pin current swamps the nA power-down current
.options method=gear
.save i(vamm)

.control
tran 20n 60u 0 100n
set wr_singlescale
set wr_vecnames
option numdgt=12
let idd = i(vamm)
wrdata supply.dat idd
.endc
.end

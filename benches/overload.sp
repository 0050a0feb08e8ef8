leeshift overload: INP driven to VDD for 20 us, then back to vid = +50 mV
.include benches/macro_fixture.inc
Xdut vdd_pin 0 inp inn ref out pd leeshift

Vsup vdd_src 0 PWL(0 0 1u {vdd})
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 0

* An open lower arm pulls INP to VDD. Here INP's source steps to VDD behind the fixture's 2.5 kOhm
* from 30 to 50 us, with 10 ns edges, and returns to vid = +50 mV.
Vinp inp_src 0 PWL(0 {vdd/2+25m} 30u {vdd/2+25m} 30.01u {vdd} 50u {vdd} 50.01u {vdd/2+25m})
Vinn inn_src 0 {vdd/2-25m}

.save v(out) v(ref) i(vamm)

.control
tran 20n 110u 0 50n
set wr_singlescale
set wr_vecnames
option numdgt=12
let out = v(out)
let ref = v(ref)
let idd = i(vamm)
wrdata overload.dat out ref idd
.endc
.end

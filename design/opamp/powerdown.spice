* power-down current of both op-amps with PD high, no bias current and OUT held at REF
.param vpd0={vdd} vpd={vdd} ib0=0 ib=0
.control
tran 20n 20u
meas tran ipd avg i(vdd) from=18u to=20u
let ipd_each_na = -ipd*1e9/2
print ipd_each_na
meas tran n1_a2_v find v(xa2.n1) at=20u
meas tran vddh_a2_v find v(xa2.vddh) at=20u
.endc
.end

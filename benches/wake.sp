leeshift wake: PD release with vid = vstep, 60 us from release
.include benches/macro_fixture.inc
Xdut vdd_pin 0 inp inn ref out pd leeshift

Vsup vdd_src 0 PWL(0 0 1u {vdd})
Rsup vdd_src vdd_feed 1
Vinp inp_src 0 {vdd/2+vstep/2}
Vinn inn_src 0 {vdd/2-vstep/2}

* PD released at 10 us
Vpd pd_src 0 PWL(0 0 1u {vdd} 10u {vdd} 10.002u 0)

.save v(out) v(ref) i(vamm) v(xdut.xa1.n1) v(xdut.xa2.n1)

.control
tran 20n 70u 0 100n
set wr_singlescale
set wr_vecnames
option numdgt=12
let out = v(out)
let ref = v(ref)
let idd = i(vamm)
let n1_a1 = v(xdut.xa1.n1)
let n1_a2 = v(xdut.xa2.n1)
wrdata wake.dat out ref idd n1_a1 n1_a2
.endc
.end

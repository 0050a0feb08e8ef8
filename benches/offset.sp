leeshift offset: (OUT - REF)/10 at vid = 0 after start-up, one mismatch sample a run
.include benches/macro_fixture.inc
Xdut vdd_pin 0 inp inn ref out pd leeshift

Vsup vdd_src 0 PWL(0 0 1u {vdd})
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 0
Vinp inp_src 0 {vdd/2}
Vinn inn_src 0 {vdd/2}

.options reltol=1e-5 vntol=1u
.save v(out) v(ref) i(vamm)

.control
tran 20n 30u 0 100n
set wr_singlescale
set wr_vecnames
option numdgt=12
let out = v(out)
let ref = v(ref)
let idd = i(vamm)
wrdata offset.dat out ref idd
.endc
.end

leeshift cmrr: 20 log(Adm/Acm) at 100 Hz, one mismatch sample a run
.include benches/macro_fixture.inc
Xdut vdd_pin 0 inp inn ref out pd leeshift

Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 0
Vinp inp_src 0 DC {vdd/2} AC 0.5
Vinn inn_src 0 DC {vdd/2} AC 0.5 180

.control
ac lin 1 100 100
alter @vinn[acphase] = 0
alter @vinp[acmag] = 1
alter @vinn[acmag] = 1
ac lin 1 100 100
let cmrr_db = db(ac1.v(out)/ac2.v(out))
echo "cmrr_db = $&cmrr_db"

* Signed common-mode error, Acm/Adm in ppm, so that the parts of a split add
let cm_ppm = 1e6*real(ac2.v(out)/ac1.v(out))
echo "cm_ppm = $&cm_ppm"

* Each op-amp's input error per volt of common mode, for the split by block
let a1_error_ppm = 1e6*real(ac2.v(inn) - ac2.v(xdut.fb1))
let a2_error_ppm = 1e6*real(ac2.v(inp) - ac2.v(xdut.fb2))
echo "a1_error_ppm = $&a1_error_ppm"
echo "a2_error_ppm = $&a2_error_ppm"
.endc
.end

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
let adm = abs(v(out))
alter @vinn[acphase] = 0
alter @vinp[acmag] = 1
alter @vinn[acmag] = 1
ac lin 1 100 100
let acm = abs(v(out))
let cmrr_db = db(adm[0]/acm[0])
echo "cmrr_db = $&cmrr_db"
.endc
.end

leeshift a1_closed: A1's closed-loop response V1 over INN, with the macro's own wiring
.include benches/macro_fixture.inc
Xdut vdd_pin 0 inp inn ref out pd leeshift

Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 0
Vinp inp_src 0 DC {vdd/2}
Vinn inn_src 0 DC {vdd/2} AC 1

.control
ac dec 100 1k 1g

* V1 over the INN pin, 1 + R2/R1 at low frequency
let a1_db = db(v(xdut.v1)/v(inn))
meas ac a1_lf_db find a1_db at=1e3
meas ac a1_max_db max a1_db
let peaking_db = a1_max_db - a1_lf_db
let target = a1_lf_db - 3
meas ac f3db when a1_db=target fall=last
let bw_a1_mhz = f3db/1e6
echo "peaking_db = $&peaking_db"
echo "a1_lf_db = $&a1_lf_db"
echo "bw_a1_mhz = $&bw_a1_mhz"
.endc
.end

leeshift ac: closed-loop -3 dB bandwidth at a gain of 10, and the gain at 1 MHz
.include benches/macro_fixture.inc
Xdut vdd_pin 0 inp inn ref out pd leeshift

Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 0
Vinp inp_src 0 DC {vdd/2} AC 0.5
Vinn inn_src 0 DC {vdd/2} AC 0.5 180

.control
ac dec 50 100 100meg
let gain_db = db(v(out))
meas ac gain_lf_db find gain_db at=100
let target = gain_lf_db - 3
meas ac f3db when gain_db=target fall=1
let bw_mhz = f3db/1e6
echo "bw_mhz = $&bw_mhz"
echo "gain_lf_db = $&gain_lf_db"

* Gain at 1 MHz against the low-frequency gain, which shows a shelf that the -3 dB point can miss
meas ac gain_1mhz find gain_db at=1e6
let gain_1mhz_db = gain_1mhz - gain_lf_db
echo "gain_1mhz_db = $&gain_1mhz_db"

* Gain curve for the datasheet's plot
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ac.dat gain_db
.endc
.end

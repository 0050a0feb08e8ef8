leeshift swing: OUT over a DC sweep of vid from -150 to +150 mV, common mode VDD/2
.include benches/macro_fixture.inc
Xdut vdd_pin 0 inp inn ref out pd leeshift

Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 0

* VID split evenly about VDD/2
Vvid vid 0 0
Einp inp_src 0 vol='vdd/2 + v(vid)/2'
Einn inn_src 0 vol='vdd/2 - v(vid)/2'

.options reltol=1e-5 vntol=1u

.control
op
let idd_op_ua = 1e6*i(vamm)
echo "idd_op_ua = $&idd_op_ua"

dc vvid -0.15 0.15 1m
let out = v(out)
let gain = deriv(out)
meas dc gain_mid find gain at=0
let gain_edge = 0.9*gain_mid

* Linear range: where the incremental gain falls to 90 % of its mid-range value
meas dc vid_low when gain=gain_edge rise=1
meas dc vid_high when gain=gain_edge fall=last
meas dc out_low_v find out at=vid_low
meas dc out_high_v find out at=vid_high

* Saturated levels at the ends of the sweep
let out_min_v = out[0]
let out_max_v = out[length(out) - 1]

let vid_low_mv = 1000*vid_low
let vid_high_mv = 1000*vid_high
echo "vid_low_mv = $&vid_low_mv"
echo "vid_high_mv = $&vid_high_mv"
echo "out_min_v = $&out_min_v"
echo "out_max_v = $&out_max_v"

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata swing.dat out gain
.endc
.end

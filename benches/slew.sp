leeshift slew: OUT for a vid step from -50 to +50 mV and back, 1 ns edges
.include benches/macro_fixture.inc
Xdut vdd_pin 0 inp inn ref out pd leeshift

Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 0

* VID: -50 mV until 20 us, +50 mV until 40 us, then -50 mV
.param cm={vdd/2}
Vinp inp_src 0 PWL(0 {cm-0.025} 20u {cm-0.025} 20.001u {cm+0.025} 40u {cm+0.025} 40.001u {cm-0.025})
Vinn inn_src 0 PWL(0 {cm+0.025} 20u {cm+0.025} 20.001u {cm-0.025} 40u {cm-0.025} 40.001u {cm+0.025})

.options reltol=1e-5 vntol=1u
.save v(out) v(ref) i(vamm)

.control
tran 1n 60u 0 5n

* Levels before each edge
meas tran out_low avg v(out) from=19u to=20u
meas tran out_high avg v(out) from=39u to=40u
let step = out_high - out_low
let level10 = out_low + 0.1*step
let level90 = out_low + 0.9*step

* 10 to 90 % on the rising and the falling edge
meas tran t_rise10 when v(out)=level10 rise=1 td=20u
meas tran t_rise90 when v(out)=level90 rise=1 td=20u
meas tran t_fall90 when v(out)=level90 fall=1 td=40u
meas tran t_fall10 when v(out)=level10 fall=1 td=40u
let sr_rise_v_us = 0.8*step/(t_rise90 - t_rise10)/1e6
let sr_fall_v_us = 0.8*step/(t_fall10 - t_fall90)/1e6

* Steepest slope of each edge
let slope = deriv(v(out))
meas tran slope_rise max slope from=20u to=25u
meas tran slope_fall min slope from=40u to=45u
let slope_rise_v_us = slope_rise/1e6
let slope_fall_v_us = -slope_fall/1e6

* Settling within 1 % of the step after each edge
let band = 0.01*step
meas tran t_rise_in when v(out)=out_high-band rise=last from=20u to=40u
meas tran t_fall_in when v(out)=out_low+band fall=last from=40u to=60u
let settle_rise_us = (t_rise_in - 20u)*1e6
let settle_fall_us = (t_fall_in - 40u)*1e6

let rise_ns = (t_rise90 - t_rise10)*1e9
let fall_ns = (t_fall10 - t_fall90)*1e9
echo "step_v = $&step"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "sr_rise_v_us = $&sr_rise_v_us"
echo "sr_fall_v_us = $&sr_fall_v_us"
echo "slope_rise_v_us = $&slope_rise_v_us"
echo "slope_fall_v_us = $&slope_fall_v_us"
echo "settle_rise_us = $&settle_rise_us"
echo "settle_fall_us = $&settle_fall_us"

set wr_singlescale
set wr_vecnames
option numdgt=12
let out = v(out)
let ref = v(ref)
wrdata slew.dat out ref
.endc
.end

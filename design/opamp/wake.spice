* wake-up of the macro from power-down, PD and the bias current released together at tpd = 5 us
* The settling time counts from PD release to the last exit from a band of 1 % of the output step (5 mV for 50 mV) around the final OUT.
.param vpd0={vdd} vpd=0 ib0=0 ib=2.5u tpd=5u vid=-0.05
.control
save v(out) v(ref) v(vdd) v(xa1.n1) v(xa2.n1) v(xa2.wake)
tran 10n 65u 0 20n
meas tran out_final avg v(out) from=60u to=65u
meas tran n1_final avg v(xa2.n1) from=60u to=65u
meas tran ref_v find v(ref) at=60u
let band = 0.01*abs(out_final - ref_v)
let err = abs(v(out) - out_final)
meas tran t_last when err=band cross=last
let t_wake_us = (t_last - 5e-6)*1e6
print t_wake_us out_final
let n1err = v(xa2.n1) - n1_final
meas tran t_n1 when n1err=0.02 cross=last
let t_n1_us = (t_n1 - 5e-6)*1e6
print t_n1_us
let wake_level = v(xa2.wake) - v(vdd)/2
meas tran t_window when wake_level=0 fall=1
let window_us = (t_window - 5e-6)*1e6
print window_us
.endc
.end

leeshift dcgain: chord gain at vid = +-10, +-25, +-50 mV
.include benches/macro_fixture.inc
Xdut vdd_pin 0 inp inn ref out pd leeshift

Vsup vdd_src 0 PWL(0 0 1u {vdd})
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 0

* VID: 0 until 30 us, then +10, -10, +25, -25, +50, -50 mV, 10 us each
.param cm={vdd/2} vos_add=0
Vinp inp_raw 0 PWL(0 {cm} 30u {cm} 30.1u {cm+0.005} 40u {cm+0.005} 40.1u {cm-0.005}
+ 50u {cm-0.005} 50.1u {cm+0.0125} 60u {cm+0.0125} 60.1u {cm-0.0125}
+ 70u {cm-0.0125} 70.1u {cm+0.025} 80u {cm+0.025} 80.1u {cm-0.025})
* Added input offset for the limit cases, 0 in sign-off
Vvos inp_src inp_raw {vos_add}
Vinn inn_src 0 PWL(0 {cm} 30u {cm} 30.1u {cm-0.005} 40u {cm-0.005} 40.1u {cm+0.005}
+ 50u {cm+0.005} 50.1u {cm-0.0125} 60u {cm-0.0125} 60.1u {cm+0.0125}
+ 70u {cm+0.0125} 70.1u {cm-0.025} 80u {cm-0.025} 80.1u {cm+0.025})

.options reltol=1e-5 vntol=1u
.save v(out)

.control
tran 20n 90u 0 100n

meas tran out0 avg v(out) from=29u to=30u
meas tran outp10 avg v(out) from=39u to=40u
meas tran outm10 avg v(out) from=49u to=50u
meas tran outp25 avg v(out) from=59u to=60u
meas tran outm25 avg v(out) from=69u to=70u
meas tran outp50 avg v(out) from=79u to=80u
meas tran outm50 avg v(out) from=89u to=90u

let gain = vector(6)
let gain[0] = (outp10 - out0)/0.01
let gain[1] = (outm10 - out0)/(-0.01)
let gain[2] = (outp25 - out0)/0.025
let gain[3] = (outm25 - out0)/(-0.025)
let gain[4] = (outp50 - out0)/0.05
let gain[5] = (outm50 - out0)/(-0.05)
let gain_min = vecmin(gain)
let gain_max = vecmax(gain)
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
echo "out_high_v = $&outp50"
.endc
.end

leeshift_chop unchopped: CHOP low, power-on, PD release, vid held at five levels, OUT - REF at the end of each hold
.include benches/chop/fixture.inc
.include benches/chop/chop_clock_cosim.inc
Xdut vdd_pin 0 inp inn ref out pd clk chop div phase leeshift_chop

* SUPPLY, 5 us ramp
Vsup vdd_src 0 PWL(0 0 1u 0 6u {vdd})
Rsup vdd_src vdd_feed 1

* PD high through the ramp, released at 10 us
Vpd pd_src 0 PWL(0 0 1u 0 6u {vdd} 10u {vdd} 10.002u 0)
Vchop chop_src 0 0
Vdiv div_src 0 0

* VID: -50 mV until 40 us, then -25, 0, 25, 50 mV, 15 us each
.param cm={vdd/2}
Vinp inp_src 0 PWL(0 {cm-0.025} 40u {cm-0.025} 40.1u {cm-0.0125} 55u {cm-0.0125} 55.1u {cm}
+ 70u {cm} 70.1u {cm+0.0125} 85u {cm+0.0125} 85.1u {cm+0.025})
Vinn inn_src 0 PWL(0 {cm+0.025} 40u {cm+0.025} 40.1u {cm+0.0125} 55u {cm+0.0125} 55.1u {cm}
+ 70u {cm} 70.1u {cm-0.0125} 85u {cm-0.0125} 85.1u {cm-0.025})

.options reltol=1e-4
.csparam vdd={vdd}
.save v(out) v(ref) v(phase)

.control
tran 20n 100u 0 100n

* OUT - REF at the end of each hold, and PHASE, which must stay low
let out_ref = v(out) - v(ref)
meas tran d1 avg out_ref from=39u to=40u
meas tran d2 avg out_ref from=54u to=55u
meas tran d3 avg out_ref from=69u to=70u
meas tran d4 avg out_ref from=84u to=85u
meas tran d5 avg out_ref from=99u to=100u
meas tran phase_max max v(phase) from=10u to=100u

let vid = vector(5)
let vid[0] = -0.05
let vid[1] = -0.025
let vid[2] = 0
let vid[3] = 0.025
let vid[4] = 0.05
let diff = vector(5)
let diff[0] = d1
let diff[1] = d2
let diff[2] = d3
let diff[3] = d4
let diff[4] = d5
let error = abs(diff - 10*vid)/10
let error_mv = 1000*vecmax(error)
let phase_high = phase_max gt vdd/2
echo "error_mv = $&error_mv"
echo "phase_high = $&phase_high"
.endc
.end

leeshift startup: VDD ramps from 0 in {ramp} with PD low and vid = 50 mV
.include benches/macro_fixture.inc
Xdut vdd_pin 0 inp inn ref out pd leeshift

* The ramp starts at 1 us. The point 5 ns after its end is a breakpoint, so the
* corner is resolved. The step is held to 100 ns, as in the wake bench: with 1 us steps
* trapezoidal integration left OUT alternating by +-9 mV from one point to the next
* after the ramp, which the 5 mV settling band read as a slow settle.
Vsup vdd_src 0 PWL(0 0 1u 0 {1u+ramp} {vdd} {1u+ramp+5n} {vdd})
Rsup vdd_src vdd_feed 1
Vinp inp_src 0 {vdd/2+0.025}
Vinn inn_src 0 {vdd/2-0.025}
Vpd pd_src 0 0

.save v(out) v(ref)
.tran 100n {1u+ramp+40u} 0 100n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
let out = v(out)
let ref = v(ref)
wrdata startup.dat out ref
.endc
.end

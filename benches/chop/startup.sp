leeshift_chop startup: VDD ramps from 0 in 1 us with PD low, CHOP high, DIV low, CLK running, vid = 50 mV
.include benches/chop/fixture.inc
.include build/chop/chop_clock.spice
Xdut vdd_pin 0 inp inn ref out pd clk chop div phase leeshift_chop

* The ramp starts at 1 us, and the point 5 ns after its end is a breakpoint.
Vsup vdd_src 0 PWL(0 0 1u 0 2u {vdd} 2.005u {vdd})
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 0
Vchop chop_src 0 {vdd}
Vdiv div_src 0 0
Vinp inp_src 0 {vdd/2+0.025}
Vinn inn_src 0 {vdd/2-0.025}

* KLU, because it runs the logic on transistors about a quarter faster than the default solver. Steps of at
* most 5 ns, because longer steps at a CLK edge after a quiet stretch corrupted the counter's flops.
.options klu
.save v(out) v(ref) v(phase) v(xdut.ph1) v(xdut.ph2) v(xdut.vddf)

* At tt the first PHASE edge came at CLK edge 116 and the second pair ended at edge 372 (27.4 us).
.control
tran 10n 27.6u 0 5n
set wr_singlescale
set wr_vecnames
option numdgt=12
let out = v(out)
let ref = v(ref)
let phase = v(phase)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let vddf = v(xdut.vddf)
wrdata startup.dat out ref phase ph1 ph2 vddf
rusage trantime tranpoints
.endc
.end

leeshift_chop wake: PD released with vid = vstep, CHOP high, DIV low, to the end of the second pair
.include benches/chop/fixture.inc
.include benches/chop/chop_clock_cosim.inc
Xdut vdd_pin 0 inp inn ref out pd clk chop div phase leeshift_chop

* SUPPLY AND CONTROL PINS, PD released at 2 us, about 10 ns after CLK edge 27
Vsup vdd_src 0 PWL(0 0 1u {vdd})
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 PWL(0 {vdd} 2u {vdd} 2.002u 0)
Vchop chop_src 0 {vdd}
Vdiv div_src 0 0
Vinp inp_src 0 {vdd/2+vstep/2}
Vinn inn_src 0 {vdd/2-vstep/2}

* The logic is co-simulated: its reset state comes from PD, and on transistors these six runs took 45 minutes of
* CPU, a third of the chopped configuration's share of CI.
.options reltol=1e-5 vntol=1u
.save v(out) v(ref) v(phase)

* The first PHASE edge comes at CLK edge 125 and the second pair ends at edge 381 (28.10 us).
.control
tran 10n 28.2u 0 50n
set wr_singlescale
set wr_vecnames
option numdgt=12
let out = v(out)
let ref = v(ref)
let phase = v(phase)
wrdata wake.dat out ref phase
rusage trantime tranpoints
.endc
.end

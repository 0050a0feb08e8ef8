leeshift_chop function: D(0), then D(vid) from the PHASE edge at which vid steps, one vid a run
* measure.chop_run writes this deck at each corner with the corner's view of the clock block and sets
* release, vid_step and tstop, which follow CLK edges counted from time 0, and the longest step tmax.
.include benches/chop/fixture.inc
.include benches/chop/chop_clock_cosim.inc
Xdut vdd_pin 0 inp inn ref out pd clk chop div phase leeshift_chop

* SUPPLY AND CONTROL PINS, PD high through the ramp
Vsup vdd_src 0 PWL(0 0 1u {vdd})
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 PWL(0 {vdd} {release} {vdd} {release+2n} 0)
Vchop chop_src 0 {vdd}
Vdiv div_src 0 0

* VID
* The step falls in the CLK cycle after a PHASE edge, while both switch pairs are off, so neither
* period that shares that edge sees it.
Vinp inp_src 0 PWL(0 {vdd/2} {vid_step} {vdd/2} {vid_step+1n} {vdd/2+vid/2})
Vinn inn_src 0 PWL(0 {vdd/2} {vid_step} {vdd/2} {vid_step+1n} {vdd/2-vid/2})

* KLU, because it runs the logic on transistors about a quarter faster than the default solver. The
* default reltol holds, because 1e-3, 1e-4 and 1e-5 gave the same D to five digits with the co-simulated logic.
.options klu
.save v(out) v(ref) v(phase)
.tran 10n {tstop} 0 {tmax}

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
let out = v(out)
let ref = v(ref)
let phase = v(phase)
wrdata function.dat out ref phase
rusage trantime tranpoints
.endc
.end

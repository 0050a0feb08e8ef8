leeshift_chop cmrr: demodulated D at an input common mode of 0.7 V for two periods, then 1.1 V, vid = 0, one mismatch sample a run
.include benches/chop/fixture.inc
.include benches/chop/chop_clock_cosim.inc
Xdut vdd_pin 0 inp inn ref out pd clk chop div phase leeshift_chop

* SUPPLY, PD released at 0.5 us
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 PWL(0 {vdd} 0.5u {vdd} 0.502u 0)
Vchop chop_src 0 {vdd}
Vdiv div_src 0 0

* COMMON MODE: 0.7 V through the pairs from 7.7 and 17.2 us, 1.1 V from 26.9 us, for the pair from 31.3 us
Vinp inp_src 0 PWL(0 0.7 26.9u 0.7 27u 1.1)
Vinn inn_src 0 PWL(0 0.7 26.9u 0.7 27u 1.1)

.options reltol=1e-5 vntol=1u
.save v(out) v(ref) v(phase)

.control
tran 10n 41.3u 0 50n
set wr_singlescale
set wr_vecnames
option numdgt=12
let out = v(out)
let ref = v(ref)
let phase = v(phase)
wrdata cmrr.dat out ref phase
.endc
.end

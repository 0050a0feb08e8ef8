leeshift_chop offset: demodulated D/10 at vid = 0 over the first period after the core has settled, one mismatch sample a run
.include benches/chop/fixture.inc
.include benches/chop/chop_clock_cosim.inc
Xdut vdd_pin 0 inp inn ref out pd clk chop div phase leeshift_chop

* SUPPLY, PD released at 2 us
Vsup vdd_src 0 PWL(0 0 1u {vdd})
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 PWL(0 {vdd} 2u {vdd} 2.002u 0)
Vchop chop_src 0 {vdd}
Vdiv div_src 0 0
Vinp inp_src 0 {vdd/2}
Vinn inn_src 0 {vdd/2}

.options reltol=1e-5 vntol=1u
.save v(out) v(ref) v(phase)

.control
tran 10n 19.5u 0 50n
set wr_singlescale
set wr_vecnames
option numdgt=12
let out = v(out)
let ref = v(ref)
let phase = v(phase)
wrdata offset.dat out ref phase
.endc
.end

leeshift_chop startup_unchopped: VDD ramps from 0 in 1 us with PD and CHOP low, CLK held low, vid = 50 mV
.include benches/chop/fixture.inc
.include build/chop/chop_clock.spice
Xdut vdd_pin 0 inp inn ref out pd clk chop div phase leeshift_chop

* The ramp starts at 1 us, and the point 5 ns after its end is a breakpoint.
Vsup vdd_src 0 PWL(0 0 1u 0 2u {vdd} 2.005u {vdd})
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 0
Vchop chop_src 0 0
Vdiv div_src 0 0
Vinp inp_src 0 {vdd/2+0.025}
Vinn inn_src 0 {vdd/2-0.025}

.save v(out) v(ref)
.tran 100n 27u 0 100n

.control
* CLK held low from time 0
alter @vclk[pulse] = [ 0 0 0 1n 1n 1u 2u ]
run
set wr_singlescale
set wr_vecnames
option numdgt=12
let out = v(out)
let ref = v(ref)
wrdata startup.dat out ref
rusage trantime tranpoints
.endc
.end

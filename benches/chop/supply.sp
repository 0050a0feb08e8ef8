leeshift_chop supply: VDD pin and logic currents with PD high, then with PD low and chopping, CLK running
.include benches/chop/fixture.inc
.include build/chop/chop_clock.spice
Xdut vdd_pin 0 inp inn ref out pd clk chop div phase leeshift_chop

* SUPPLY AND CONTROL PINS, PD released at 8 us
Vsup vdd_src 0 PWL(0 0 1u {vdd})
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 PWL(0 {vdd} 8u {vdd} 8.002u 0)
Vchop chop_src 0 {vdd}
Vdiv div_src 0 0
Vinp inp_src 0 {vdd/2}
Vinn inn_src 0 {vdd/2}

* Trapezoidal integration damped by xmu against ringing in the pin current, because gear corrupted the
* counter's flops at 5 ns steps. Steps of at most 5 ns, because longer steps at a
* CLK edge after a quiet stretch corrupted them with either method. KLU runs the logic about a quarter faster.
.options xmu=0.45 klu
.save i(vamm) i(v.xdut.vlogic) v(phase)

* The first chopper period after the release ends at CLK edge 334 (24.63 us).
.control
tran 10n 24.8u 0 5n
set wr_singlescale
set wr_vecnames
option numdgt=12
let idd = i(vamm)
let logic = i(v.xdut.vlogic)
let phase = v(phase)
wrdata supply.dat idd logic phase
rusage trantime tranpoints
.endc
.end

leeshift_chop emirr: 100 mV peak at 13.56 MHz on INP alone, through the bridge arm, VDD quiet, vid = 0, CLK edges at the wave's zero crossings
.include benches/chop/fixture.inc
.include benches/chop/chop_clock_cosim.inc
Xdut vdd_pin 0 inp inn ref out pd clk chop div phase leeshift_chop

* QUIET SUPPLY
* The wave starts at a whole number of carrier periods, so CLK's rising edges sit clkphase of a period after its
* rising zero crossings.
.param wave_start={271*clk_period} clk_delay={clk_period-0.5n}
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_feed 1

* BRIDGE from the quiet supply. The wave is placed in INP's Thevenin source, so INP sees it through
* the fixture's 2.5 kOhm, as the unchopped macro's bench does.
Vinp inp_src 0 SIN({vdd/2} 0 13.56meg {wave_start})
Vinn inn_src 0 {vdd/2}
Vchop chop_src 0 {vdd}
Vdiv div_src 0 0

* PD high resets the co-simulated flops, released at 0.5 us
Vpd pd_src 0 PWL(0 {vdd} 0.5u {vdd} 0.502u 0)

* The co-simulation allows one analysis a run, so no AC run sets the source amplitude. The transient stops 1 us
* into the wave, scales the source to the INP pin's peak over its last 0.4 us and resumes; the post script checks
* the peak over the end pair.
.param emirr_peak=0.1 rf_guess=0.1 vcm={vdd/2}
.csparam emirr_peak={emirr_peak} wave_start={wave_start} rf_guess={rf_guess} vcm={vcm}

.options reltol=1e-5 vntol=1u
.save v(out) v(ref) v(phase) v(inp)

.control
alter @vinp[sin] = [ $&vcm $&rf_guess 13.56meg $&wave_start ]
let level_from = wave_start + 0.6u
let level_to = wave_start + 1u
stop when time > $&level_to

* Base pair 7.7 to 17.2 us, wave from 20 us, end pair 31.3 to 40.8 us
tran 1n 41.3u 0 1.5n
meas tran pin_high max v(inp) from=$&level_from to=$&level_to
meas tran pin_low min v(inp) from=$&level_from to=$&level_to
let rf_amp = rf_guess*2*emirr_peak/(pin_high - pin_low)
alter @vinp[sin] = [ $&vcm $&rf_amp 13.56meg $&wave_start ]
delete all
resume
set wr_singlescale
set wr_vecnames
option numdgt=12
let out = v(out)
let ref = v(ref)
let phase = v(phase)
let vinp = v(inp)
wrdata emirr.dat out ref phase vinp
.endc
.end

leeshift_chop emi: 200 mV peak at 13.56 MHz on the VDD pin, vid = 0, CLK at the carrier's frequency and a stated phase to it
.include benches/chop/fixture.inc
.include benches/chop/chop_clock_cosim.inc
Xdut vdd_pin 0 inp inn ref out pd clk chop div phase leeshift_chop

* BIAS TEE: 10 uH with Q = 30 at 13.56 MHz, DC block 6.8 nF, RF source 50 Ohm
* The wave starts at a whole number of carrier periods, so CLK's rising edges sit clkphase of a period after its
* rising zero crossings.
.param wave_start={271*clk_period} clk_delay={(clkphase+1)*clk_period-0.5n}
Vsup vdd_src 0 {vdd}
Lbt vdd_src vdd_feed 10u
Rbt vdd_src vdd_feed 25.6k
Vrf rf_src 0 DC 0 AC 1 SIN(0 0 13.56meg {wave_start})
Rrf rf_src rf_node 50
Cblk rf_node vdd_pin 6.8n

* BRIDGE AND REF from the quiet supply
Vinp inp_src 0 {vdd/2}
Vinn inn_src 0 {vdd/2}
Vchop chop_src 0 {vdd}
Vdiv div_src 0 0

* PD high resets the co-simulated flops, released at 0.5 us
Vpd pd_src 0 PWL(0 {vdd} 0.5u {vdd} 0.502u 0)

* The co-simulation allows one analysis a run, so no AC run sets the source amplitude. The transient stops 1 us
* into the wave, scales the source to the pin's peak over its last 0.4 us and resumes; the post script checks the
* peak over the end pair.
.param emi_peak=0.2 rf_guess=0.25
.csparam emi_peak={emi_peak} wave_start={wave_start} rf_guess={rf_guess}

.options reltol=1e-5 vntol=1u
.save v(out) v(ref) v(phase) v(vdd_pin)

.control
alter @vrf[sin] = [ 0 $&rf_guess 13.56meg $&wave_start ]
let level_from = wave_start + 0.6u
let level_to = wave_start + 1u
stop when time > $&level_to

* Base pair 7.7 to 17.2 us, wave from 20 us, end pair 31.3 to 40.8 us
tran 1n 41.3u 0 1.5n
meas tran pin_high max v(vdd_pin) from=$&level_from to=$&level_to
meas tran pin_low min v(vdd_pin) from=$&level_from to=$&level_to
let rf_amp = rf_guess*2*emi_peak/(pin_high - pin_low)
alter @vrf[sin] = [ 0 $&rf_amp 13.56meg $&wave_start ]
delete all
resume
set wr_singlescale
set wr_vecnames
option numdgt=12
let out = v(out)
let ref = v(ref)
let phase = v(phase)
let vpin = v(vdd_pin)
wrdata emi.dat out ref phase vpin
.endc
.end

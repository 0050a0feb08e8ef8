leeshift emirr: 100 mV peak at 13.56 MHz on INP alone, through the bridge arm, VDD quiet, vid = 0
.include benches/macro_fixture.inc
Xdut vdd_pin 0 inp inn ref out pd leeshift

Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_feed 1

* BRIDGE from the quiet supply. The wave is placed in INP's Thevenin source, so INP sees it through
* the fixture's 2.5 kOhm. This is the bridge of four 5 kOhm arms with an RF source of twice this
* amplitude in series with INP's upper arm.
Vinp inp_src 0 DC {vdd/2} AC 1 SIN({vdd/2} 0 13.56meg 20u)
Vinn inn_src 0 {vdd/2}
Vpd pd_src 0 0

.param emirr_peak=0.1 vcm={vdd/2}
.csparam emirr_peak={emirr_peak} vcm={vcm}

.options reltol=1e-5 vntol=1u
.save v(out) i(vamm) v(inp)

.control
* Source amplitude for the pin's peak, from an AC run at the operating point
ac lin 1 13.56meg 13.56meg
let pin_gain = abs(v(inp))
let rf_amp = emirr_peak/pin_gain
alter @vinp[sin] = [ $&vcm $&rf_amp 13.56meg 20u ]

* Baseline 12 to 20 us, wave from 20 us, end window 30 to 40 us
tran 1n 40u 0 1.5n
set wr_singlescale
set wr_vecnames
option numdgt=12
let out = v(out)
let idd = i(vamm)
let vinp = v(inp)
wrdata emirr.dat out idd vinp
.endc
.end

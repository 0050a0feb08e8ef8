leeshift emi_bridge: 200 mV peak at 13.56 MHz on the VDD pin, with the bridge fed from that pin, vid = 0
.include benches/macro_fixture.inc
Xdut vdd_pin 0 inp inn ref out pd leeshift

* BIAS TEE: 10 uH with Q = 30 at 13.56 MHz, DC block 6.8 nF, RF source 50 Ohm
Vsup vdd_src 0 {vdd}
Lbt vdd_src vdd_feed 10u
Rbt vdd_src vdd_feed 25.6k
Vrf rf_src 0 DC 0 AC 1 SIN(0 0 13.56meg 20u)
Rrf rf_src rf_node 50
Cblk rf_node vdd_pin 6.8n

* BRIDGE of four 5 kOhm arms on the pin side of the ammeter, as its Thevenin equivalent: half the pin
* voltage behind the fixture's 2.5 kOhm at each input, and the arms' 5 kOhm from the pin to VSS
Einp inp_src 0 vdd_feed 0 0.5
Einn inn_src 0 vdd_feed 0 0.5
Rarms vdd_feed 0 5k
Vpd pd_src 0 0

* Peak at the pin, largest time step and tolerance, changed only for the measurability runs
.param emi_peak=0.2 emi_step=1.5n emi_reltol=1e-5
.csparam emi_peak={emi_peak} emi_step={emi_step} emi_reltol={emi_reltol}

.options vntol=1u
.save v(out) v(xdut.v1) i(vamm) v(vdd_pin) v(xdut.xbias.su_a) v(xdut.xbias.su_b)

.control
option reltol=$&emi_reltol

* SOURCE AMPLITUDE for the pin's peak, with the bridge loading the pin
ac lin 1 13.56meg 13.56meg
let pin_gain = abs(v(vdd_pin))
let rf_amp = emi_peak/pin_gain
alter @vrf[sin] = [ 0 $&rf_amp 13.56meg 20u ]

* Baseline 12 to 20 us, interferer from 20 us, end window 30 to 40 us
tran 1n 40u 0 $&emi_step
set wr_singlescale
set wr_vecnames
option numdgt=12
let out = v(out)
let v1 = v(xdut.v1)
let idd = i(vamm)
* The start-up branch resistor is 47.6 kOhm at tt and within 11 % of it at ss and ff
let isu = (v(xdut.xbias.su_a) - v(xdut.xbias.su_b))/47.6k
let vpin = v(vdd_pin)
wrdata emi.dat out v1 idd isu vpin
.endc
.end

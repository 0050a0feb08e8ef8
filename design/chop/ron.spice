Chopper switch on-resistance and off leakage over the input range

.include @HEADER@
.include @CELLS@/chop_drive.spice
.include @CELLS@/chop_switch.spice

* REFERENCE GATE
* The same transmission gate with its NMOS body on VSS, the form that the switch replaced.
.subckt substrate_gate IN OUT G GB VDDF VSS
XN OUT G IN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP OUT GB IN VDDF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends substrate_gate

* SUPPLY, PD LOW, PH1 ON
VDD vdd 0 {vdd}
VPD pd 0 0
VPH1 ph1in 0 {vdd}
VPH2 ph2in 0 0
XD vdd 0 pd ph1in ph2in ph1 ph1b ph2 ph2b vddf chop_drive

* INPUTS SWEPT, OUTPUTS HELD 1 MV ABOVE
VIN inp 0 0.9
EINN inn 0 inp 0 1
EA ax 0 inp 0 1
EB bx 0 inp 0 1
ER rx 0 inp 0 1
VA a ax 1m
VB b bx 1m
VR r rx 1m
XS inp inn a b ph1 ph1b ph2 ph2b vddf 0 chop_switch
XR inp r ph1 ph1b vddf 0 substrate_gate

.control
option num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(inp) v(a) v(b) v(r) i(va) i(vb) i(vr) v(vddf) v(ph1) v(ph1b) @m.xs.xn1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xs.xp1.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xr.xn.msky130_fd_pr__nfet_01v8_lvt[vth]
dc vin 0.5 1.3 0.01
let ron_a = (v(inp) - v(a)) / i(va)
let ron_b = (v(inp) - v(b)) / i(vb)
let ron_ref = (v(inp) - v(r)) / i(vr)
let vth_n = @m.xs.xn1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vth_p = @m.xs.xp1.msky130_fd_pr__pfet_01v8_lvt[vth]
let vth_ref = @m.xr.xn.msky130_fd_pr__nfet_01v8_lvt[vth]
wrdata ron.txt v(vdd) v(vddf) v(ph1) v(ph1b) ron_a ron_b ron_ref vth_n vth_p vth_ref

* OFF LEAKAGE
* every switch off, outputs 0.1 V above and then below the inputs
alter vph1 dc = 0
alter va dc = 0.1
alter vb dc = 0.1
dc vin 0.5 1.3 0.01
let leak_above = -i(va)
wrdata leak_above.txt leak_above
alter va dc = -0.1
alter vb dc = -0.1
dc vin 0.5 1.3 0.01
let leak_below = -i(va)
wrdata leak_below.txt leak_below
.endc

.end

Chopper drive and switches, static supply current with the phases held

.include @HEADER@
.include @CELLS@/chop_drive.spice
.include @CELLS@/chop_switch.spice
.param pdhigh=0

* SUPPLY AND PD, PH1 HELD ON AS IN POWER-DOWN
VDD vdd 0 {vdd}
VPD pd 0 {pdhigh * vdd}
VPH1 ph1in 0 {vdd}
VPH2 ph2in 0 0
XD vdd 0 pd ph1in ph2in ph1 ph1b ph2 ph2b vddf chop_drive

* BRIDGE ARMS AND CORE INPUTS
VCM cm 0 {vdd / 2}
RINP cm inp 2.5k
RINN cm inn 2.5k
XS inp inn a b ph1 ph1b ph2 ph2b vddf 0 chop_switch
CA a 0 0.5p
CB b 0 0.5p
.tran 10n 30u 0 50n

.control
option num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vddf) i(vdd) i(vcm)
run
wrdata static.txt v(vdd) v(vddf) i(vdd) i(vcm)
.endc

.end

Chopper drive supply filter, VDD to VDDF

.include @HEADER@
.include @CELLS@/chop_drive.spice
.include @CELLS@/chop_switch.spice

* SUPPLY, PD LOW, PH1 ON
* The phase inputs and the bridge follow VDD, as the logic and the bridge do.
VDD vdd 0 dc {vdd} ac 1
VPD pd 0 0
BPH1 ph1in 0 V = v(vdd)
VPH2 ph2in 0 0
XD vdd 0 pd ph1in ph2in ph1 ph1b ph2 ph2b vddf chop_drive

* BRIDGE ARMS AND CORE INPUTS
BCM cm 0 V = v(vdd) / 2
RINP cm inp 2.5k
RINN cm inn 2.5k
XS inp inn a b ph1 ph1b ph2 ph2b vddf 0 chop_switch
CA a 0 0.5p
CB b 0 0.5p

.control
option num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vddf)
ac dec 50 100 100meg
let gain_db = db(v(vddf) / v(vdd))
wrdata ac.txt gain_db
.endc

.end

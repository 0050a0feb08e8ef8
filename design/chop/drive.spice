Chopper drive and switches from a 1 us supply ramp, with ideal phase inputs

.include @HEADER@
.include @CELLS@/chop_drive.spice
.include @CELLS@/chop_switch.spice
.param pdhigh=0 release=10u tstop=40u vid=0
.param clock={1/13.56meg} half={64*clock} edge=0.3n

* SUPPLY AND PD
VDD vdd 0 pwl(0 0 1u {vdd})
VPDU pdu 0 pwl(0 {pdhigh} {release} {pdhigh} {release + 1n} 0)
BPD pd 0 V = v(pdu) * v(vdd)

* PHASE INPUTS
* Logic levels follow the raw VDD. Both phases are off for one CLK cycle after each half-period boundary.
* Without the 1 kOhm source resistance ngspice stops at some edges (timestep too small).
VU1 u1 0 pulse(0 1 {clock} {edge} {edge} {half - clock - edge} {2*half})
VU2 u2 0 pulse(0 1 {half + clock} {edge} {edge} {half - clock - edge} {2*half})
BPH1 ph1src 0 V = v(u1) * v(vdd)
BPH2 ph2src 0 V = v(u2) * v(vdd)
RPH1 ph1src ph1in 1k
RPH2 ph2src ph2in 1k
XD vdd 0 pd ph1in ph2in ph1 ph1b ph2 ph2b vddf chop_drive

* BRIDGE ARMS AND CORE INPUTS
BINP inpsrc 0 V = v(vdd) / 2 + {vid} / 2
BINN innsrc 0 V = v(vdd) / 2 - {vid} / 2
RINP inpsrc inp 2.5k
RINN innsrc inn 2.5k
XS inp inn a b ph1 ph1b ph2 ph2b vddf 0 chop_switch
CA a 0 0.5p
CB b 0 0.5p
.tran 0.1n {tstop} 0 2n

.control
option num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vddf) v(pd) v(ph1in) v(ph2in) v(ph1) v(ph1b) v(ph2) v(ph2b) v(a) v(b) v(inp) i(vdd)
run
wrdata drive.txt v(vdd) v(vddf) v(pd) v(ph1in) v(ph2in) v(ph1) v(ph1b) v(ph2) v(ph2b) v(a) v(b) v(inp) i(vdd)
.endc

.end

.param cm={vdd/2}

* MACRO IN THE DCGAIN BENCH'S CONDITIONS
Xdut vdd_pin 0 inp inn ref out pd leeshift
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_pin 1
Vref ref_src 0 {vref}
Rref ref_src ref 100
Rpd pd 0 1k
Rload out 0 10meg

* VID ABOUT VDD/2, THROUGH THE 5 KOHM BRIDGE
* vid is held at DC, where the bench steps it in time.
Vvid vid 0 0
Binp inp_src 0 v = {cm} + v(vid)/2
Binn inn_src 0 v = {cm} - v(vid)/2
Rinp inp_src inp 2.5k
Rinn inn_src inn 2.5k

.options reltol=1e-5 vntol=1e-8

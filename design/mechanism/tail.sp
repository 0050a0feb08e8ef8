leeshift tail currents: operating current of XM5 in A1 and A2 at the emi bench's DC conditions, vid = 0
.include benches/macro_fixture.inc
Xdut vdd_pin 0 inp inn ref out pd leeshift

Vsup vdd_feed 0 {vdd}
Vinp inp_src 0 {vdd/2}
Vinn inn_src 0 {vdd/2}
Vpd pd_src 0 0

.control
op
let tail_a1 = @m.xdut.xa1.xm5.msky130_fd_pr__nfet_01v8[id]
let tail_a2 = @m.xdut.xa2.xm5.msky130_fd_pr__nfet_01v8[id]
print tail_a1 tail_a2
.endc
.end

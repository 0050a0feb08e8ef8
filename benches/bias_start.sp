leeshift bias_start: the bias alone, each output into an op-amp's bias diode, PD released at 5 us
Xdut vdd 0 pdin pd pdb ib1 ib2 bias

Vsup vdd 0 {vdd}

* PD released at 5 us
Vpd pd_src 0 PWL(0 {vdd} 5u {vdd} 5.002u 0)
Rpd pd_src pdin 1k

* LOADS, each the op-amp's bias input diode XMB0 behind an ammeter
Vamm1 ib1 ib1_load 0
XMB0A ib1_load ib1_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vamm2 ib2 ib2_load 0
XMB0B ib2_load ib2_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gear integration, because trapezoidal ringing in the ammeter currents reached 9 % point to point at ss
.options method=gear
.save i(vamm1) i(vamm2)

.control
tran 10n 45u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=12
let ib1 = i(vamm1)
let ib2 = i(vamm2)
wrdata bias_start.dat ib1 ib2
.endc
.end

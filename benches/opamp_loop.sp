leeshift opamp_loop: one ncff_opamp in A1's loop, alone, loop gain by double injection at its output
.include cells/bias.spice
.include cells/rnet.spice

* BIAS, as in the macro
Vpd pd_src 0 0
Rpd pd_src pd 1k
Xbias vdd_pin 0 pd pd_buf pdb_buf ib1 ib2 bias
* A2's bias diode, so IB2 loads the mirror as in the macro
Xib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OP-AMP UNDER TEST, A1's connection
Xa1 vdd_pin 0 inn fb1 a1_drive ib1 pd_buf pdb_buf ncff_opamp

* A1's network: the resistor array with C1. A quiet source stands in for A2's
* output at OUT. FB2 is left free, because near A1's crossover A2 no longer holds
* it; only its wire load is kept, not A2's gates, so the margin reads about a
* degree below A1's in the macro.
Xrnet ref fb1 v1 fb2 out 0 rnet
Vout out 0 {vref}

* WIRE LOAD ESTIMATES, the macro's own
Cw_fb1 fb1 0 5f
Cw_fb2 fb2 0 5f
Cw_v1 v1 0 10f
Cw_ib1 ib1 0 5f
Cw_pd pd_buf 0 10f
Cw_pdb pdb_buf 0 10f

* INJECTION: series voltage from driver to network, current into the network node
Vinj a1_drive v1 DC 0 AC 0
Iinj 0 v1 DC 0 AC 0

* SUPPLY, REF AND INPUT
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_pin 1
Vref ref_src 0 {vref}
Rref ref_src ref 100
Vinn inn_src 0 {vdd/2}
Rinn inn_src inn 2.5k

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let idd_op_ua = -1e6*i(vsup)
echo "idd_op_ua = $&idd_op_ua"

* Tv = -v(drive)/v(network), Ti = -i(drive into node)/i(node into network)
alter @vinj[acmag] = 1
ac dec 40 10 1g
let tv = -v(a1_drive)/v(v1)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
let ti = -i(vinj)/(1 + i(vinj))
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_a1.dat tv_re tv_im ti_re ti_im
.endc
.end

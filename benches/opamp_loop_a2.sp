leeshift opamp_loop_a2: one ncff_opamp_b7 in A2's loop, alone, loop gain by double injection at its output
.include cells/bias.spice
.include cells/rnet.spice

* BIAS, as in the macro
Vpd pd_src 0 0
Rpd pd_src pd 1k
Xbias vdd_pin 0 pd pd_buf pdb_buf ib1 ib2 bias
* A1's bias diode, so IB1 loads the mirror as in the macro
Xib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OP-AMP UNDER TEST, A2's connection
Xa2 vdd_pin 0 inp fb2 a2_drive ib2 pd_buf pdb_buf ncff_opamp_b7

* A2's network: R4 from OUT to FB2 and R3 from FB2 to V1, in the resistor array. A quiet
* source stands in for A1's output at V1, set where A1 holds it with both inputs at vdd/2,
* so OUT sits at REF.
Xrnet ref fb1 v1 fb2 out 0 rnet
Vv1 v1 0 {vdd/2 + (vdd/2 - vref)/9}

* LOAD, the macro's
Rload out 0 10meg
Cload out 0 10p

* WIRE LOAD ESTIMATES, the macro's own
Cw_fb1 fb1 0 5f
Cw_fb2 fb2 0 5f
Cw_ib2 ib2 0 5f
Cw_pd pd_buf 0 10f
Cw_pdb pdb_buf 0 10f

* INJECTION: series voltage from driver to network, current into the network node
Vinj a2_drive out DC 0 AC 0
Iinj 0 out DC 0 AC 0

* SUPPLY, REF AND INPUT
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_pin 1
Vref ref_src 0 {vref}
Rref ref_src ref 100
Vinp inp_src 0 {vdd/2}
Rinp inp_src inp 2.5k

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let idd_op_ua = -1e6*i(vsup)
echo "idd_op_ua = $&idd_op_ua"
let out_v = v(out)
echo "out_v = $&out_v"

* Tv = -v(drive)/v(network), Ti = -i(drive into node)/i(node into network)
alter @vinj[acmag] = 1
ac dec 40 10 1g
let tv = -v(a2_drive)/v(out)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
let ti = -i(vinj)/(1 + i(vinj))
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_a2.dat tv_re tv_im ti_re ti_im
.endc
.end

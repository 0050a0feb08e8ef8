leeshift loop: loop gain of A1 and A2 in the macro by double injection at each output, rnet with C1 and no lead capacitor
.include benches/macro_fixture.inc
.include design/limit/rnet_c1.spice

* The top level again, with an injection point at each op-amp output. It must
* stay equal to the leeshift subcircuit apart from the injection sources.
Xbias vdd_pin 0 pd pd_buf pdb_buf ib1 ib2 bias
Xa1 vdd_pin 0 inn fb1 a1_drive ib1 pd_buf pdb_buf ncff_opamp
Xa2 vdd_pin 0 inp fb2 a2_drive ib2 pd_buf pdb_buf ncff_opamp_b7
Xrnet ref fb1 v1 fb2 out 0 rnet_c1
Xhold vdd_pin 0 out ref pd_buf pdb_buf out_hold
Cw_fb1 fb1 0 5f
Cw_fb2 fb2 0 5f
Cw_v1 v1 0 10f
Cw_ib1 ib1 0 5f
Cw_ib2 ib2 0 5f
Cw_pd pd_buf 0 10f
Cw_pdb pdb_buf 0 10f

* INJECTION: series voltage from driver to network, current into the network node
Vinj1 a1_drive v1 DC 0 AC 0
Iinj1 0 v1 DC 0 AC 0
Vinj2 a2_drive out DC 0 AC 0
Iinj2 0 out DC 0 AC 0

Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_feed 1
Vpd pd_src 0 0
Vinp inp_src 0 {vdd/2}
Vinn inn_src 0 {vdd/2}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let idd_op_ua = 1e6*i(vamm)
echo "idd_op_ua = $&idd_op_ua"

* A1: Tv = -v(drive)/v(network), Ti = -i(drive into node)/i(node into network)
alter @vinj1[acmag] = 1
ac dec 40 10 1g
let tv = -v(a1_drive)/v(v1)
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 40 10 1g
let ti = -i(vinj1)/(1 + i(vinj1))
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_a1.dat tv_re tv_im ti_re ti_im
alter @iinj1[acmag] = 0

* A2
alter @vinj2[acmag] = 1
ac dec 40 10 1g
let tv = -v(a2_drive)/v(out)
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 40 10 1g
let ti = -i(vinj2)/(1 + i(vinj2))
let tv_re = real(ac3.tv)
let tv_im = imag(ac3.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_a2.dat tv_re tv_im ti_re ti_im
.endc
.end

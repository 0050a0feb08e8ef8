Bias outputs with 200 mV at 13.56 MHz on VDD

.include @HEADER@
.include @CELLS@/bias.spice
.param frf=13.56meg arf=0.2 tstart=20u

* SUPPLY AND PD
VDD vdd_dc 0 pwl(0 0 1u {vdd})
VRF vdd vdd_dc sin(0 {arf} {frf} {tstart})
VPD pdsrc 0 0
RPD pdsrc pdin 1k

* BIAS AND OP-AMP DIODE LOADS
X1 vdd 0 pdin pd pdb ib1 ib2 bias
V1 ib1 load1 0
V2 ib2 load2 0
XL1 load1 load1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 load2 load2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPD pd 0 100f
CPDB pdb 0 100f

.control
option num_threads=1 reltol=1e-5 vntol=1e-6
let period = 1 / 13.56meg
let tend = 20u + 100 * period
let tfrom = tend - 60 * period
let tbase = 20u - 60 * period
let tmax = period / 100
tran 1n $&tend 0 $&tmax
meas tran ib1_base avg i(v1) from=$&tbase to=20u
meas tran ib1_rf avg i(v1) from=$&tfrom to=$&tend
meas tran idd_base avg i(vdd) from=$&tbase to=20u
meas tran idd_rf avg i(vdd) from=$&tfrom to=$&tend
meas tran vsu_a avg v(x1.su_a) from=$&tfrom to=$&tend
meas tran vsu_b avg v(x1.su_b) from=$&tfrom to=$&tend
meas tran vsu_a0 avg v(x1.su_a) from=$&tbase to=20u
meas tran vsu_b0 avg v(x1.su_b) from=$&tbase to=20u
let vsg = v(vdd) - v(x1.pgate)
meas tran vsg_min min vsg from=$&tfrom to=$&tend
meas tran vsg_max max vsg from=$&tfrom to=$&tend
meas tran ng_min min v(x1.ngate) from=$&tfrom to=$&tend
meas tran ng_max max v(x1.ngate) from=$&tfrom to=$&tend
meas tran sense_max max v(x1.sense) from=$&tfrom to=$&tend
meas tran vdd_min min v(vdd) from=$&tfrom to=$&tend
let ib1_base_ua = 1e6 * ib1_base
let shift_pct = 100 * (ib1_rf - ib1_base) / ib1_base
let idd_shift_pct = 100 * (idd_rf - idd_base) / idd_base
let isu_rf_na = 1e9 * (vsu_a - vsu_b) / 47.6k
let isu_base_na = 1e9 * (vsu_a0 - vsu_b0) / 47.6k
let vsg_pp_mv = 1e3 * (vsg_max - vsg_min)
let ngate_pp_mv = 1e3 * (ng_max - ng_min)
let sense_max_mv = 1e3 * sense_max
echo "RESULT ib1_base_ua $&ib1_base_ua ib1_shift_pct $&shift_pct idd_shift_pct $&idd_shift_pct isu_base_na $&isu_base_na isu_rf_na $&isu_rf_na"
echo "RESULT vdd_min $&vdd_min vsg_pp_mv $&vsg_pp_mv ngate_pp_mv $&ngate_pp_mv sense_max_mv $&sense_max_mv"
.endc

.end

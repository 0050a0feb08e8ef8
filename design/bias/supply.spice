Bias output current against the DC supply

.include @HEADER@
.include @CELLS@/bias.spice
.param supply=1.8

* SUPPLY AND PD
VDD vdd 0 pwl(0 0 1u {supply})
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
let ib = vector(3)
let idd = vector(3)
let index = 0
foreach v 1.62 1.80 1.98
  alterparam supply=$v
  reset
  tran 2n 20u
  meas tran ib1_dc avg i(v1) from=18u to=20u
  meas tran idd_dc avg i(vdd) from=18u to=20u
  let ib[index] = ib1_dc
  let idd[index] = -idd_dc
  let index = index + 1
end
let ib_ua = 1e6 * ib
let idd_ua = 1e6 * idd
let slope_pct_per_v = 100 * (ib[2] - ib[0]) / (0.36 * ib[1])
echo "RESULT ib1_ua_at_1v62_1v80_1v98 $&ib_ua idd_ua $&idd_ua ib1_slope_pct_per_v $&slope_pct_per_v"
.endc

.end

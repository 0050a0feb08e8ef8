Bias start-up on a VDD ramp from 0

.include @HEADER@
.include @CELLS@/bias.spice
.param ramp=1u

* SUPPLY AND PD
VDD vdd 0 pwl(0 0 {ramp} {vdd})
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
option num_threads=1
let rsu = 47.6k
foreach r 1u 1m
  alterparam ramp=$r
  reset
  let tend = $r + 30u
  let tstep = $r / 1000
  tran $&tstep $&tend 0 $&tstep
  let tlast = tend - 2u
  meas tran ib1_final avg i(v1) from=$&tlast to=$&tend
  meas tran ib2_final avg i(v2) from=$&tlast to=$&tend
  meas tran idd avg i(vdd) from=$&tlast to=$&tend
  meas tran vsu_a avg v(x1.su_a) from=$&tlast to=$&tend
  meas tran vsu_b avg v(x1.su_b) from=$&tlast to=$&tend
  let band_low = 0.95 * ib1_final
  let band_high = 1.05 * ib1_final
  meas tran t_low when i(v1)=$&band_low cross=LAST
  meas tran t_high when i(v1)=$&band_high cross=LAST
  let t_in = t_low
  if t_high > t_low
    let t_in = t_high
  end
  let isu_na = 1e9 * (vsu_a - vsu_b) / rsu
  let ib1_ua = 1e6 * ib1_final
  let ib2_ua = 1e6 * ib2_final
  let idd_ua = -1e6 * idd
  let t_in_us = 1e6 * t_in
  let live = 0
  if ib1_ua > 1
    if ib1_ua < 5
      let live = 1
    end
  end
  if live = 0
    echo "RESULT dead bias, ib1_ua $&ib1_ua"
  end
  echo "RESULT ramp $r ib1_ua $&ib1_ua ib2_ua $&ib2_ua idd_ua $&idd_ua in_band_at_us $&t_in_us isu_na $&isu_na"
end
.endc

.end

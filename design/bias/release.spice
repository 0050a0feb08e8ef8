Bias wake-up on PD release and power-down leakage

.include @HEADER@
.include @CELLS@/bias.spice
.include @CELLS@/out_hold.spice

* SUPPLY AND PD
VDD vdd 0 pwl(0 0 1u {vdd})
VAB vdd vdd_bias 0
VAH vdd vdd_hold 0
VPD pdsrc 0 pwl(0 0 1u {vdd} 20u {vdd} 20.002u 0)
RPD pdsrc pdin 1k

* BIAS AND OP-AMP DIODE LOADS
X1 vdd_bias 0 pdin pd pdb ib1 ib2 bias
V1 ib1 load1 0
V2 ib2 load2 0
XL1 load1 load1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 load2 load2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPD pd 0 100f
CPDB pdb 0 100f

* OUTPUT HOLD WITH ITS LOAD
VREF refsrc 0 {vref}
RREF refsrc ref 100
X2 vdd_hold 0 out ref pd pdb out_hold
RSTRING out ref 90k
RLOAD out 0 10meg
CLOAD out 0 10p

.control
option num_threads=1
tran 1n 45u 0 5n
meas tran ileak_bias avg i(vab) from=15u to=20u
meas tran ileak_hold avg i(vah) from=15u to=20u
meas tran vout_pd avg v(out) from=15u to=20u
meas tran vref_pd avg v(ref) from=15u to=20u
meas tran ib1_pd avg i(v1) from=15u to=20u
meas tran ib1_final avg i(v1) from=43u to=45u
meas tran vsu_a avg v(x1.su_a) from=43u to=45u
meas tran vsu_b avg v(x1.su_b) from=43u to=45u
meas tran pd_fall when v(pd)=0.5 fall=LAST
let band_low = 0.95 * ib1_final
let band_high = 1.05 * ib1_final
meas tran t_low when i(v1)=$&band_low cross=LAST
meas tran t_high when i(v1)=$&band_high cross=LAST
let t_in = t_low
if t_high > t_low
  let t_in = t_high
end
let wake_us = 1e6 * (t_in - 20u)
let leak_bias_na = 1e9 * ileak_bias
let leak_hold_na = 1e9 * ileak_hold
let ib1_pd_na = 1e9 * ib1_pd
let vout_pd_uv = 1e6 * (vout_pd - vref_pd)
let ib1_ua = 1e6 * ib1_final
let isu_na = 1e9 * (vsu_a - vsu_b) / 47.6k
let pd_fall_ns = 1e9 * (pd_fall - 20u)
let live = 0
if ib1_ua > 1
  if ib1_ua < 5
    let live = 1
  end
end
if live = 0
  echo "RESULT dead bias, ib1_ua $&ib1_ua"
end
echo "RESULT leak_bias_na $&leak_bias_na leak_hold_na $&leak_hold_na ib1_pd_na $&ib1_pd_na out_minus_ref_uv $&vout_pd_uv"
echo "RESULT pd_fall_ns $&pd_fall_ns wake_to_5pct_us $&wake_us ib1_ua $&ib1_ua isu_na $&isu_na"
.endc

.end

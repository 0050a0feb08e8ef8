Output hold switch on resistance and off leakage

.include @HEADER@
.include @CELLS@/out_hold.spice
.param supply={vdd} pdlevel={vdd}

* SUPPLY, PD AND REF
VDD vdd 0 {supply}
VPD pd 0 {pdlevel}
VPDB pdb 0 {supply - pdlevel}
VREF refsrc 0 {vref}
RREF refsrc ref 100

* SWITCH, OUT FORCED
VOUT out 0 0.9
X1 vdd 0 out ref pd pdb out_hold

.control
option num_threads=1
dc vout 0.89 0.91 0.01
let ron = -0.02 / (i(vout)[2] - i(vout)[0])
let ron_kohm = ron / 1k
echo "RESULT on_resistance_kohm $&ron_kohm"
let nominal = v(vdd)[0]
let trough = nominal - 0.2
set supplies = ( $&nominal $&trough )
foreach low_supply $supplies
  alterparam supply = $low_supply
  alterparam pdlevel = 0
  reset
  dc vout 0.34 1.46 0.56
  let leak_pa = -1e12 * i(vout)
  echo "RESULT off_leak_pa_at_out_0v34_0v90_1v46 $&leak_pa at_vdd $low_supply"
end
.endc

.end

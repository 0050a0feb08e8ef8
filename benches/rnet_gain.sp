leeshift rnet_gain: the array's gain from R1 to R4, with 1 uA forced through the chain about V1 = vref
Xdut ref fb1 v1 fb2 out 0 rnet

* V1 HELD AT VREF
Vv1 v1 0 {vref}

* 1 UA IN AT REF AND OUT AT OUT
* R1 and R2 carry one current and R3 and R4 another, as in the macro, where FB1 and FB2 draw none.
Iref 0 ref_src 1u
Vamm ref_src ref 0
Iout out 0 1u

.options reltol=1e-6

.control
op
let current = i(vamm)
let r1_kohm = (v(ref) - v(fb1)) / current / 1k
let r2_kohm = (v(fb1) - v(v1)) / current / 1k
let r3_kohm = (v(v1) - v(fb2)) / current / 1k
let r4_kohm = (v(fb2) - v(out)) / current / 1k
let gain = (1 + r4_kohm / r3_kohm + (r4_kohm / r3_kohm) * (1 + r2_kohm / r1_kohm)) / 2
print r1_kohm r2_kohm r3_kohm r4_kohm
print gain
.endc
.end

leeshift out_hold_pd: out_hold alone in power-down, VDD pin current while OUT is held at REF
Xdut vdd_pin 0 out ref pd pdb out_hold

* SUPPLY, with the ammeter in out_hold's VDD pin alone
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_feed 1
Vamm vdd_feed vdd_pin 0

* REF
Vref ref_src 0 {vref}
Rref ref_src ref 100

* POWER-DOWN, PD high and PDB low from the start
Vpd pd_src 0 {vdd}
Rpd pd_src pd 1k
Vpdb pdb_src 0 0
Rpdb pdb_src pdb 1k

* LOAD, the macro's
Rload out 0 10meg
Cload out 0 10p

* OUT starts at VSS, so the switch must pull it up to REF. Gear integration keeps the
* trapezoidal ringing of the load's charge current out of a pA figure.
.ic v(out)=0
.options method=gear
.save v(out) v(ref) i(vamm)

.control
tran 10n 10u 0 50n
meas tran idd avg i(vamm) from=8u to=10u
meas tran out_end avg v(out) from=8u to=10u
meas tran ref_end avg v(ref) from=8u to=10u
let held = abs(out_end - ref_end)
if held < 1m
  let ivdd_ua = idd * 1e6
  print ivdd_ua
else
  echo "out_hold_pd: OUT is $&held V from REF, so the switch is not holding it; no figure"
end
.endc
.end

* Standard bench conditions around the macro. The deck places the macro and drives vdd_feed, inp_src, inn_src and pd_src.
.include benches/top_wire_loads.spice

* VDD ammeter, in the macro's pin alone
Vamm vdd_feed vdd_pin 0

* REF
Vref ref_src 0 {vref}
Rref ref_src ref 100

* BRIDGE, 5 kOhm
Rinp inp_src inp 2.5k
Rinn inn_src inn 2.5k

* POWER-DOWN PIN
Rpd pd_src pd 1k

* LOAD
Rload out 0 10meg
Cload out 0 10p


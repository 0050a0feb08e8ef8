* Standard bench conditions around the chopped macro. The deck places the macro, includes one view of the clock block
* and drives vdd_feed, inp_src, inn_src, pd_src, chop_src and div_src.
.include benches/top_wire_loads.spice
.include cells/leeshift_chop.spice

* VDD AMMETER, in the macro's pin alone
Vamm vdd_feed vdd_pin 0

* REF
Vref ref_src 0 {vref}
Rref ref_src ref 100

* BRIDGE, 5 kOhm
Rinp inp_src inp 2.5k
Rinn inn_src inn 2.5k

* CONTROL PINS
Rpd pd_src pd 1k
Rchop chop_src chop 1k
Rdiv div_src div 1k

* CLK: 13.56 MHz through 100 Ohm with 1 ns edges, rising edges at clk_delay + k periods
.param clk_period={1/13.56meg} clk_delay=0
Vclk clk_src 0 PULSE(0 {vdd} {clk_delay} 1n 1n {clk_period/2-1n} {clk_period})
Rclk clk_src clk 100

* LOADS
Rload out 0 10meg
Cload out 0 10p
Cphase phase 0 50f

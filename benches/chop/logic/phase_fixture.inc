* SUPPLY AND INPUTS: 1.8 V, CLK at 13.56 MHz, PD released at 0.5 us, CHOP high, DIV low
Vdd vdd 0 1.8
Vclk clk_src 0 PULSE(0 1.8 10n 1n 1n {0.5 / 13.56meg - 1n} {1 / 13.56meg})
Rclk clk_src clk 100
Vpd pd 0 PWL(0 1.8 0.5u 1.8 0.502u 0)
Vchop chop 0 1.8
Vdiv div 0 0

Xlogic vdd 0 clk pd chop div ph1 ph2 phase chop_clock
Cphase phase 0 50f

.control
tran 1n 18u
meas tran first_rise when v(phase)=0.9 rise=1
meas tran first_fall when v(phase)=0.9 fall=1
meas tran second_rise when v(phase)=0.9 rise=2
meas tran ph1_off when v(ph1)=0.9 fall=1
meas tran ph2_on when v(ph2)=0.9 rise=1
let first_cycles = (first_rise - 0.501u) * 13.56meg
let high_cycles = (first_fall - first_rise) * 13.56meg
let low_cycles = (second_rise - first_fall) * 13.56meg
let gap_cycles = (ph2_on - ph1_off) * 13.56meg
print first_cycles high_cycles low_cycles gap_cycles
rusage trantime tranpoints
.endc

.subckt chop_clock VDD VSS CLK PD CHOP DIV PH1 PH2 PHASE

* INPUTS, switching at half the supply
Ainputs [CLK PD CHOP DIV] [clk_d pd_d chop_d div_d] chop_clock_in
* 37 ps, about an input gate's delay
.model chop_clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=37p fall_delay=37p

* GATE NETLIST
Agates [clk_d pd_d chop_d div_d] [ph1_d ph2_d phase_d] chop_clock_gates
.model chop_clock_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/chop/chop_clock_cosim.vvp"] delay=0.2n

* OUTPUTS
* The bridges give 0 to 1 with 0.5 ns edges, and each B-source scales that by v(VDD, VSS), so the
* outputs follow the rippled supply. With 0.3 ns edges and the supply behind the emi bench's bias tee, Newton failed
* at PHASE edges at ss. They draw their charge from no pin, so this view shows no logic current.
Aoutputs [ph1_d ph2_d phase_d] [ph1_u ph2_u phase_u] chop_clock_out
.model chop_clock_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n
BPH1 ph1_drive VSS V = v(ph1_u) * v(VDD, VSS)
BPH2 ph2_drive VSS V = v(ph2_u) * v(VDD, VSS)
BPHASE phase_drive VSS V = v(phase_u) * v(VDD, VSS)

* About the output resistance of the kit's smallest flops; an ideal source straight onto a driver's gates
* stopped ngspice at some edges.
RPH1 ph1_drive PH1 1k
RPH2 ph2_drive PH2 1k
RPHASE phase_drive PHASE 1k

.ends chop_clock

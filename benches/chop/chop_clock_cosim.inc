.subckt chop_clock VDD VSS CLK PD CHOP DIV PH1 PH2 PHASE

* INPUTS, switching at half the supply
Ainputs [CLK PD CHOP DIV] [clk_d pd_d chop_d div_d] chop_clock_in
* 37 ps, about an input gate's delay
.model chop_clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=37p fall_delay=37p

* GATE NETLIST
Agates [clk_d pd_d chop_d div_d] [ph1_d ph2_d phase_d] chop_clock_gates
.model chop_clock_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/chop/chop_clock_cosim.vvp"] delay=0.2n

* OUTPUTS
* Each output is a two-inverter buffer of the kit's inv_1 sizes on the subcircuit's own VDD, driven by a bridge
* with 0.3 ns edges, so the outputs follow the rippled supply as the cells' own output stages do and draw their
* switching charge from VDD. The logic's other current is not in this view. Ideal sources scaled by v(VDD, VSS)
* stopped Newton at PHASE edges behind the emi bench's bias tee at ss.
Aoutputs [ph1_d ph2_d phase_d] [ph1_u ph2_u phase_u] chop_clock_out
.model chop_clock_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n
XP1A ph1_b ph1_u VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XN1A ph1_b ph1_u VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XP1B PH1 ph1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XN1B PH1 ph1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XP2A ph2_b ph2_u VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XN2A ph2_b ph2_u VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XP2B PH2 ph2_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XN2B PH2 ph2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XP3A phase_b phase_u VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XN3A phase_b phase_u VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XP3B PHASE phase_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XN3B PHASE phase_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82

.ends chop_clock

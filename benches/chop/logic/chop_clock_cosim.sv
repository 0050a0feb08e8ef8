// Co-simulation view of chop_clock's gate netlist for ngspice's d_cosim, with one input and one output vector.
`timescale 1ns / 1ns

module chop_clock_cosim (
    input  logic [3:0] inputs,  // CLK PD CHOP DIV, first d_cosim input in the top bit
    output logic [2:0] outputs  // PH1 PH2 PHASE
);

    chop_clock gates (
        .CLK(inputs[3]),
        .PD(inputs[2]),
        .CHOP(inputs[1]),
        .DIV(inputs[0]),
        .PH1(outputs[2]),
        .PH2(outputs[1]),
        .PHASE(outputs[0])
    );

endmodule

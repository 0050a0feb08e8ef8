// Pins of the leeshift instrumentation amplifier, a hard macro with no logic model, for integration.
(* blackbox *)
module leeshift (
    inout  wire VDD,    // 1.62 to 1.98 V
    inout  wire VSS,
    input  wire INP,    // bridge outputs, common mode near VDD/2
    input  wire INN,
    input  wire REF,    // output reference, 0.9 V
    output wire OUT,    // REF + 10 (INP - INN)
    input  wire PD      // power-down, active high
);
endmodule

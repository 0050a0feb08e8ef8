// Clock block of leeshift_chop: clock gate, synchronisers, divider and the registered chopper phases.
`timescale 1ns / 1ps

module chop_clock (
    input  logic CLK,
    input  logic PD,
    input  logic CHOP,
    input  logic DIV,
    output logic PH1,
    output logic PH2,
    output logic PHASE
);

    localparam logic [6:0] FIRST_HALF = 7'd95;  // 96 cycles from the release
    localparam logic [6:0] FAST_HALF = 7'd63;   // 64 cycles, DIV low
    localparam logic [6:0] SLOW_HALF = 7'd127;  // 128 cycles, DIV high

    logic gclk;
    logic awake;
    logic run_meta, run;
    logic chop_awake;
    logic chop_meta, chop_sync, chopping;
    logic div_meta, div_sync, div_slow;
    logic [6:0] count;
    logic phase_q, ph1_q, ph2_q;

    logic half_end, boundary;
    logic chopping_next, div_next;
    logic active;

    // CLOCK GATE
    assign awake = ~PD;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK(CLK),
        .GATE(awake),
        .GCLK(gclk)
    );

    // RESET SYNCHRONISER
    always_ff @(posedge gclk or negedge awake)
        if (!awake) begin
            run_meta <= 1'b0;
            run <= 1'b0;
        end else begin
            run_meta <= 1'b1;
            run <= run_meta;
        end

    // MODE SYNCHRONISERS
    // A low CHOP clears its synchroniser and the chopping register at once, so a
    // short low pulse is never missed and chopping resumes only at a boundary.
    assign chop_awake = CHOP & awake;

    always_ff @(posedge gclk or negedge chop_awake)
        if (!chop_awake) begin
            chop_meta <= 1'b0;
            chop_sync <= 1'b0;
            chopping <= 1'b0;
        end else begin
            chop_meta <= 1'b1;
            chop_sync <= chop_meta;
            chopping <= chopping_next;
        end

    always_ff @(posedge gclk or negedge awake)
        if (!awake) begin
            div_meta <= 1'b0;
            div_sync <= 1'b0;
            div_slow <= 1'b0;
        end else begin
            div_meta <= DIV;
            div_sync <= div_meta;
            div_slow <= div_next;
        end

    // NEXT-STATE DECODE
    // While the reset synchroniser runs, the modes load from the first
    // synchroniser flops, so they are valid at the release together with run.
    // A period boundary is the end of a PH1 half, where PHASE rises.
    assign half_end = count == 7'd0;
    assign boundary = half_end & ~phase_q;
    assign chopping_next = run ? chop_sync & (chopping | boundary) : chop_meta;
    assign div_next = run ? (boundary ? div_sync : div_slow) : div_meta;

    // DIVIDER AND PHASES
    // The count loads on both synchroniser cycles, so a flop that misses the first
    // load as PD releases it still holds the full first half at the release.
    always_ff @(posedge gclk or negedge awake)
        if (!awake) begin
            count <= 7'd0;
            phase_q <= 1'b0;
            ph1_q <= 1'b1;
            ph2_q <= 1'b0;
        end else if (!run) begin
            count <= FIRST_HALF;
            phase_q <= 1'b0;
            ph1_q <= 1'b1;
            ph2_q <= 1'b0;
        end else begin
            if (half_end)
                count <= div_next ? SLOW_HALF : FAST_HALF;
            else
                count <= count - 7'd1;
            phase_q <= chopping_next & (phase_q ^ half_end);
            ph1_q <= ~chopping_next | (~half_end & ~phase_q);
            ph2_q <= chopping_next & ~half_end & phase_q;
        end

    // OUTPUTS
    // CHOP itself takes part, so that CHOP low holds PH1 with no clock at all.
    assign active = chopping & CHOP;
    assign PH1 = ph1_q | ~active;
    assign PH2 = ph2_q & active;
    assign PHASE = phase_q & active;

endmodule

// Reset and power-on testbench of chop_clock: unknown outputs and the states it starts from.
`timescale 1ns / 1ps

module chop_clock_reset_tb;

    localparam realtime PERIOD = 73.746;  // 13.56 MHz
    localparam int STATES = 64;           // random power-on states with CHOP high
    localparam int MAX_REPORTS = 20;

    logic CLK;
    logic PD;
    logic CHOP;
    logic DIV;
    wire PH1, PH2, PHASE;

    logic running = 1'b0;

    int checks = 0;
    int failures = 0;
    int unknowns = 0;

    chop_clock dut (
        .CLK(CLK),
        .PD(PD),
        .CHOP(CHOP),
        .DIV(DIV),
        .PH1(PH1),
        .PH2(PH2),
        .PHASE(PHASE)
    );

    // REPORTING
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= MAX_REPORTS)
                $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    task automatic count_unknowns(input string where);
        checks++;
        if (!(known(PH1) && known(PH2) && known(PHASE))) begin
            unknowns++;
            if (unknowns <= MAX_REPORTS)
                $display("UNKNOWN at %0.3f ns: PH1=%b PH2=%b PHASE=%b (%s)", $realtime, PH1, PH2, PHASE, where);
        end
    endtask

    task automatic check_rest(input string where);
        count_unknowns(where);
        check(PH1 === 1'b1 && PH2 === 1'b0 && PHASE === 1'b0,
              $sformatf("%s: PH1=%b PH2=%b PHASE=%b where the rest state is 1 0 0", where, PH1, PH2, PHASE));
    endtask

    // CLOCK
    always #(PERIOD / 2) if (running) CLK = ~CLK;

    task automatic cycles(input int count);
        repeat (count) @(negedge CLK);
    endtask

    // RANDOM POWER-ON STATE
    // Each register of the RTL is written from here, as a power-on state would leave it.
    logic [31:0] bits;

    // Integer hash of the seed; the first value of $urandom(seed) has its low bits at zero in Icarus
    function automatic logic [31:0] mix(input logic [31:0] seed);
        logic [31:0] value;
        value = seed * 32'h9e3779b9;
        value = value ^ (value >> 16);
        value = value * 32'h85ebca6b;
        value = value ^ (value >> 13);
        value = value * 32'hc2b2ae35;
        return value ^ (value >> 16);
    endfunction

    task automatic scramble(input int unsigned seed);
        bits = mix(seed);
        dut.run_meta = bits[0];
        dut.run = bits[1];
        dut.chop_meta = bits[2];
        dut.chop_sync = bits[3];
        dut.chopping = bits[4];
        dut.div_meta = bits[5];
        dut.div_sync = bits[6];
        dut.div_slow = bits[7];
        dut.count = bits[14:8];
        dut.phase_q = bits[15];
        dut.ph1_q = bits[16];
        dut.ph2_q = bits[17];
    endtask

    // After the first CLK edge both pairs are never on together and nothing is unknown. The
    // first halves end where the random count does, and from the fourth PHASE edge on they are 64 cycles.
    task automatic from_random_state(input int unsigned seed);
        int last_edge;
        int phase_edges;
        logic previous;
        scramble(seed);
        last_edge = 0;
        phase_edges = 0;
        previous = PHASE;
        for (int edge_number = 1; edge_number <= 600; edge_number++) begin
            @(posedge CLK);
            #1;
            count_unknowns($sformatf("random state %0d", seed));
            check(!(PH1 === 1'b1 && PH2 === 1'b1), $sformatf("random state %0d: PH1 and PH2 on together after CLK edge %0d", seed, edge_number));
            if (edge_number > 1 && PHASE !== previous) begin
                phase_edges++;
                if (phase_edges > 3)
                    check(edge_number - last_edge == 64, $sformatf("random state %0d: a half of %0d cycles", seed, edge_number - last_edge));
                last_edge = edge_number;
            end
            previous = PHASE;
        end
        check(phase_edges >= 8, $sformatf("random state %0d: %0d PHASE edges in 600 cycles", seed, phase_edges));
    endtask

    initial begin
        // POWER-ON WITH PD LOW, CHOP LOW AND NO CLOCK
        CLK = 1'b0;
        PD = 1'b0;
        CHOP = 1'b0;
        DIV = 1'b0;
        #1;
        check_rest("power-on, no clock");
        #5000;
        check_rest("power-on, no clock, 5 us later");
        CLK = 1'b1;
        #5000;
        check_rest("power-on, CLK held high");
        CLK = 1'b0;

        // PD HIGH FOR TWO CLK CYCLES
        PD = 1'b1;
        #1;
        running = 1'b1;
        cycles(2);
        check_rest("PD high for two cycles");
        CHOP = 1'b1;
        cycles(2);
        check_rest("PD high, CHOP high");

        // AFTER THE RELEASE
        #(PERIOD / 4);
        PD = 1'b0;
        repeat (600) begin
            @(posedge CLK);
            #0.5;
            count_unknowns("after the release");
            @(negedge CLK);
            count_unknowns("after the release");
        end

        // RANDOM POWER-ON STATES WITH PD LOW AND CHOP HIGH
        for (int unsigned seed = 1; seed <= STATES; seed++) begin
            @(negedge CLK);
            #(PERIOD / 4);
            from_random_state(seed);
        end

        $display("SUMMARY checks=%0d failures=%0d unknowns=%0d", checks, failures, unknowns);
        $finish;
    end

    // WATCHDOG
    initial begin
        #20ms;
        check(0, "the stimulus did not finish");
        $display("SUMMARY checks=%0d failures=%0d unknowns=%0d", checks, failures, unknowns);
        $finish;
    end

endmodule

// Self-checking testbench of chop_clock, driven and observed on its ports.
`timescale 1ns / 1ps

module chop_clock_tb;

    localparam realtime PERIOD = 73.746;  // 13.56 MHz
    localparam int FIRST_EDGE = 98;       // two synchroniser cycles and the 96-cycle first half
    localparam int MAX_EDGES = 1 << 16;
    localparam int MAX_REPORTS = 20;

    logic CLK = 1'b0;
    logic PD;
    logic CHOP = 1'b1;
    logic DIV = 1'b0;
    wire PH1, PH2, PHASE;

    logic running = 1'b0;
    logic stopped = 1'b0;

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

    task automatic check_known(input string where);
        checks++;
        if (!(known(PH1) && known(PH2) && known(PHASE))) begin
            unknowns++;
            if (unknowns <= MAX_REPORTS)
                $display("UNKNOWN at %0.3f ns: PH1=%b PH2=%b PHASE=%b (%s)", $realtime, PH1, PH2, PHASE, where);
        end
    endtask

    task automatic check_rest(input string where);
        check(PH1 === 1'b1 && PH2 === 1'b0 && PHASE === 1'b0,
              $sformatf("%s: PH1=%b PH2=%b PHASE=%b where the rest state is 1 0 0", where, PH1, PH2, PHASE));
    endtask

    // CLOCK
    always #(PERIOD / 2) if (running) CLK = ~CLK;

    // NEVER BOTH ON
    // A change is judged 1 ps later, once every output of that instant has settled.
    always @(PH1 or PH2) begin
        #0.001;
        check(!(PH1 === 1'b1 && PH2 === 1'b1), "PH1 and PH2 on together");
    end

    // NOTHING MOVES WHILE THE CLOCK IS STOPPED, except through a fall of CHOP or a rise of PD
    always @(PH1 or PH2 or PHASE)
        if (stopped && CHOP === 1'b1 && PD === 1'b0)
            check(0, "an output moved with the clock stopped");

    // CLOCK GATE
    always @(posedge CLK) begin
        #0.01;
        if (PD === 1'b1)
            check(dut.gclk === 1'b0, "the gated clock rose while PD was high");
    end

    // EDGE COUNT AND MODE HISTORY
    int edge_count = 0;                // CLK rising edges since PD last fell
    logic div_at[0:MAX_EDGES - 1];     // DIV at each of those edges
    logic div_fixed = 1'b1;            // DIV unchanged since PD last fell
    logic release_div = 1'b0;
    logic chop_low_seen = 1'b0;        // CHOP was low after the last edge that saw it high
    int chop_rise_edge = 0;            // first edge that saw CHOP high again

    always @(posedge CLK)
        if (PD === 1'b0) begin
            edge_count++;
            if (edge_count < MAX_EDGES)
                div_at[edge_count] = DIV;
            else
                check(0, "release longer than the edge history");
            if (CHOP === 1'b1 && chop_low_seen) begin
                chop_rise_edge = edge_count;
                chop_low_seen = 1'b0;
            end
        end

    always @(DIV)
        if (PD === 1'b0)
            div_fixed = 1'b0;

    // EXPECTATIONS
    logic first_pending = 1'b0;        // the release's first PHASE edge is due
    logic resume_pending = 1'b0;       // chopping must resume at the next boundary
    logic disturbed = 1'b0;            // CHOP fell since the last sample
    logic previous_phase = 1'b0;
    int last_edge = 0;                 // edge of the last PHASE edge of an unbroken run, 0 if none
    int last_rise = 0;
    int high_length = 0;
    int fast_high = 0, fast_low = 0, slow_high = 0, slow_low = 0;
    int first_edges = 0, resumes = 0, gaps = 0, chop_falls = 0, pd_rises = 0;

    function automatic int next_boundary(input int from);
        int length;
        int boundary;
        length = release_div ? 128 : 64;
        boundary = FIRST_EDGE;
        while (boundary < from)
            boundary += length;
        return boundary;
    endfunction

    task automatic phase_edge(input int n, input bit rise);
        int expected;
        if (first_pending) begin
            check(rise, "the first PHASE edge after the release is a fall");
            check(n == FIRST_EDGE, $sformatf("first PHASE edge at CLK edge %0d after PD fell, expected %0d", n, FIRST_EDGE));
            first_pending = 1'b0;
            first_edges++;
        end else if (resume_pending) begin
            check(rise, "chopping resumed with a fall of PHASE");
            check(div_fixed, "DIV changed since the release, so the boundaries are not known");
            expected = next_boundary(chop_rise_edge + 2);
            check(n == expected, $sformatf("chopping resumed at CLK edge %0d, expected the boundary at %0d", n, expected));
            resume_pending = 1'b0;
            resumes++;
        end else if (last_edge > 0) begin
            if (!rise) begin
                expected = div_at[last_rise - 2] ? 128 : 64;
                check(n - last_edge == expected, $sformatf("PHASE high for %0d cycles, expected %0d", n - last_edge, expected));
                high_length = n - last_edge;
                if (expected == 128) slow_high++;
                else fast_high++;
            end else begin
                check(n - last_edge == high_length,
                      $sformatf("PHASE low for %0d cycles after a high half of %0d", n - last_edge, high_length));
                if (high_length == 128) slow_low++;
                else fast_low++;
            end
        end else
            check(0, "a PHASE edge while chopping was not expected");
        last_edge = n;
        if (rise)
            last_rise = n;
    endtask

    // SAMPLES, mid-cycle at every falling edge of CLK
    always @(negedge CLK) begin
        check_known("sample");
        if (PD === 1'b1)
            check_rest("PD high");
        else if (CHOP !== 1'b1)
            check_rest("CHOP low");
        else if (PHASE !== previous_phase && !disturbed) begin
            check(PH1 === 1'b0 && PH2 === 1'b0,
                  $sformatf("PH1=%b PH2=%b in the first cycle after a PHASE edge, where both are off", PH1, PH2));
            gaps++;
            phase_edge(edge_count, PHASE === 1'b1);
        end else
            check(known(PHASE) && PH1 === ~PHASE && PH2 === PHASE,
                  $sformatf("PH1=%b PH2=%b with PHASE=%b", PH1, PH2, PHASE));
        disturbed = 1'b0;
        previous_phase = PHASE;
    end

    // ASYNCHRONOUS EVENTS
    always @(negedge PD) begin
        edge_count = 0;
        div_fixed = 1'b1;
        release_div = DIV;
        chop_low_seen = CHOP !== 1'b1;
        first_pending = CHOP === 1'b1;
        resume_pending = CHOP !== 1'b1;
        last_edge = 0;
        previous_phase = PHASE;
    end

    always @(posedge PD) begin
        first_pending = 1'b0;
        resume_pending = 1'b0;
        last_edge = 0;
        #2;
        check_rest("2 ns after PD rose");
        pd_rises++;
    end

    always @(negedge CHOP) begin
        disturbed = 1'b1;
        chop_low_seen = 1'b1;
        first_pending = 1'b0;
        resume_pending = PD === 1'b0;
        last_edge = 0;
        #2;
        check_rest("2 ns after CHOP fell");
        chop_falls++;
    end

    // STIMULUS
    task automatic cycles(input int count);
        repeat (count) @(negedge CLK);
    endtask

    // Returns a quarter period after the falling edge that follows a PHASE rise and count more cycles.
    task automatic into_ph2_half(input int count);
        @(posedge PHASE);
        cycles(count + 1);
        #(PERIOD / 4);
    endtask

    task automatic stop_clock();
        @(negedge CLK);
        running = 1'b0;
        #1;
        stopped = 1'b1;
    endtask

    task automatic start_clock();
        stopped = 1'b0;
        running = 1'b1;
    endtask

    // PD is driven 1 ps in, so that its rise is an event that resets the RTL's registers
    initial begin
        #0.001;
        PD = 1'b1;
        running = 1'b1;
        cycles(4);

        // RELEASE AT DIV LOW, PD FALLING WHILE CLK IS HIGH
        @(posedge CLK);
        #(PERIOD / 4);
        PD = 1'b0;
        cycles(FIRST_EDGE + 24 * 64);

        // DIV HIGH, THEN LOW, EACH CHANGED INSIDE A HALF
        into_ph2_half(20);
        DIV = 1'b1;
        cycles(10 * 256);
        into_ph2_half(90);
        DIV = 1'b0;
        cycles(8 * 128);

        // PD HIGH INSIDE A PH2 HALF, CLOCK RUNNING
        into_ph2_half(10);
        PD = 1'b1;
        cycles(20);

        // RELEASE AT DIV HIGH, PD FALLING WHILE CLK IS LOW
        DIV = 1'b1;
        @(negedge CLK);
        #(PERIOD / 4);
        PD = 1'b0;
        cycles(FIRST_EDGE + 8 * 256);

        // CHOP LOW INSIDE A PH2 HALF, THEN HIGH INSIDE A HALF
        into_ph2_half(30);
        CHOP = 1'b0;
        cycles(300);
        #(PERIOD / 4);
        CHOP = 1'b1;
        cycles(4 * 256 + 300);

        // A 10 NS LOW PULSE OF CHOP BETWEEN TWO CLK EDGES
        into_ph2_half(40);
        CHOP = 1'b0;
        #10;
        CHOP = 1'b1;
        cycles(4 * 256 + 300);

        // CHOP LOW, THEN HIGH, WITH THE CLOCK STOPPED
        into_ph2_half(50);
        stop_clock();
        #1000;
        CHOP = 1'b0;
        #5000;
        CHOP = 1'b1;
        #5000;
        check_rest("CHOP high again with the clock stopped");
        start_clock();
        cycles(4 * 256 + 300);

        // PD HIGH WITH THE CLOCK STOPPED, THEN A RELEASE WITH CHOP LOW
        into_ph2_half(60);
        stop_clock();
        #1000;
        PD = 1'b1;
        #2000;
        check_rest("PD high with the clock stopped");
        start_clock();
        cycles(20);
        CHOP = 1'b0;
        DIV = 1'b0;
        cycles(2);
        #(PERIOD / 4);
        PD = 1'b0;
        cycles(300);
        #(PERIOD / 4);
        CHOP = 1'b1;
        cycles(300 + 8 * 128);

        // DIV CHANGED INSIDE THE FIRST HALF
        PD = 1'b1;
        cycles(4);
        #(PERIOD / 4);
        PD = 1'b0;
        cycles(50);
        #(PERIOD / 4);
        DIV = 1'b1;
        cycles(FIRST_EDGE + 4 * 256);

        // COVERAGE
        check(fast_high >= 20 && fast_low >= 20, $sformatf("only %0d high and %0d low halves at 64 cycles", fast_high, fast_low));
        check(slow_high >= 20 && slow_low >= 20, $sformatf("only %0d high and %0d low halves at 128 cycles", slow_high, slow_low));
        check(first_edges == 3, $sformatf("%0d releases with CHOP high checked, expected 3", first_edges));
        check(resumes == 4, $sformatf("%0d resumptions of chopping checked, expected 4", resumes));
        check(chop_falls == 4 && pd_rises == 4, $sformatf("%0d falls of CHOP and %0d rises of PD checked", chop_falls, pd_rises));
        $display("halves: %0d and %0d at 64 cycles, %0d and %0d at 128 (high, low); %0d gaps, %0d releases, %0d resumptions",
                 fast_high, fast_low, slow_high, slow_low, gaps, first_edges, resumes);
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

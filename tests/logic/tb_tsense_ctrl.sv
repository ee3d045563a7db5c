// ============================================================================
// tb_tsense_ctrl.sv  self-checking bench of the conversion logic
// ============================================================================
`timescale 1ns/1ps

module tb_tsense_ctrl;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b1;
    logic       start = 1'b0;
    logic       fine = 1'b0;
    logic [4:0] trim = 5'd0;
    logic [7:0] offset = 8'd0;
    logic       cmp = 1'b0;
    logic [7:0] code;
    logic       done, busy;
    logic       phase_rst, phase_smpe, phase_smp, phase_amp, phase_rrst;
    logic       phase_p1, phase_p2, phase_cm1, phase_cm2, phase_pre, range_fine;
    logic [4:0] centre;

    int failures = 0;
    int checks = 0;
    int trip_at = -1;
    int decisions = 0;
    realtime busy_rise = 0;
    realtime start_edge = 0;
    logic [8:1] cm1_cycles, p1_cycles, cm1_first, p1_first;
    bit         have_first = 0;
    bit         aborted_watch = 0;

    tsense_ctrl dut (.*);

    always #500 clk = ~clk;

    // Comparator: decision n of the ramp is made at its falling edge
    always @(negedge clk) begin
        if (phase_rrst)
            decisions <= 0;
        else begin
            if (trip_at >= 0 && decisions >= trip_at)
                cmp <= 1'b1;
            decisions <= decisions + 1;
        end
    end

    always @(posedge phase_rrst) cmp <= 1'b0;

    always @(posedge busy) busy_rise = $realtime;

    task automatic expect_equal(input string what, input int seen, input int wanted);
        checks++;
        if (seen !== wanted) begin
            failures++;
            $display("FAIL %s: %0d, expected %0d", what, seen, wanted);
        end
    endtask

    task automatic expect_known(input string when);
        checks++;
        // Icarus 13's $isunknown once flagged a fully known vector here; a reduction XOR is x
        // exactly when a bit is x or z.
        if ((^{code, done, busy, phase_rst, phase_smpe, phase_smp, phase_amp, phase_rrst,
               phase_p1, phase_p2, phase_cm1, phase_cm2, phase_pre, range_fine, centre}) === 1'bx) begin
            failures++;
            $display("FAIL unknown output %s: code %b done %b busy %b phases %b%b%b%b%b%b%b%b%b%b range %b centre %b", when, code, done, busy,
                     phase_rst, phase_smpe, phase_smp, phase_amp, phase_rrst, phase_p1, phase_p2, phase_cm1, phase_cm2, phase_pre, range_fine, centre);
        end
    endtask

    task automatic convert(input int trip, input logic signed [7:0] add, input logic range, input logic [4:0] centring);
        trip_at = trip;
        offset = add;
        fine = range;
        trim = centring;
        @(negedge clk);
        pulse_start();
        wait (done === 1'b1);
        // The conversion begins on the edge that ends a refresh pattern: at
        // most three edges after the start is taken
        checks++;
        if (busy_rise - start_edge > 3000.0 || busy_rise < start_edge) begin
            failures++;
            $display("FAIL start taken at %0t began at %0t", start_edge, busy_rise);
        end
        // The conversion ends on the edge after the trip is registered: 20 + count cycles,
        // or 275 when the comparator never trips
        expect_equal($sformatf("cycles to done, trip at %0d", trip), int'(($realtime - busy_rise) / 1000.0),
                     trip >= 0 && trip < 256 ? 20 + trip : 275);
        @(negedge clk);
    endtask

    task automatic convert_and_expect(input string what, input int trip, input logic signed [7:0] add,
                                      input logic range, input logic [4:0] centring, input int wanted);
        convert(trip, add, range, centring);
        expect_equal(what, code, wanted);
    endtask

    // One-clock start pulse from a falling edge, sampled on the next rising edge
    task automatic pulse_start;
        start = 1'b1;
        start_edge = $realtime + 500;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic start_at_pattern(input logic [1:0] value);
        do @(negedge clk); while (dut.pattern !== value);
        pulse_start();
    endtask

    task automatic wait_for_last_cycle(input int trip);
        trip_at = trip;
        @(negedge clk);
        pulse_start();
        wait (busy === 1'b1 && dut.finish === 1'b1);
        @(negedge clk);
    endtask

    initial begin
        // Reset: no unknown output
        repeat (3) @(negedge clk);
        expect_known("in reset");
        rst_n = 1'b1;
        repeat (8) @(negedge clk);
        expect_known("after reset");

        // In range, with offsets of both signs
        convert(100, 8'sd0, 1'b0, 5'd9);
        expect_equal("code, count 100", code, 100);
        expect_equal("wide range ignores centring", centre, 0);
        convert(100, 8'sd5, 1'b0, 5'd0);
        expect_equal("code, count 100 offset +5", code, 105);
        convert(100, -8'sd3, 1'b1, 5'd21);
        expect_equal("code, count 100 offset -3", code, 97);
        expect_equal("fine centring registered", centre, 21);

        // Clamps and range flags
        convert(2, -8'sd10, 1'b0, 5'd0);
        expect_equal("clamped to 1", code, 1);
        convert(250, 8'sd20, 1'b0, 5'd0);
        expect_equal("clamped to 254", code, 254);
        convert(0, 8'sd7, 1'b0, 5'd0);
        expect_equal("under range with offset +7", code, 0);
        convert(-1, -8'sd9, 1'b0, 5'd0);
        expect_equal("over range with offset -9", code, 255);
        convert(255, 8'sd0, 1'b0, 5'd0);
        expect_equal("last decision trips", code, 254);

        // Ends of the count, offsets of both signs
        convert_and_expect("count 0, offset -4", 0, -8'sd4, 1'b0, 5'd0, 0);
        convert_and_expect("count 1, offset +4", 1, 8'sd4, 1'b0, 5'd0, 5);
        convert_and_expect("count 1, offset -4", 1, -8'sd4, 1'b0, 5'd0, 1);
        convert_and_expect("count 254, offset -2", 254, -8'sd2, 1'b0, 5'd0, 252);
        convert_and_expect("count 254, offset +2", 254, 8'sd2, 1'b0, 5'd0, 254);
        convert_and_expect("count 255, offset -6", 255, -8'sd6, 1'b1, 5'd3, 249);
        convert_and_expect("no trip, offset +6", -1, 8'sd6, 1'b0, 5'd0, 255);

        // Start held across the ending edge is ignored
        offset = 8'd0;
        wait_for_last_cycle(12);
        expect_equal("last cycle: done not yet", done, 0);
        pulse_start();
        expect_equal("start on the ending edge: idle", busy, 0);
        expect_equal("start on the ending edge: code kept", code, 12);
        repeat (2) @(negedge clk);
        expect_equal("start on the ending edge: no second conversion", busy, 0);

        // Reset in the ending cycle
        wait_for_last_cycle(-1);
        rst_n = 1'b0;
        #1;
        expect_equal("reset in the last cycle clears done", done, 0);
        expect_equal("reset in the last cycle clears the code", code, 0);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        expect_known("after a reset in the last cycle");
        convert(77, 8'sd0, 1'b0, 5'd0);
        expect_equal("code after a reset in the last cycle", code, 77);

        // Start while busy is ignored
        trip_at = 60;
        offset = 8'd0;
        @(negedge clk);
        pulse_start();
        repeat (40) @(negedge clk);
        pulse_start();
        repeat (3) @(negedge clk);
        expect_equal("still in the first sample-to-ramp sequence", phase_rrst, 0);
        wait (done === 1'b1);
        expect_equal("code after a start while busy", code, 60);

        // Reset in mid-conversion
        trip_at = 30;
        @(negedge clk);
        pulse_start();
        repeat (25) @(negedge clk);
        rst_n = 1'b0;
        #1;
        expect_equal("reset clears busy", busy, 0);
        expect_equal("reset clears done", done, 0);
        expect_equal("reset shorts Cf", phase_rst, 1);
        expect_equal("reset holds the ramp", phase_rrst, 1);
        expect_equal("reset ends amplify", phase_amp, 0);
        expect_equal("reset precharges the plates", phase_pre, 1);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        convert(40, 8'sd0, 1'b0, 5'd0);
        expect_equal("code after a reset in mid-conversion", code, 40);

        // Start taken at each pattern value: cycle 0 on pattern 0, 0 to 3 clocks later
        trip_at = 10;
        for (int at = 0; at < 4; at++) begin
            start_at_pattern(2'(at));
            wait (busy === 1'b1);
            expect_equal($sformatf("pattern at cycle 0, taken at pattern %0d", at), dut.pattern, 0);
            expect_equal($sformatf("clocks to cycle 0, taken at pattern %0d", at),
                         int'((busy_rise - start_edge) / 1000.0), (3 - at) % 4);
            wait (done === 1'b1);
            @(negedge clk);
        end

        // Start while pending, inputs changed before cycle 0
        fine = 1'b1;
        trim = 5'd5;
        offset = 8'sd2;
        start_at_pattern(2'd0);
        trim = 5'd9;
        offset = 8'sd7;
        pulse_start();
        expect_equal("done low from the taking edge", done, 0);
        wait (done === 1'b1);
        expect_equal("centring from the taking edge", centre, 5);
        expect_equal("offset from the taking edge", code, 12);
        fine = 1'b0;
        trim = 5'd0;
        offset = 8'd0;

        // en falling while pending: no conversion, done stays low
        start_at_pattern(2'd0);
        en = 1'b0;
        repeat (6) @(negedge clk);
        expect_equal("en low while pending: no conversion", busy, 0);
        expect_equal("en low while pending: done stays low", done, 0);
        // en rises between edges: the reference phases wait for the pattern
        @(posedge clk);
        #100 en = 1'b1;
        repeat (2) begin
            @(negedge clk);
            #250 expect_equal("en back: no ramp reference phase before the pattern", {phase_p1, phase_p2}, 0);
        end
        @(negedge clk);
        #250 expect_equal("en back: p2 first, at the third falling edge", {phase_p1, phase_p2}, 1);
        repeat (5) @(negedge clk);
        expect_equal("en back: still idle", busy, 0);

        // en falling in mid-conversion: aborted, no done
        convert(21, 8'sd0, 1'b0, 5'd0);
        trip_at = 150;
        @(negedge clk);
        pulse_start();
        expect_equal("abort: done low from the taking edge", done, 0);
        repeat (60) @(negedge clk);
        expect_equal("abort: in the ramp as en falls", phase_rrst, 0);
        en = 1'b0;
        @(negedge clk);
        #1;
        expect_equal("abort: busy cleared", busy, 0);
        expect_equal("abort: done low", done, 0);
        expect_equal("abort: phases at reset",
                     {phase_rst, phase_smpe, phase_smp, phase_amp, phase_rrst, phase_p1, phase_p2, phase_cm1, phase_cm2, phase_pre},
                     10'b1000100001);
        aborted_watch = 1'b1;
        repeat (300) @(negedge clk);
        aborted_watch = 1'b0;
        expect_equal("abort: still idle", busy, 0);
        expect_equal("abort: code of the last conversion kept", code, 21);
        expect_known("after an abort");
        en = 1'b1;
        repeat (4) @(negedge clk);
        convert_and_expect("code after an abort", 44, 8'sd0, 1'b0, 5'd0, 44);

        // en falling on the ending edge: aborted, no done
        wait_for_last_cycle(12);
        en = 1'b0;
        @(negedge clk);
        expect_equal("abort on the ending edge: busy cleared", busy, 0);
        expect_equal("abort on the ending edge: no done", done, 0);
        repeat (4) @(negedge clk);
        expect_equal("abort on the ending edge: still no done", done, 0);
        en = 1'b1;
        repeat (4) @(negedge clk);

        // en falling while idle keeps a done and its code
        convert(66, 8'sd0, 1'b0, 5'd0);
        en = 1'b0;
        repeat (6) @(negedge clk);
        expect_equal("en low while idle: done kept", done, 1);
        expect_equal("en low while idle: code kept", code, 66);
        en = 1'b1;
        repeat (4) @(negedge clk);

        // Reset while pending
        start_at_pattern(2'd0);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (6) @(negedge clk);
        expect_equal("reset while pending: no conversion", busy, 0);
        expect_known("after a reset while pending");
        convert(33, 8'sd0, 1'b0, 5'd0);
        expect_equal("code after a reset while pending", code, 33);

        // Start held high: conversions back to back, each on pattern 0
        trip_at = 5;
        start = 1'b1;
        repeat (2) begin
            @(posedge busy);
            #1 expect_equal("held start: pattern at cycle 0", dut.pattern, 0);
            wait (done === 1'b1);
        end
        start = 1'b0;
        repeat (8) @(negedge clk);

        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

    // After an abort, with en held low
    always @(negedge clk) begin
        if (aborted_watch) begin
            checks++;
            if (done !== 1'b0 || busy !== 1'b0 || phase_rrst !== 1'b1 || phase_amp !== 1'b0 || phase_smp !== 1'b0) begin
                failures++;
                $display("FAIL after an abort at %0t: done %b busy %b rrst %b amp %b smp %b", $time, done, busy, phase_rrst, phase_amp, phase_smp);
            end
        end
    end

    // Ramp reference phases: never together, and moved at falling edges only
    logic p1_sample = 1'b0;
    bit   en_at_rise = 1'b0;

    always @(posedge clk) begin
        logic p1_before, p2_before;
        en_at_rise = en;
        p1_before = phase_p1;
        p2_before = phase_p2;
        #250;
        checks++;
        if (rst_n && (phase_p1 !== p1_before || phase_p2 !== p2_before)) begin
            failures++;
            $display("FAIL ramp reference phase moved at a rising edge at %0t: p1 %b p2 %b", $time, phase_p1, phase_p2);
        end
        if (phase_p1 && phase_p2) begin
            failures++;
            $display("FAIL p1 and p2 together at %0t", $time);
        end
        p1_sample = phase_p1;
    end

    // Phase order in every conversion
    int cycle = -1;
    always @(posedge clk) begin
        if (busy && cycle >= 0)
            cycle <= cycle + 1;
        else if (busy)
            cycle <= 1;
        else
            cycle <= -1;
    end

    // The plates wait at vref only while no sampling, amplify or ramp runs.
    always @(negedge clk) begin
        if (!busy) begin
            checks++;
            if (phase_pre !== 1'b1) begin
                failures++;
                $display("FAIL no plate precharge while idle at %0t", $time);
            end
        end
        if (phase_pre && (phase_smpe || phase_smp || phase_amp)) begin
            failures++;
            $display("FAIL plate precharge with smpe %b smp %b amp %b at %0t", phase_smpe, phase_smp, phase_amp, $time);
        end
    end

    always @(negedge clk) begin
        if (busy && cycle >= 1) begin
            checks++;
            if (phase_smpe !== (cycle >= 1 && cycle <= 8) || phase_amp !== (cycle >= 10)
                || phase_rrst !== (cycle < 18) || phase_rst !== (cycle <= 8)) begin
                failures++;
                $display("FAIL phases at cycle %0d: smpe %b amp %b rrst %b rst %b", cycle, phase_smpe, phase_amp, phase_rrst, phase_rst);
            end
            if (phase_smp && phase_amp) begin
                failures++;
                $display("FAIL sample and amplify overlap at cycle %0d", cycle);
            end
            if (phase_pre !== 1'b0) begin
                failures++;
                $display("FAIL plate precharge at cycle %0d", cycle);
            end
            #250;
            if (en_at_rise && rst_n && (phase_p1 !== (cycle % 4 == 0) || phase_p2 !== (cycle % 4 == 2))) begin
                failures++;
                $display("FAIL ramp reference phases after the falling edge of cycle %0d: p1 %b p2 %b", cycle, phase_p1, phase_p2);
            end
            if ((phase_cm1 || phase_cm2) && cycle > 8) begin
                failures++;
                $display("FAIL CMFB refresh at cycle %0d", cycle);
            end
            // The refresh and ramp-reference phases stand at the same cycles
            // of every conversion
            if (cycle <= 8) begin
                cm1_cycles[cycle] = phase_cm1;
                p1_cycles[cycle]  = p1_sample;
            end
            if (cycle == 9) begin
                if (!have_first) begin
                    cm1_first  = cm1_cycles;
                    p1_first   = p1_cycles;
                    have_first = 1;
                end else if (cm1_cycles !== cm1_first || p1_cycles !== p1_first) begin
                    failures++;
                    $display("FAIL pattern phases moved: cm1 %b p1 %b against %b %b", cm1_cycles, p1_cycles, cm1_first, p1_first);
                end
            end
        end
    end

endmodule

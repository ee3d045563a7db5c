// ============================================================================
// logic_bench.sv  self-checking bench of the logic around the channel model
// ============================================================================
`timescale 1ns/1ps

module logic_bench;

    import channel_equations::*;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       start = 1'b0;
    logic       fine = 1'b0;
    logic [4:0] trim = '0;
    logic [7:0] offset = '0;
    real        difference = 0.0;
    logic [7:0] code;
    logic       done, busy;

    channel_model channel (.*);

    always #500 clk = ~clk;

    int failures = 0;
    int checks   = 0;

    // ------------------------------------------------------------------------
    // Sensor law and code rules
    // ------------------------------------------------------------------------
    // vptat - vctat of the bench: 187.6 mV at 37 C and 1.64 mV/C, a straight
    // line close to the pair at tt. The parameter file is a fixed set for the
    // logic (tests/cases/logic_bench_parameters.txt), not a corner's figures.
    localparam real DIFFERENCE_37C = 0.1876;
    localparam real SLOPE_V_C      = 1.64e-3;

    function automatic real sensor(input real celsius);
        return DIFFERENCE_37C + SLOPE_V_C * (celsius - 37.0);
    endfunction

    function automatic int expected_count(input real celsius, input bit range, input int centring);
        return decisions_below(held(sensor(celsius), range, centring));
    endfunction

    function automatic int expected_code(input int count, input int add);
        int sum;
        if (count == 0)
            return 0;
        if (count == DECISIONS)
            return 255;
        sum = count + add;
        if (sum < 1)
            return 1;
        if (sum > 254)
            return 254;
        return sum;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic expect_equal(input string what, input int seen, input int wanted);
        checks++;
        if (seen !== wanted) begin
            failures++;
            $display("FAIL %s: %0d, expected %0d", what, seen, wanted);
        end
    endtask

    function automatic logic [9:0] phases;
        return {channel.control.phase_rst, channel.control.phase_smpe, channel.control.phase_smp,
                channel.control.phase_amp, channel.control.phase_rrst, channel.control.phase_p1,
                channel.control.phase_p2, channel.control.phase_cm1, channel.control.phase_cm2,
                channel.control.phase_pre};
    endfunction

    // rst, rrst and pre high, every other phase low
    localparam logic [9:0] PHASES_AT_RESET = 10'b1000100001;

    task automatic expect_at_reset(input string what);
        expect_equal({what, ": busy"}, busy, 0);
        expect_equal({what, ": done"}, done, 0);
        checks++;
        if (phases() !== PHASES_AT_RESET) begin
            failures++;
            $display("FAIL %s: phases %b, expected %b", what, phases(), PHASES_AT_RESET);
        end
    endtask

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------
    // Every conversion starts on the edge that ends a refresh pattern.
    logic [1:0] pattern_seen;
    int         busy_cycles = 0;
    int         done_rises  = 0;
    bit         no_done     = 1'b0;

    always @(negedge clk) pattern_seen = channel.control.pattern;

    always @(posedge busy) begin
        expect_equal("pattern in the cycle before busy", pattern_seen, 3);
        busy_cycles = 0;
    end

    always @(posedge clk) if (busy) busy_cycles++;

    always @(posedge done) done_rises++;

    // With no_done set, a case expects no conversion to end.
    always @(negedge clk)
        if (no_done) begin
            checks++;
            if (done !== 1'b0 || busy !== 1'b0) begin
                failures++;
                $display("FAIL done %b busy %b at %0t, where no conversion may run", done, busy, $time);
            end
        end

    // ------------------------------------------------------------------------
    // Conversions
    // ------------------------------------------------------------------------
    task automatic set_inputs(input real celsius, input bit range, input int centring, input int add);
        fine = range;
        trim = centring[4:0];
        offset = add[7:0];
        difference = sensor(celsius);
    endtask

    // One-clock start pulse, from a falling edge to the next
    task automatic pulse_start;
        start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // 300 cycles bound every wait: a conversion ends within 279 of its start.
    task automatic wait_for_done(input string what);
        int cycles;
        cycles = 0;
        while (done !== 1'b1 && cycles < 300) begin
            @(negedge clk);
            cycles++;
        end
        expect_equal({what, ": done"}, done, 1);
    endtask

    task automatic convert(input string what, input real celsius, input bit range, input int centring, input int add);
        int count;
        int rises;
        count = expected_count(celsius, range, centring);
        @(negedge clk);
        set_inputs(celsius, range, centring, add);
        rises = done_rises;
        pulse_start();
        expect_equal({what, ": done low from the taking edge"}, done, 0);
        wait_for_done(what);
        expect_equal({what, ": count"}, channel.control.count, count);
        expect_equal({what, ": code"}, code, expected_code(count, add));
        expect_equal({what, ": cycles"}, busy_cycles, count < DECISIONS ? 20 + count : 275);
        expect_equal({what, ": one done"}, done_rises - rises, 1);
        @(negedge clk);
    endtask

    task automatic start_at_pattern(input logic [1:0] value);
        int cycles;
        cycles = 0;
        do begin
            @(negedge clk);
            cycles++;
        end while (channel.control.pattern !== value && cycles < 8);
        pulse_start();
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin : cases
        string parameters;
        int    count;
        int    rises;
        int    cycles;
        int    wide_27c;

        if (!$value$plusargs("parameters=%s", parameters))
            $fatal(1, "usage: vvp logic_bench.vvp +parameters=FILE");
        load(parameters);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        en = 1'b1;
        repeat (50) @(negedge clk);

        // Wide range, -40 to 125 C
        for (int celsius = -40; celsius <= 125; celsius += 15)
            convert($sformatf("wide %0d C", celsius), celsius, 1'b0, 0, 0);
        convert("wide 27 C", 27.0, 1'b0, 0, 0);
        convert("wide 37 C", 37.0, 1'b0, 0, 0);

        // Fine range at each centring code of the parameter set
        for (int celsius = 30; celsius <= 45; celsius += 3)
            convert($sformatf("fine %0d C, centring 15", celsius), celsius, 1'b1, 15, 0);
        convert("fine 10 C, centring 0", 10.0, 1'b1, 0, 0);
        convert("fine 25 C, centring 9", 25.0, 1'b1, 9, 0);
        convert("fine 45 C, centring 22", 45.0, 1'b1, 22, 0);
        convert("fine 60 C, centring 31", 60.0, 1'b1, 31, 0);

        // Under and over range, with and against an offset
        convert("wide -100 C, under range", -100.0, 1'b0, 0, 0);
        convert("wide -100 C, under range, offset +7", -100.0, 1'b0, 0, 7);
        convert("wide 200 C, over range", 200.0, 1'b0, 0, 0);
        convert("wide 200 C, over range, offset -9", 200.0, 1'b0, 0, -9);
        convert("fine 20 C, under range", 20.0, 1'b1, 15, 0);
        convert("fine 60 C, over range", 60.0, 1'b1, 15, 0);
        expect_equal("under and over range cases give 0 and 255",
                     expected_count(-100.0, 1'b0, 0) == 0 && expected_count(200.0, 1'b0, 0) == DECISIONS
                     && expected_count(20.0, 1'b1, 15) == 0 && expected_count(60.0, 1'b1, 15) == DECISIONS, 1);

        // Offsets of both signs, and the clamps to 1 and 254
        convert("wide 27 C, offset +5", 27.0, 1'b0, 0, 5);
        convert("wide 27 C, offset -3", 27.0, 1'b0, 0, -3);
        convert("wide 27 C, offset +127", 27.0, 1'b0, 0, 127);
        convert("wide 27 C, offset -128", 27.0, 1'b0, 0, -128);
        convert("wide -40 C, offset -100", -40.0, 1'b0, 0, -100);
        convert("wide 125 C, offset +60", 125.0, 1'b0, 0, 60);
        convert("fine 37 C, offset -20", 37.0, 1'b1, 15, -20);
        convert("fine 37 C, offset +20", 37.0, 1'b1, 15, 20);

        // Start while busy: ignored, with its offset
        count = expected_count(27.0, 1'b0, 0);
        @(negedge clk);
        set_inputs(27.0, 1'b0, 0, 4);
        rises = done_rises;
        pulse_start();
        repeat (40) @(negedge clk);
        offset = 8'd50;
        pulse_start();
        repeat (60) @(negedge clk);
        pulse_start();
        wait_for_done("start while busy");
        expect_equal("start while busy: code", code, expected_code(count, 4));
        expect_equal("start while busy: cycles", busy_cycles, 20 + count);
        repeat (10) @(negedge clk);
        expect_equal("start while busy: no second conversion", busy, 0);
        expect_equal("start while busy: one done", done_rises - rises, 1);

        // Start at each value of the refresh pattern: cycle 0 on the edge
        // that ends the pattern, 3 - value clocks after the taking edge
        for (int value = 0; value < 4; value++) begin
            count = expected_count(37.0, 1'b0, 0);
            set_inputs(37.0, 1'b0, 0, 0);
            start_at_pattern(2'(value));
            cycles = 0;
            while (busy !== 1'b1 && cycles < 8) begin
                @(posedge clk);
                #1 cycles++;
            end
            expect_equal($sformatf("start at pattern %0d: clocks to busy", value), cycles, 3 - value);
            wait_for_done($sformatf("start at pattern %0d", value));
            expect_equal($sformatf("start at pattern %0d: code", value), code, expected_code(count, 0));
            @(negedge clk);
        end

        // Reset in mid-conversion
        @(negedge clk);
        set_inputs(27.0, 1'b0, 0, 0);
        pulse_start();
        repeat (100) @(negedge clk);
        expect_equal("reset in mid-conversion: in the ramp", channel.control.phase_rrst, 0);
        rst_n = 1'b0;
        #1;
        expect_at_reset("reset in mid-conversion");
        expect_equal("reset in mid-conversion: code", code, 0);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        no_done = 1'b1;
        repeat (300) @(negedge clk);
        no_done = 1'b0;
        convert("wide 27 C after a reset in mid-conversion", 27.0, 1'b0, 0, 0);

        // Range change between conversions
        convert("range change: wide 27 C", 27.0, 1'b0, 0, 0);
        wide_27c = code;
        convert("range change: fine 37 C", 37.0, 1'b1, 15, 0);
        convert("range change: wide 27 C again", 27.0, 1'b0, 0, 0);
        expect_equal("range change: wide code unchanged", code, wide_27c);

        // en falling in the ramp: aborted, no done
        convert("wide 85 C before an abort", 85.0, 1'b0, 0, 0);
        @(negedge clk);
        set_inputs(27.0, 1'b0, 0, 0);
        pulse_start();
        repeat (60) @(negedge clk);
        expect_equal("abort: in the ramp as en falls", channel.control.phase_rrst, 0);
        en = 1'b0;
        @(negedge clk);
        #1;
        expect_at_reset("abort");
        no_done = 1'b1;
        repeat (300) @(negedge clk);
        no_done = 1'b0;
        expect_equal("abort: code of the last conversion kept", code, expected_code(expected_count(85.0, 1'b0, 0), 0));
        en = 1'b1;
        repeat (50) @(negedge clk);
        convert("wide 27 C after an abort", 27.0, 1'b0, 0, 0);

        // en falling in sampling and in amplify
        for (int cycle = 4; cycle <= 12; cycle += 8) begin
            @(negedge clk);
            set_inputs(37.0, 1'b1, 15, 0);
            pulse_start();
            cycles = 0;
            while (busy !== 1'b1 && cycles < 8) begin
                @(negedge clk);
                cycles++;
            end
            repeat (cycle) @(negedge clk);
            expect_equal($sformatf("abort at cycle %0d: busy as en falls", cycle), busy, 1);
            en = 1'b0;
            // smp follows smpe on the falling edge, so the phases are read just after it.
            @(negedge clk);
            #1;
            expect_at_reset($sformatf("abort at cycle %0d", cycle));
            no_done = 1'b1;
            repeat (300) @(negedge clk);
            no_done = 1'b0;
            en = 1'b1;
            repeat (50) @(negedge clk);
        end
        convert("fine 37 C after an abort in amplify", 37.0, 1'b1, 15, 0);

        // en falling while idle keeps done and its code
        en = 1'b0;
        repeat (10) @(negedge clk);
        expect_equal("en low while idle: done kept", done, 1);
        expect_equal("en low while idle: code kept", code, expected_code(expected_count(37.0, 1'b1, 15), 0));
        expect_equal("en low while idle: phases at reset", phases(), PHASES_AT_RESET);
        en = 1'b1;
        repeat (10) @(negedge clk);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A wait that never ends stops the run without a summary.
    initial begin
        #50ms;
        $fatal(1, "the bench did not reach its end in 50 ms of simulated time");
    end

endmodule

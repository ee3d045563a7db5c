// ============================================================================
// logic_reset.sv  reset test: unknown outputs of the logic and model
// ============================================================================
`timescale 1ns/1ps

module logic_reset;

    import channel_equations::*;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic       start;
    logic       fine;
    logic [4:0] trim;
    logic [7:0] offset;
    logic       cmp;
    real        difference = 0.1876;

    // ------------------------------------------------------------------------
    // Logic alone, with its comparator input from the bench
    // ------------------------------------------------------------------------
    logic [7:0] code;
    logic       done, busy;
    logic       phase_rst, phase_smpe, phase_smp, phase_amp, phase_rrst;
    logic       phase_p1, phase_p2, phase_cm1, phase_cm2, phase_pre, range_fine;
    logic [4:0] centre;

    tsense_ctrl control (.*);

    // ------------------------------------------------------------------------
    // Logic in the channel model
    // ------------------------------------------------------------------------
    logic [7:0] model_code;
    logic       model_done, model_busy;

    channel_model channel (
        .clk        (clk),
        .rst_n      (rst_n),
        .en         (en),
        .start      (start),
        .fine       (fine),
        .trim       (trim),
        .offset     (offset),
        .difference (difference),
        .code       (model_code),
        .done       (model_done),
        .busy       (model_busy)
    );

    logic [51:0] outputs;

    assign outputs = {code, done, busy, phase_rst, phase_smpe, phase_smp, phase_amp, phase_rrst,
                      phase_p1, phase_p2, phase_cm1, phase_cm2, phase_pre, range_fine, centre,
                      model_code, model_done, model_busy,
                      channel.control.phase_rst, channel.control.phase_smpe, channel.control.phase_smp,
                      channel.control.phase_amp, channel.control.phase_rrst, channel.control.phase_p1,
                      channel.control.phase_p2, channel.control.phase_cm1, channel.control.phase_cm2,
                      channel.control.phase_pre, channel.control.range_fine, channel.control.centre};

    // ------------------------------------------------------------------------
    // Unknown output bits, every 250 ns while sampling
    // ------------------------------------------------------------------------
    // Icarus 13's $isunknown once flagged a known vector, so each bit is
    // tested with a reduction XOR, which is x for an x or z bit.
    int unknown_outputs = 0;
    int samples         = 0;
    bit sampling        = 1'b0;

    always #250 if (sampling) begin
        int unknown;
        unknown = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if ((^outputs[index]) === 1'bx)
                unknown++;
        if (unknown > 0 && unknown_outputs == 0)
            $display("FAIL %0d unknown output bits at %0t, first seen: %b", unknown, $time, outputs);
        unknown_outputs += unknown;
        samples++;
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin : steps
        string parameters;
        int    cycles;

        if (!$value$plusargs("parameters=%s", parameters))
            $fatal(1, "usage: vvp logic_reset.vvp +parameters=FILE");
        load(parameters);

        // Reset with every other input unknown, the clock included
        #1 rst_n = 1'b0;
        #9 sampling = 1'b1;
        #5000;

        // Reset with known inputs and the clock running
        en = 1'b1;
        start = 1'b0;
        fine = 1'b0;
        trim = '0;
        offset = '0;
        cmp = 1'b0;
        clk = 1'b0;
        repeat (10) #500 clk = ~clk;

        // Release, idle, then one conversion in each copy of the logic
        fork
            forever #500 clk = ~clk;
        join_none
        @(negedge clk) rst_n = 1'b1;
        repeat (20) @(negedge clk);
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        while ((done !== 1'b1 || model_done !== 1'b1) && cycles < 300) begin
            @(negedge clk);
            cycles++;
        end
        repeat (20) @(negedge clk);
        sampling = 1'b0;

        if (done !== 1'b1 || model_done !== 1'b1)
            $fatal(1, "the conversions after reset did not end: done %b, model done %b", done, model_done);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

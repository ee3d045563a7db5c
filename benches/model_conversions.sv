// ============================================================================
// model_conversions.sv  conversions of the channel model from a list
// ============================================================================
`timescale 1ns/1ps

module model_conversions;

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

    import channel_equations::*;

    channel_model channel (.*);

    always #500 clk = ~clk;

    // Each line of the list is: range (0 wide, 1 fine), centring code,
    // offset and sensor difference in volts. Each result line is: code,
    // decisions counted, and the held voltage as the ramp started.
    initial begin : run
        string parameters, conversions, results;
        int    list, out, fields, wanted_fine, wanted_centre, wanted_offset, number;
        real   wanted_difference;

        if (!$value$plusargs("parameters=%s", parameters) || !$value$plusargs("conversions=%s", conversions)
            || !$value$plusargs("results=%s", results))
            $fatal(1, "usage: vvp model.vvp +parameters=FILE +conversions=FILE +results=FILE");
        load(parameters);
        list = $fopen(conversions, "r");
        if (list == 0)
            $fatal(1, "%s cannot be opened", conversions);
        out = $fopen(results, "w");

        #2000 rst_n = 1'b1;
        #2000 en = 1'b1;
        number = 0;
        forever begin
            fields = $fscanf(list, "%d %d %d %f", wanted_fine, wanted_centre, wanted_offset, wanted_difference);
            if (fields <= 0)
                break;
            if (fields != 4)
                $fatal(1, "%s: line %0d is not range, centre, offset and difference", conversions, number + 1);
            @(negedge clk);
            fine = wanted_fine[0];
            trim = wanted_centre[4:0];
            offset = wanted_offset[7:0];
            difference = wanted_difference;
            start = 1'b1;
            repeat (2) @(negedge clk);
            start = 1'b0;

            // A conversion takes at most 278 cycles after its start is taken
            for (int cycle = 0; cycle < 300 && done !== 1'b1; cycle++)
                @(negedge clk);
            if (done !== 1'b1)
                $fatal(1, "conversion %0d gave no done", number + 1);
            $fdisplay(out, "%0d %0d %.9g", code, channel.control.count, channel.ramp_held);
            number++;
        end
        $fclose(out);
        $display("conversions = %0d", number);
        $finish;
    end

endmodule

// ============================================================================
// channel_model.sv  real-number model of the channel around tsense_ctrl
// ============================================================================
`timescale 1ns/1ps

module channel_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    input  logic       fine,
    input  logic [4:0] trim,
    input  logic [7:0] offset,
    input  real        difference,
    output logic [7:0] code,
    output logic       done,
    output logic       busy
);

    import channel_equations::*;

    logic       cmp = 1'b0;
    logic       phase_rst, phase_smpe, phase_smp, phase_amp, phase_rrst;
    logic       phase_p1, phase_p2, phase_cm1, phase_cm2, phase_pre, range_fine;
    logic [4:0] centre;

    tsense_ctrl control (.*);

    // ------------------------------------------------------------------------
    // Gain stage
    // ------------------------------------------------------------------------
    // The sample is taken when smpe opens the summing nodes, and the output
    // holds its value from the start of amplify to the next reset.
    real sample;
    real held_voltage;

    always @(negedge phase_smpe)
        sample = difference;

    always @(posedge phase_amp)
        held_voltage = held(sample, range_fine, centre);

    always @(posedge phase_rst)
        held_voltage = 0.0;

    // ------------------------------------------------------------------------
    // Ramp
    // ------------------------------------------------------------------------
    realtime released;
    real     ramp_held;

    always @(negedge phase_rrst) begin
        released = $realtime;
        ramp_held = held_voltage;
    end

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // The latch decides on each falling clock edge of the ramp, and its
    // output reaches the logic delay_ns later. It is reset on the next rising
    // edge, after the counter has taken it.
    logic decision;

    always @(negedge clk)
        if (!phase_rrst && en) begin
            decision = ramp($realtime - released) >= trip_level(held_voltage);
            cmp <= #(delay_ns) decision;
        end

    always @(posedge clk or posedge phase_rrst)
        cmp <= 1'b0;

endmodule

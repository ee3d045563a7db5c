// ============================================================================
// tsense_ctrl.sv  conversion control, counter and offset adder
// ============================================================================
`timescale 1ns/1ps

module tsense_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    input  logic       fine,
    input  logic [4:0] trim,
    input  logic [7:0] offset,
    input  logic       cmp,
    output logic [7:0] code,
    output logic       done,
    output logic       busy,
    output logic       phase_rst,
    output logic       phase_smpe,
    output logic       phase_smp,
    output logic       phase_amp,
    output logic       phase_rrst,
    output logic       phase_p1,
    output logic       phase_p2,
    output logic       phase_cm1,
    output logic       phase_cm2,
    output logic       phase_pre,
    output logic       range_fine,
    output logic [4:0] centre
);

    // ------------------------------------------------------------------------
    // Phase boundaries, in clock cycles from the registered start
    // ------------------------------------------------------------------------
    localparam int SAMPLE_FIRST = 1;
    localparam int SAMPLE_LAST  = 8;
    localparam int AMP_FIRST    = 10;
    localparam int RAMP_FIRST   = 18;
    localparam int LAST_CYCLE   = 274;
    localparam int FULL_COUNT   = 256;

    logic [8:0] cycle;
    logic [8:0] count;
    logic       tripped;
    logic [7:0] offset_q;
    logic [1:0] pattern;
    logic       finish;
    logic       abort;
    logic       pending;
    logic       take;
    logic       go;

    // A conversion ends on the edge after the trip is registered, or after the
    // last ramp cycle when the comparator never trips.
    assign finish = busy && en && (tripped || cycle == 9'(LAST_CYCLE));

    // en low cuts every bias current, so a conversion in progress is dropped
    // without a done and the phases return to their reset values.
    assign abort = busy && !en;

    // Cycle 0 waits for the edge that ends a refresh pattern, so the CMFB
    // refresh and the ramp reference's phases fall on the same cycles in every
    // conversion. A free start moved a wide reading by up to 0.4 LSB.
    assign take = !busy && !pending && start && en;
    assign go   = !busy && en && (pending || take) && pattern == 2'd3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            pending <= 1'b0;
        else if (go || !en)
            pending <= 1'b0;
        else if (take)
            pending <= 1'b1;
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy       <= 1'b0;
            cycle      <= '0;
            range_fine <= 1'b0;
            centre     <= '0;
            offset_q   <= '0;
        end else if (!busy) begin
            if (take) begin
                range_fine <= fine;
                centre     <= fine ? trim : 5'd0;
                offset_q   <= offset;
            end
            if (go) begin
                busy       <= 1'b1;
                cycle      <= '0;
            end
        end else if (finish || abort) begin
            busy  <= 1'b0;
            cycle <= '0;
        end else begin
            cycle <= cycle + 9'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Counter
    // ------------------------------------------------------------------------
    // The comparator decides at the falling edge inside each ramp cycle, so
    // the decision of cycle n is seen at the rising edge that starts n + 1.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count   <= '0;
            tripped <= 1'b0;
        end else if (!busy) begin
            count   <= '0;
            tripped <= 1'b0;
        end else if (cycle >= 9'(RAMP_FIRST) && cycle < 9'(LAST_CYCLE) && !tripped) begin
            if (cmp)
                tripped <= 1'b1;
            else if (count != 9'(FULL_COUNT))
                count <= count + 9'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Code and range flags
    // ------------------------------------------------------------------------
    logic signed [9:0] sum;
    logic              under;
    logic              over;

    assign sum   = $signed({1'b0, count}) + $signed({{2{offset_q[7]}}, offset_q});
    assign under = tripped && count == 9'd0;
    assign over  = !tripped;

    // done is cleared when a start is taken, so it is low throughout a
    // conversion and an aborted one leaves it low. A done from an earlier
    // conversion is kept when en falls while idle, because its code was
    // counted with the biases on and stays valid.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
            done <= 1'b0;
        end else if (take) begin
            done <= 1'b0;
        end else if (finish) begin
            done <= 1'b1;
            if (under)
                code <= 8'd0;
            else if (over)
                code <= 8'd255;
            else if (sum < 10'sd1)
                code <= 8'd1;
            else if (sum > 10'sd254)
                code <= 8'd254;
            else
                code <= sum[7:0];
        end
    end

    // ------------------------------------------------------------------------
    // Switch phases
    // ------------------------------------------------------------------------
    // Each phase is registered on the edge that starts its cycle, so that
    // none overlaps another through a combinational path.
    logic [8:0] next_cycle;
    logic       next_busy;
    logic       refresh;
    logic       p1_early;
    logic       p2_early;

    assign next_busy  = busy ? !(finish || abort) : go;
    assign next_cycle = busy && next_busy ? cycle + 9'd1 : 9'd0;
    assign refresh    = !next_busy || next_cycle <= 9'(SAMPLE_LAST);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pattern    <= '0;
            phase_rst  <= 1'b1;
            phase_smpe <= 1'b0;
            phase_amp  <= 1'b0;
            phase_rrst <= 1'b1;
            p1_early   <= 1'b0;
            p2_early   <= 1'b0;
            phase_cm1  <= 1'b0;
            phase_cm2  <= 1'b0;
            phase_pre  <= 1'b1;
        end else begin
            pattern    <= en ? pattern + 2'd1 : 2'd0;
            phase_rst  <= !(next_busy && next_cycle > 9'(SAMPLE_LAST));
            phase_smpe <= next_busy && next_cycle >= 9'(SAMPLE_FIRST) && next_cycle <= 9'(SAMPLE_LAST);
            phase_amp  <= next_busy && next_cycle >= 9'(AMP_FIRST);
            phase_rrst <= !(next_busy && next_cycle >= 9'(RAMP_FIRST));
            p1_early   <= en && pattern == 2'd3;
            p2_early   <= en && pattern == 2'd1;
            phase_cm1  <= en && pattern == 2'd3 && refresh;
            phase_cm2  <= en && pattern == 2'd1 && refresh;
            phase_pre  <= !(next_busy && next_cycle >= 9'(SAMPLE_FIRST));
        end
    end

    // Ramp reference phases, half a cycle late
    // Each packet of the switched capacitor pulls the reference node, and the
    // ramp current with it, for about a cycle. Moved to the falling edge,
    // where the comparator decides, a packet every other cycle falls evenly
    // on the two ramp steps after it. From the rising edge the steps
    // alternated by 30%.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_p1 <= 1'b0;
            phase_p2 <= 1'b0;
        end else begin
            phase_p1 <= p1_early;
            phase_p2 <= p2_early;
        end
    end

    // Bottom plate first: the input switches open half a cycle after smpe.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            phase_smp <= 1'b0;
        else
            phase_smp <= phase_smpe;
    end

endmodule

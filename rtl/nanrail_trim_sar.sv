// Nanrail trim search
`timescale 1ns / 1ns

module nanrail_trim_sar #(
    parameter int SETTLE_CYCLES = 100
) (
    input  logic       clock,
    input  logic       reset,
    input  logic       start,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       tm,
    output logic       done
);

    localparam int COUNT_WIDTH = SETTLE_CYCLES > 1 ? $clog2(SETTLE_CYCLES) : 1;
    localparam logic [COUNT_WIDTH-1:0] LAST_COUNT = COUNT_WIDTH'(SETTLE_CYCLES - 1);

    // Sign bit, inverted at the pins
    localparam logic [5:0] SIGN = 6'b100000;

    logic [1:0]             cmp_sync;
    logic                   searching;
    logic [5:0]             kept;
    logic [5:0]             trial_bit;
    logic [COUNT_WIDTH-1:0] count;

    logic [5:0] trial;
    logic [5:0] next_kept;
    logic [5:0] next_bit;

    assign trial     = kept | trial_bit;
    assign next_kept = cmp_sync[1] ? kept : trial;
    assign next_bit  = trial_bit >> 1;

    // Synchronise comparator
    // The sample at the end of a trial is two cycles old, which leaves
    // SETTLE_CYCLES - 2 cycles of analog settling.
    always_ff @(posedge clock) begin
        if (reset) cmp_sync <= 2'b00;
        else       cmp_sync <= {cmp_sync[0], cmp};
    end

    // Search six bits, MSB first
    always_ff @(posedge clock) begin
        if (reset) begin
            searching <= 1'b0;
            kept      <= 6'd0;
            trial_bit <= 6'd0;
            count     <= '0;
            trim      <= 6'd0;
            tm        <= 1'b0;
            done      <= 1'b0;
        end else if (!searching) begin
            // Start at mid-code
            if (start) begin
                searching <= 1'b1;
                kept      <= 6'd0;
                trial_bit <= SIGN;
                count     <= '0;
                trim      <= 6'd0;
                tm        <= 1'b1;
                done      <= 1'b0;
            end
        end else if (count != LAST_COUNT) begin
            count <= count + 1'b1;
        end else begin
            count     <= '0;
            kept      <= next_kept;
            trial_bit <= next_bit;
            trim      <= (next_kept | next_bit) ^ SIGN;
            if (trial_bit[0]) begin
                searching <= 1'b0;
                tm        <= 1'b0;
                done      <= 1'b1;
            end
        end
    end

endmodule

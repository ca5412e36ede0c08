// Nanrail trim search
`timescale 1ns / 1ns

module nanrail_trim_sar #(
    parameter int SETTLE_CYCLES = 11
) (
    input  logic       clock,
    input  logic       reset,
    input  logic       start,
    input  logic [1:0] point,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic [4:0] trim_high,
    output logic [4:0] trim_low,
    output logic       tm,
    output logic       done
);

    localparam int COUNT_WIDTH = SETTLE_CYCLES > 1 ? $clog2(SETTLE_CYCLES) : 1;
    localparam logic [COUNT_WIDTH-1:0] LAST_COUNT = COUNT_WIDTH'(SETTLE_CYCLES - 1);

    // Trim points
    localparam logic [1:0] MID      = 2'd0;
    localparam logic [1:0] HIGH     = 2'd1;
    localparam logic [1:0] LOW      = 2'd2;
    localparam logic [1:0] RESERVED = 2'd3;

    // Sign bits, inverted at the pins
    localparam logic [5:0] MID_SIGN  = 6'b100000;
    localparam logic [4:0] RAIL_SIGN = 5'b10000;

    logic [1:0]             cmp_sync;
    logic                   searching;
    logic [1:0]             searched;
    logic [5:0]             kept;
    logic [5:0]             trial_bit;
    logic [COUNT_WIDTH-1:0] count;

    logic [5:0] trial;
    logic [5:0] next_kept;
    logic [5:0] next_bit;
    logic [5:0] next_code;

    assign trial     = kept | trial_bit;
    assign next_kept = cmp_sync[1] ? kept : trial;
    assign next_bit  = trial_bit >> 1;
    assign next_code = next_kept | next_bit;

    // Synchronise comparator
    // The sample at the end of a trial is two cycles old, which leaves
    // SETTLE_CYCLES - 2 cycles of analog settling.
    always_ff @(posedge clock) begin
        if (reset) cmp_sync <= 2'b00;
        else       cmp_sync <= {cmp_sync[0], cmp};
    end

    // Search one point, MSB first
    // A rail code uses the low five bits of the search.
    always_ff @(posedge clock) begin
        if (reset) begin
            searching <= 1'b0;
            searched  <= MID;
            kept      <= 6'd0;
            trial_bit <= 6'd0;
            count     <= '0;
            trim      <= 6'd0;
            trim_high <= 5'd0;
            trim_low  <= 5'd0;
            tm        <= 1'b0;
            done      <= 1'b0;
        end else if (!searching) begin
            // Start the point's code at mid-code
            if (start && point != RESERVED) begin
                searching <= 1'b1;
                searched  <= point;
                kept      <= 6'd0;
                trial_bit <= point == MID ? MID_SIGN : 6'(RAIL_SIGN);
                count     <= '0;
                tm        <= 1'b1;
                done      <= 1'b0;
                case (point)
                    MID:  trim      <= 6'd0;
                    HIGH: trim_high <= 5'd0;
                    LOW:  trim_low  <= 5'd0;
                endcase
            end
        end else if (count != LAST_COUNT) begin
            count <= count + 1'b1;
        end else begin
            count     <= '0;
            kept      <= next_kept;
            trial_bit <= next_bit;
            case (searched)
                MID:  trim      <= next_code ^ MID_SIGN;
                HIGH: trim_high <= next_code[4:0] ^ RAIL_SIGN;
                LOW:  trim_low  <= next_code[4:0] ^ RAIL_SIGN;
            endcase
            if (trial_bit[0]) begin
                searching <= 1'b0;
                tm        <= 1'b0;
                done      <= 1'b1;
            end
        end
    end

endmodule

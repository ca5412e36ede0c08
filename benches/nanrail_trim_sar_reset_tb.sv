// Trim search reset from an unknown state
`timescale 1ns / 1ns

module nanrail_trim_sar_reset_tb;

    localparam int SETTLE_CYCLES = 11;
    localparam int MOST_BITS = 6;
    localparam int OUTPUT_PINS = 18;
    localparam int CLOCK_PERIOD = 100_000;
    localparam int UNKNOWN_CYCLES = 3;
    localparam int RESET_CYCLES = 4;
    localparam int WATCH_CYCLES = 20;
    localparam int SEARCH_WATCH = MOST_BITS * SETTLE_CYCLES + WATCH_CYCLES;
    localparam int REPORT_LIMIT = 20;

    // Inputs start unknown, as the DUT does
    logic       clock = 1'b0;
    logic       reset;
    logic       start;
    logic [1:0] point;
    logic       cmp;
    logic [5:0] trim;
    logic [4:0] trim_high;
    logic [4:0] trim_low;
    logic       tm;
    logic       done;

    int unknowns = 0;
    int checks = 0;
    int cycle = 0;

    nanrail_trim_sar #(
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) sar (
        .clock    (clock),
        .reset    (reset),
        .start    (start),
        .point    (point),
        .cmp      (cmp),
        .trim     (trim),
        .trim_high(trim_high),
        .trim_low (trim_low),
        .tm       (tm),
        .done     (done)
    );

    always #(CLOCK_PERIOD / 2) clock = ~clock;

    always @(posedge clock) cycle++;

    // Count unknown output bits
    task check_outputs(input string phase);
        logic [OUTPUT_PINS-1:0] outputs;
        outputs = {trim, trim_high, trim_low, tm, done};
        for (int index = 0; index < OUTPUT_PINS; index++) begin
            checks++;
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknowns++;
                if (unknowns <= REPORT_LIMIT)
                    $display("UNKNOWN %s, cycle %0d: trim %b trim_high %b trim_low %b tm %b done %b", phase, cycle,
                             trim, trim_high, trim_low, tm, done);
            end
        end
    endtask

    // Next falling edge, then 1 ns for the outputs to be read first
    task next_cycle();
        @(negedge clock);
        #1;
    endtask

    // Hold reset while start, point and cmp wander through 0, 1, X and Z
    task hold_reset();
        reset = 1'b1;
        for (int edge_index = 0; edge_index < RESET_CYCLES; edge_index++) begin
            case (edge_index % 4)
                0: begin start = 1'b1; point = 2'bx1; cmp = 1'bx; end
                1: begin start = 1'bx; point = 2'b1z; cmp = 1'b1; end
                2: begin start = 1'bz; point = 2'bxx; cmp = 1'b0; end
                3: begin start = 1'b0; point = 2'bz0; cmp = 1'bz; end
            endcase
            next_cycle();
        end
    endtask

    // Release reset and watch the outputs with cmp toggling
    task release_and_watch(input string phase, input logic start_level, input logic [1:0] start_point,
                           input int watch_cycles);
        reset = 1'b0;
        start = start_level;
        point = start_point;
        cmp = 1'b0;
        check_outputs({phase, ", at release"});
        for (int watched = 0; watched < watch_cycles; watched++) begin
            next_cycle();
            check_outputs(phase);
            cmp = (watched * 7 + 3) % 5 < 2;
        end
        start = 1'b0;
    endtask

    initial begin
        int unknown_at_power_up;

        // Run the clock with every input unknown
        reset = 1'bx;
        start = 1'bz;
        point = 2'bxz;
        cmp = 1'bx;
        repeat (UNKNOWN_CYCLES) next_cycle();
        unknown_at_power_up = $countbits({trim, trim_high, trim_low, tm, done}, 1'bx, 1'bz);
        $display("power-up: %0d of %0d output bits unknown before reset", unknown_at_power_up, OUTPUT_PINS);

        // Reset from power-up
        hold_reset();
        release_and_watch("after power-up reset", 1'b0, 2'd0, WATCH_CYCLES);
        $display("power-up reset done, %0d unknown bits in %0d checks", unknowns, checks);

        // Search the high point to done after the reset
        start = 1'b1;
        point = 2'd1;
        next_cycle();
        start = 1'b0;
        release_and_watch("search after reset", 1'b0, 2'd1, SEARCH_WATCH);
        $display("search done, %0d unknown bits in %0d checks", unknowns, checks);

        // Reset in the middle of a low search, cmp unknown
        start = 1'b1;
        point = 2'd2;
        next_cycle();
        start = 1'b0;
        repeat (SETTLE_CYCLES + SETTLE_CYCLES / 2) next_cycle();
        hold_reset();
        release_and_watch("after reset mid-search", 1'b0, 2'd2, WATCH_CYCLES);
        $display("mid-search reset done, %0d unknown bits in %0d checks", unknowns, checks);

        // Release reset with start already high at the mid point
        hold_reset();
        release_and_watch("start high at release", 1'b1, 2'd0, SEARCH_WATCH);
        $display("start at release done, %0d unknown bits in %0d checks", unknowns, checks);

        // Release reset with start high at the reserved point
        hold_reset();
        release_and_watch("reserved start at release", 1'b1, 2'd3, WATCH_CYCLES);
        $display("reserved start at release done, %0d unknown bits in %0d checks", unknowns, checks);

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_checks = %0d", checks);
        $finish;
    end

endmodule

// Trim search against an amplifier model
`timescale 1ns / 1ns

module nanrail_trim_sar_tb;

    localparam int SETTLE_CYCLES = 11;
    localparam int CLOCK_PERIOD = 100_000;
    localparam int IDLE_CYCLES = 4;
    localparam int LONGEST_RESPONSE = SETTLE_CYCLES - 3;

    // Trim points and their codes
    localparam int MID = 0;
    localparam int HIGH = 1;
    localparam int LOW = 2;
    localparam int RESERVED = 3;
    localparam int POINTS = 3;
    localparam int MID_BITS = 6;
    localparam int RAIL_BITS = 5;
    localparam int MOST_CODES = 1 << MID_BITS;
    localparam int CODE_PINS = MID_BITS + 2 * RAIL_BITS;
    localparam int OUTPUT_PINS = CODE_PINS + 2;
    localparam int WAIT_LIMIT = 2 * MID_BITS * SETTLE_CYCLES;

    // Offset grids in steps, and the distance either side of a boundary
    localparam int MID_GRID_ENDS = 40;
    localparam int RAIL_GRID_ENDS = 24;
    localparam int GRID_POINTS_PER_STEP = 10;
    localparam real NEAR_BOUNDARY = 0.01;

    // Tester sequences, with rail offsets drawn around the mid offset
    localparam int SEQUENCES = 60;
    localparam int SEQUENCE_MID_ENDS = 36;
    localparam int SEQUENCE_RAIL_DRIFT = 20;

    localparam int LOG_SIZE = 32;
    localparam int REPORT_LIMIT = 20;
    localparam int PROGRESS_EVERY = 250;

    logic       clock = 1'b0;
    logic       reset = 1'b1;
    logic       start = 1'b0;
    logic [1:0] point = 2'd0;
    logic       cmp = 1'b0;
    logic [5:0] trim;
    logic [4:0] trim_high;
    logic [4:0] trim_low;
    logic       tm;
    logic       done;

    real step_uv = 250.0;
    real bit_error [POINTS][MID_BITS];
    int  response_cycles = LONGEST_RESPONSE;
    real offset_uv [POINTS];
    real correction [POINTS][MOST_CODES];
    int  model_point = MID;

    int    failures = 0;
    int    cases = 0;
    int    seed = 1;
    string case_label = "reset";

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

    function automatic int bits(int at_point);
        return at_point == MID ? MID_BITS : RAIL_BITS;
    endfunction

    function automatic string point_name(int at_point);
        case (at_point)
            MID: return "mid";
            HIGH: return "high";
            LOW: return "low";
            default: return "reserved";
        endcase
    endfunction

    // Offset-binary code of one point on the code pins
    function automatic int code_at(logic [CODE_PINS-1:0] codes, int at_point);
        case (at_point)
            MID: return int'(codes[15:10] ^ 6'b100000);
            HIGH: return int'(codes[9:5] ^ 5'b10000);
            default: return int'(codes[4:0] ^ 5'b10000);
        endcase
    endfunction

    // Code pins with one point's code replaced
    function automatic logic [CODE_PINS-1:0] with_code(logic [CODE_PINS-1:0] codes, int at_point, int code);
        logic [CODE_PINS-1:0] changed;
        changed = codes;
        case (at_point)
            MID: changed[15:10] = 6'(code) ^ 6'b100000;
            HIGH: changed[9:5] = 5'(code) ^ 5'b10000;
            default: changed[4:0] = 5'(code) ^ 5'b10000;
        endcase
        return changed;
    endfunction

    function automatic int pin_value(int at_point, int code);
        return code - (1 << (bits(at_point) - 1));
    endfunction

    // DAC correction of an offset-binary code in buffer mode
    function automatic real correction_uv(int at_point, int code);
        real units;
        units = -(1 << (bits(at_point) - 1));
        for (int bit_index = 0; bit_index < bits(at_point); bit_index++)
            if ((code >> bit_index) & 1) units += (1 << bit_index) * (1.0 + bit_error[at_point][bit_index]);
        return units * step_uv;
    endfunction

    // Input offset in trim mode, with the half step against the code
    // The mid code acts at every point, a rail code at its own point alone.
    function automatic real trim_offset_uv(int at_point, logic [CODE_PINS-1:0] codes);
        real total;
        total = offset_uv[at_point] + correction[MID][code_at(codes, MID)] - step_uv / 2;
        if (at_point != MID) total += correction[at_point][code_at(codes, at_point)];
        return total;
    endfunction

    function automatic int trial_code(int code, int bit_index);
        return (code & ~((2 << bit_index) - 1)) | (1 << bit_index);
    endfunction

    // Scan every code of the point for the largest one at or below zero
    // Every code above the one that the search ends on starts with a trial that it dropped, and has at
    // least that trial's correction. This holds while every bit weight is positive, however far from
    // monotonic the DAC is, so the search must end on this code or on code 0. The held codes add a
    // constant and leave this unchanged.
    function automatic int reference_code(int at_point, logic [CODE_PINS-1:0] held);
        int found;
        found = 0;
        for (int code = 0; code < (1 << bits(at_point)); code++)
            if (trim_offset_uv(at_point, with_code(held, at_point, code)) <= 0.0) found = code;
        return found;
    endfunction

    // Correction of the held mid code at a rail point
    function automatic real held_correction_uv(int at_point);
        if (at_point == MID) return 0.0;
        return correction[MID][code_at({trim, trim_high, trim_low}, MID)];
    endfunction

    // Code pins of the points other than this one
    function automatic logic [CODE_PINS-1:0] held_mask(int at_point);
        case (at_point)
            MID: return 16'b000000_11111_11111;
            HIGH: return 16'b111111_00000_11111;
            default: return 16'b111111_11111_00000;
        endcase
    endfunction

    // Comparator with a response delay
    // While out settles, cmp shows the far side of vdd/2, so that a sample taken too early always
    // turns the decision. cmp is low outside trim mode.
    logic [OUTPUT_PINS-1:0] outputs = '0;
    logic                   settled = 1'b0;
    int                     age = 0;
    int                     cycle = 0;

    // Output changes of the running case, seen at falling edges
    int                     log_count = 0;
    int                     log_cycle [LOG_SIZE];
    logic [OUTPUT_PINS-1:0] log_outputs [LOG_SIZE];

    always @(posedge clock) cycle++;

    always @(negedge clock) begin
        if ({trim, trim_high, trim_low, tm, done} !== outputs) begin
            if ({trim, trim_high, trim_low, tm} !== outputs[OUTPUT_PINS-1:1]) begin
                settled = tm === 1'b1 && trim_offset_uv(model_point, {trim, trim_high, trim_low}) > 0.0;
                age = 0;
            end
            outputs = {trim, trim_high, trim_low, tm, done};
            if (log_count < LOG_SIZE) begin
                log_cycle[log_count] = cycle;
                log_outputs[log_count] = outputs;
            end
            log_count++;
        end
        if (age < response_cycles) age++;
        cmp <= age >= response_cycles ? settled : !settled;
    end

    task fail(input string text);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL %s: %s", case_label, text);
        else if (failures == REPORT_LIMIT + 1) $display("further failures are counted only");
    endtask

    task show_progress();
        if (cases % PROGRESS_EVERY == 0) $display("case %0d, %0d failures so far", cases, failures);
    endtask

    // Run one search and check its output changes
    // Every change is checked against the reference: the trial codes at each bit period, the held
    // codes unmoved, tm high from the start edge to done, and done rising once, one search time after
    // the start edge. When told to, the point pin moves once start falls, which the search must ignore.
    task run_case(input int at_point, input real offset, input int start_cycles, input bit move_point);
        int                   expected;
        int                   start_cycle;
        int                   search_cycles;
        int                   done_entry;
        int                   rises;
        bit                   tm_wrong;
        bit                   trial_wrong;
        bit                   held_wrong;
        logic                 previous_done;
        logic [CODE_PINS-1:0] held;
        logic [CODE_PINS-1:0] trial_pins [MID_BITS];
        logic [CODE_PINS-1:0] found_pins;

        model_point = at_point;
        offset_uv[at_point] = offset;
        case_label = $sformatf("%s offset_uv %0.3f", point_name(at_point), offset);
        cases++;
        search_cycles = bits(at_point) * SETTLE_CYCLES;
        held = {trim, trim_high, trim_low};
        expected = reference_code(at_point, held);
        for (int trial = 0; trial < bits(at_point); trial++)
            trial_pins[trial] = with_code(held, at_point, trial_code(expected, bits(at_point) - 1 - trial));
        found_pins = with_code(held, at_point, expected);

        // Start and wait for done
        // Inputs move 1 ns after a falling edge, once the model has run on it.
        @(negedge clock);
        #1;
        previous_done = done;
        start = 1'b1;
        point = 2'(at_point);
        start_cycle = cycle + 1;
        repeat (start_cycles) @(negedge clock);
        #1;
        start = 1'b0;
        if (move_point) point = 2'(at_point + 1 + cases % 3);
        wait (done === 1'b1 || cycle >= start_cycle + WAIT_LIMIT);
        repeat (IDLE_CYCLES) @(negedge clock);
        #1;

        // Compare the changes with the reference
        done_entry = -1;
        rises = 0;
        tm_wrong = 1'b0;
        trial_wrong = 1'b0;
        held_wrong = 1'b0;
        if (log_count > LOG_SIZE) fail($sformatf("%0d output changes, more than the log holds", log_count));
        for (int entry = 0; entry < log_count && entry < LOG_SIZE; entry++) begin
            logic [CODE_PINS-1:0] codes;
            logic                 mode;
            logic                 finished;
            {codes, mode, finished} = log_outputs[entry];
            if (log_cycle[entry] < start_cycle) fail("outputs moved before the start edge");
            if ((codes & held_mask(at_point)) !== (held & held_mask(at_point))) held_wrong = 1'b1;
            if (finished === 1'b1 && previous_done !== 1'b1) rises++;
            previous_done = finished;
            if (done_entry < 0 && finished === 1'b1) begin
                done_entry = entry;
                if (log_cycle[entry] - start_cycle != search_cycles)
                    fail($sformatf("%0d cycles from start to done, not %0d", log_cycle[entry] - start_cycle,
                                   search_cycles));
                if (mode !== 1'b0) tm_wrong = 1'b1;
            end else if (done_entry < 0) begin
                if (mode !== 1'b1 || finished !== 1'b0) tm_wrong = 1'b1;
                if (entry >= bits(at_point) || codes !== trial_pins[entry] ||
                    log_cycle[entry] - start_cycle != entry * SETTLE_CYCLES)
                    trial_wrong = 1'b1;
            end else begin
                fail("outputs moved after done");
            end
        end

        if (done_entry < 0) fail($sformatf("done not seen within %0d cycles", WAIT_LIMIT));
        if (done_entry >= 0 && done_entry != bits(at_point)) trial_wrong = 1'b1;
        if (tm_wrong) fail("tm not high exactly from the start edge to done");
        if (trial_wrong) fail("the code did not show the trial codes at their bit periods");
        if (held_wrong) fail("a held code moved during the search");
        if (rises != 1) fail($sformatf("done rose %0d times", rises));
        if (done === 1'b1 && {trim, trim_high, trim_low} !== found_pins)
            fail($sformatf("found %0d, expected %0d", pin_value(at_point, code_at({trim, trim_high, trim_low}, at_point)),
                           pin_value(at_point, expected)));
        log_count = 0;
        show_progress();
    endtask

    // Start at the reserved point, which must move nothing
    task run_reserved(input int start_cycles);
        case_label = $sformatf("reserved start of %0d cycles", start_cycles);
        cases++;
        @(negedge clock);
        #1;
        start = 1'b1;
        point = 2'(RESERVED);
        repeat (start_cycles) @(negedge clock);
        #1;
        start = 1'b0;
        repeat (MID_BITS * SETTLE_CYCLES + IDLE_CYCLES) @(negedge clock);
        #1;
        if (log_count != 0) fail($sformatf("a start at the reserved point moved the outputs %0d times", log_count));
        log_count = 0;
        show_progress();
    endtask

    // Reset, after which every output must be low
    task run_reset();
        case_label = "reset";
        @(negedge clock);
        #1;
        reset = 1'b1;
        repeat (2) @(negedge clock);
        #1;
        reset = 1'b0;
        if ({trim, trim_high, trim_low, tm, done} !== '0)
            fail($sformatf("outputs %b after reset, not all low", {trim, trim_high, trim_low, tm, done}));
        log_count = 0;
    endtask

    // Sweep the offset before the point's own code across its range and past both ends
    // Start is held for one to three cycles, which the search must ignore once it runs.
    task sweep(input int at_point, input int ends);
        int start_cycles;
        start_cycles = 1;
        for (int grid = -ends * GRID_POINTS_PER_STEP; grid <= ends * GRID_POINTS_PER_STEP; grid++) begin
            run_case(at_point, step_uv * grid / GRID_POINTS_PER_STEP - held_correction_uv(at_point), start_cycles,
                     grid % 2 != 0);
            start_cycles = start_cycles % 3 + 1;
        end
        $display("%s grid done, %0d cases, %0d failures", point_name(at_point), cases, failures);
    endtask

    // Land on each code boundary of the point and either side of it
    task boundaries(input int at_point);
        real boundary;
        for (int code = 0; code < (1 << bits(at_point)); code++) begin
            boundary = step_uv / 2 - correction[at_point][code] - held_correction_uv(at_point);
            run_case(at_point, boundary, 1, 1'b0);
            run_case(at_point, boundary - NEAR_BOUNDARY * step_uv, 1, 1'b0);
            run_case(at_point, boundary + NEAR_BOUNDARY * step_uv, 1, 1'b1);
        end
        $display("%s boundaries done, %0d cases, %0d failures", point_name(at_point), cases, failures);
    endtask

    function automatic real draw_steps(int ends);
        return $dist_uniform(seed, -ends * GRID_POINTS_PER_STEP, ends * GRID_POINTS_PER_STEP) * step_uv /
               GRID_POINTS_PER_STEP;
    endfunction

    // Run the tester's order: mid, then high, then low
    // Without a reset first, the search of each point starts with the other codes held from before.
    task tester_sequence(input bit from_reset);
        real mid_offset;
        mid_offset = draw_steps(SEQUENCE_MID_ENDS);
        if (from_reset) begin
            run_reset();
            run_reserved(1);
        end
        run_case(MID, mid_offset, 1, 1'b0);
        run_case(HIGH, mid_offset + draw_steps(SEQUENCE_RAIL_DRIFT), 1, 1'b0);
        run_case(LOW, mid_offset + draw_steps(SEQUENCE_RAIL_DRIFT), 1, 1'b0);
    endtask

    // Read one set of bit errors, bit 4 or 5 first
    task automatic read_bit_errors(input string name, input int at_point);
        string text;
        int    found;
        real   errors [MID_BITS];
        if (!$value$plusargs({name, "=%s"}, text)) return;
        if (at_point == MID)
            found = $sscanf(text, "%f,%f,%f,%f,%f,%f", errors[5], errors[4], errors[3], errors[2], errors[1],
                            errors[0]);
        else
            found = $sscanf(text, "%f,%f,%f,%f,%f", errors[4], errors[3], errors[2], errors[1], errors[0]);
        if (found != bits(at_point))
            $fatal(1, "%s needs %0d fractions, bit %0d first: %s", name, bits(at_point), bits(at_point) - 1, text);
        for (int bit_index = 0; bit_index < bits(at_point); bit_index++)
            bit_error[at_point][bit_index] = errors[bit_index];
    endtask

    function automatic string bit_errors_text(int at_point);
        string text;
        text = "";
        for (int bit_index = bits(at_point) - 1; bit_index >= 0; bit_index--)
            text = {text, $sformatf(" %0.6f", bit_error[at_point][bit_index])};
        return text;
    endfunction

    // Read the amplifier figures
    task automatic read_settings();
        string text;
        for (int at_point = 0; at_point < POINTS; at_point++) begin
            offset_uv[at_point] = 0.0;
            for (int bit_index = 0; bit_index < MID_BITS; bit_index++) bit_error[at_point][bit_index] = 0.0;
        end
        if ($value$plusargs("step_uv=%s", text) && $sscanf(text, "%f", step_uv) != 1)
            $fatal(1, "step_uv is not a number: %s", text);
        if (step_uv <= 0.0) $fatal(1, "step_uv must be positive");
        read_bit_errors("bit_errors", MID);
        read_bit_errors("high_bit_errors", HIGH);
        read_bit_errors("low_bit_errors", LOW);
        for (int at_point = 0; at_point < POINTS; at_point++)
            for (int bit_index = 0; bit_index < bits(at_point); bit_index++)
                if (bit_error[at_point][bit_index] <= -1.0)
                    $fatal(1, "%s bit %0d has no weight left", point_name(at_point), bit_index);
        if ($value$plusargs("response_cycles=%d", response_cycles) &&
            (response_cycles < 0 || response_cycles > LONGEST_RESPONSE))
            $fatal(1, "response_cycles must lie from 0 to %0d", LONGEST_RESPONSE);
        for (int at_point = 0; at_point < POINTS; at_point++)
            for (int code = 0; code < (1 << bits(at_point)); code++)
                correction[at_point][code] = correction_uv(at_point, code);
        $display("settings step_uv %0.6f bit_errors%s high_bit_errors%s low_bit_errors%s response_cycles %0d",
                 step_uv, bit_errors_text(MID), bit_errors_text(HIGH), bit_errors_text(LOW), response_cycles);
    endtask

    initial begin
        read_settings();

        // Reset
        repeat (3) @(negedge clock);
        reset = 1'b0;
        repeat (2) @(negedge clock);
        #1;
        log_count = 0;

        // Ignore the reserved point from reset
        run_reserved(1);
        run_reserved(3);

        // Hold both rail codes away from zero, then sweep mid
        run_case(HIGH, -9.2 * step_uv, 1, 1'b0);
        run_case(LOW, 6.7 * step_uv, 1, 1'b0);
        sweep(MID, MID_GRID_ENDS);
        boundaries(MID);
        run_reserved(2);

        // Hold a mid code and the low code away from zero, then sweep high
        run_case(MID, 7.3 * step_uv, 1, 1'b0);
        run_case(LOW, -5.6 * step_uv, 1, 1'b0);
        sweep(HIGH, RAIL_GRID_ENDS);
        boundaries(HIGH);
        run_reserved(1);

        // Move the mid code, then sweep low with the high code held
        run_case(MID, -11.8 * step_uv, 1, 1'b0);
        run_case(HIGH, 4.4 * step_uv, 1, 1'b0);
        sweep(LOW, RAIL_GRID_ENDS);
        boundaries(LOW);
        run_reserved(3);

        for (int index = 0; index < SEQUENCES; index++) tester_sequence(index % 2 == 0);
        $display("sequences done, %0d cases, %0d failures", cases, failures);

        $display("bench_failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule

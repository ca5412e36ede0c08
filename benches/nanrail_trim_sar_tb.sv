// Trim search against an amplifier model
`timescale 1ns / 1ns

module nanrail_trim_sar_tb;

    localparam int SETTLE_CYCLES = 100;
    localparam int BITS = 6;
    localparam int CODES = 1 << BITS;
    localparam int MID_CODE = CODES / 2;
    localparam logic [5:0] SIGN = 6'b100000;
    localparam int CLOCK_PERIOD = 100_000;
    localparam int SEARCH_CYCLES = BITS * SETTLE_CYCLES;
    localparam int WAIT_LIMIT = 2 * SEARCH_CYCLES;
    localparam int IDLE_CYCLES = 4;
    localparam int LONGEST_RESPONSE = SETTLE_CYCLES - 3;

    // Offset grid in steps, and the distance either side of a boundary
    localparam int GRID_ENDS = 40;
    localparam int GRID_POINTS_PER_STEP = 10;
    localparam real NEAR_BOUNDARY = 0.01;

    localparam int LOG_SIZE = 32;
    localparam int REPORT_LIMIT = 20;
    localparam int PROGRESS_EVERY = 250;

    logic       clock = 1'b0;
    logic       reset = 1'b1;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic [5:0] trim;
    logic       tm;
    logic       done;

    real step_uv = 250.0;
    real bit_error [BITS];
    int  response_cycles = LONGEST_RESPONSE;
    real offset_uv = 0.0;
    real correction [CODES];

    int failures = 0;
    int cases = 0;

    nanrail_trim_sar #(
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) sar (
        .clock(clock),
        .reset(reset),
        .start(start),
        .cmp  (cmp),
        .trim (trim),
        .tm   (tm),
        .done (done)
    );

    always #(CLOCK_PERIOD / 2) clock = ~clock;

    // DAC correction of an offset-binary code in buffer mode
    function automatic real correction_uv(int code);
        real units;
        units = -MID_CODE;
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            if ((code >> bit_index) & 1) units += (1 << bit_index) * (1.0 + bit_error[bit_index]);
        return units * step_uv;
    endfunction

    // Input offset in trim mode, with the half step against the code
    function automatic real trim_offset_uv(int code);
        return offset_uv + correction[code] - step_uv / 2;
    endfunction

    function automatic int trial_code(int code, int bit_index);
        return (code & ~((2 << bit_index) - 1)) | (1 << bit_index);
    endfunction

    // Scan every code for the largest one at or below zero
    // Every code above the one that the search ends on starts with a trial that it dropped, and has at
    // least that trial's correction. This holds while every bit weight is positive, however far from
    // monotonic the DAC is, so the search must end on this code or on code 0.
    function int reference_code();
        int found;
        found = 0;
        for (int code = 0; code < CODES; code++)
            if (trim_offset_uv(code) <= 0.0) found = code;
        return found;
    endfunction

    function automatic int pin_value(logic [5:0] pins);
        return $signed(pins);
    endfunction

    // Comparator with a response delay
    // While out settles, cmp shows the far side of vdd/2, so that a sample taken too early always
    // turns the decision. cmp is low outside trim mode.
    logic [7:0] outputs = '0;
    logic       settled = 1'b0;
    int         age = 0;
    int         cycle = 0;

    // Output changes of the running case, seen at falling edges
    int         log_count = 0;
    int         log_cycle [LOG_SIZE];
    logic [7:0] log_outputs [LOG_SIZE];

    always @(posedge clock) cycle++;

    always @(negedge clock) begin
        if ({trim, tm, done} !== outputs) begin
            if ({trim, tm} !== outputs[7:1]) begin
                settled = tm === 1'b1 && trim_offset_uv(int'(trim ^ SIGN)) > 0.0;
                age = 0;
            end
            outputs = {trim, tm, done};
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
        if (failures <= REPORT_LIMIT) $display("FAIL offset_uv %0.3f: %s", offset_uv, text);
        else if (failures == REPORT_LIMIT + 1) $display("further failures are counted only");
    endtask

    // Run one search and check its output changes
    // Every change is checked against the reference: the trial codes at each bit period, tm high
    // from the start edge to done, and done rising once, SEARCH_CYCLES after the start edge.
    task run_case(input real offset, input int start_cycles);
        int         expected;
        int         start_cycle;
        int         done_entry;
        int         rises;
        bit         tm_wrong;
        bit         trial_wrong;
        logic       previous_done;
        logic [5:0] trial_pins [BITS];

        offset_uv = offset;
        cases++;
        expected = reference_code();
        for (int trial = 0; trial < BITS; trial++)
            trial_pins[trial] = 6'(trial_code(expected, BITS - 1 - trial)) ^ SIGN;

        // Start and wait for done
        // Inputs move 1 ns after a falling edge, once the model has run on it.
        @(negedge clock);
        #1;
        previous_done = done;
        start = 1'b1;
        start_cycle = cycle + 1;
        repeat (start_cycles) @(negedge clock);
        #1;
        start = 1'b0;
        wait (done === 1'b1 || cycle >= start_cycle + WAIT_LIMIT);
        repeat (IDLE_CYCLES) @(negedge clock);
        #1;

        // Compare the changes with the reference
        done_entry = -1;
        rises = 0;
        tm_wrong = 1'b0;
        trial_wrong = 1'b0;
        if (log_count > LOG_SIZE) fail($sformatf("%0d output changes, more than the log holds", log_count));
        for (int entry = 0; entry < log_count && entry < LOG_SIZE; entry++) begin
            logic [5:0] pins;
            logic       mode;
            logic       finished;
            {pins, mode, finished} = log_outputs[entry];
            if (log_cycle[entry] < start_cycle) fail("outputs moved before the start edge");
            if (finished === 1'b1 && previous_done !== 1'b1) rises++;
            previous_done = finished;
            if (done_entry < 0 && finished === 1'b1) begin
                done_entry = entry;
                if (log_cycle[entry] - start_cycle != SEARCH_CYCLES)
                    fail($sformatf("%0d cycles from start to done, not %0d", log_cycle[entry] - start_cycle,
                                   SEARCH_CYCLES));
                if (mode !== 1'b0) tm_wrong = 1'b1;
            end else if (done_entry < 0) begin
                if (mode !== 1'b1 || finished !== 1'b0) tm_wrong = 1'b1;
                if (entry >= BITS || pins !== trial_pins[entry] ||
                    log_cycle[entry] - start_cycle != entry * SETTLE_CYCLES)
                    trial_wrong = 1'b1;
            end else begin
                fail("outputs moved after done");
            end
        end

        if (done_entry < 0) fail($sformatf("done not seen within %0d cycles", WAIT_LIMIT));
        if (done_entry >= 0 && done_entry != BITS) trial_wrong = 1'b1;
        if (tm_wrong) fail("tm not high exactly from the start edge to done");
        if (trial_wrong) fail("trim did not show the trial codes at their bit periods");
        if (rises != 1) fail($sformatf("done rose %0d times", rises));
        if (done === 1'b1 && trim !== (6'(expected) ^ SIGN))
            fail($sformatf("found %0d, expected %0d", pin_value(trim), expected - MID_CODE));
        log_count = 0;

        if (cases % PROGRESS_EVERY == 0) $display("case %0d, %0d failures so far", cases, failures);
    endtask

    // Read the amplifier figures
    task automatic read_settings();
        string text;
        for (int bit_index = 0; bit_index < BITS; bit_index++) bit_error[bit_index] = 0.0;
        if ($value$plusargs("step_uv=%s", text) && $sscanf(text, "%f", step_uv) != 1)
            $fatal(1, "step_uv is not a number: %s", text);
        if (step_uv <= 0.0) $fatal(1, "step_uv must be positive");
        if ($value$plusargs("bit_errors=%s", text) &&
            $sscanf(text, "%f,%f,%f,%f,%f,%f", bit_error[5], bit_error[4], bit_error[3],
                    bit_error[2], bit_error[1], bit_error[0]) != BITS)
            $fatal(1, "bit_errors needs %0d fractions, bit 5 first: %s", BITS, text);
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            if (bit_error[bit_index] <= -1.0) $fatal(1, "bit %0d has no weight left", bit_index);
        if ($value$plusargs("response_cycles=%d", response_cycles) &&
            (response_cycles < 0 || response_cycles > LONGEST_RESPONSE))
            $fatal(1, "response_cycles must lie from 0 to %0d", LONGEST_RESPONSE);
        for (int code = 0; code < CODES; code++) correction[code] = correction_uv(code);
        $display("settings step_uv %0.6f bit_errors %0.6f %0.6f %0.6f %0.6f %0.6f %0.6f response_cycles %0d",
                 step_uv, bit_error[5], bit_error[4], bit_error[3], bit_error[2], bit_error[1], bit_error[0],
                 response_cycles);
    endtask

    initial begin
        int  start_cycles;
        real boundary;
        read_settings();

        // Reset
        repeat (3) @(negedge clock);
        reset = 1'b0;
        repeat (2) @(negedge clock);
        #1;
        log_count = 0;

        // Sweep the offset across the range and past both ends
        // Start is held for one to three cycles, which the search must ignore once it runs.
        start_cycles = 1;
        for (int point = -GRID_ENDS * GRID_POINTS_PER_STEP; point <= GRID_ENDS * GRID_POINTS_PER_STEP; point++) begin
            run_case(step_uv * point / GRID_POINTS_PER_STEP, start_cycles);
            start_cycles = start_cycles % 3 + 1;
        end
        $display("grid done, %0d cases, %0d failures", cases, failures);

        // Land on each code boundary and either side of it
        for (int code = 0; code < CODES; code++) begin
            boundary = step_uv / 2 - correction[code];
            run_case(boundary, 1);
            run_case(boundary - NEAR_BOUNDARY * step_uv, 1);
            run_case(boundary + NEAR_BOUNDARY * step_uv, 1);
        end
        $display("boundaries done, %0d cases, %0d failures", cases, failures);

        $display("bench_failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule

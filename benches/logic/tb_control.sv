`timescale 1ns/1ps

module tb_control;

    localparam real CLOCK_NS    = 40.0;
    localparam int  PERIOD      = 625;
    localparam int  MAX_CLOCKS  = 60000;
    localparam int  SHOWN       = 40;     // failure messages printed
    localparam int  VECTORS_MAX = 256;

    // DUT
    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] test_mode = 2'b00;
    logic       comp = 1'b0;
    logic       mod, clamp, hold, ramp_rst, ramp_dn, ramp_run, comp_clk;
    logic       test_zero, test_sel, valid;
    logic [7:0] code;
    logic [1:0] code_mode;

    always #(CLOCK_NS / 2) clk = ~clk;

    control dut (.*);

    // FAILURES AND UNKNOWNS
    int failures = 0;
    int unknowns = 0;
    bit reset_seen = 1'b0;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN) $display("FAIL at %0t: %s", $time, message);
    endtask

    always @(clk) begin
        if (rst_n === 1'b0) reset_seen = 1'b1;
        // Icarus gets $isunknown of a concatenation wrong, so the reduction is used.
        if (reset_seen && ^{mod, clamp, hold, ramp_rst, ramp_dn, ramp_run, comp_clk,
                            test_zero, test_sel, valid, code, code_mode} === 1'bx) begin
            unknowns++;
            if (unknowns <= SHOWN) $display("UNKNOWN at %0t: an output is X or Z", $time);
        end
    end

    // VECTORS
    // The channel model writes the analog constants, the detector levels to
    // convert and the code it expects for every pair of mode and level.
    real gain_step;               // divider step at the hold node, in ramp steps
    real front_end;               // preamplifier offset, cancelled by the sampler
    real comp_offset;             // keeps the ramp off exact ties with the sample
    int  vector_count = 0;
    bit  [1:0] vector_mode [VECTORS_MAX];
    real vector_level [VECTORS_MAX];
    int  vector_code [VECTORS_MAX];
    int  level_count = 0;
    real levels [VECTORS_MAX];

    task automatic load_vectors();
        string path, keyword, line;
        int file, mode, code;
        real level;
        bit [2:0] constants = 3'b000;
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#" || $sscanf(line, "%s", keyword) != 1) continue;
            if (keyword == "gain_step" && $sscanf(line, "%s %f", keyword, gain_step) == 2) constants[0] = 1'b1;
            else if (keyword == "front_end" && $sscanf(line, "%s %f", keyword, front_end) == 2) constants[1] = 1'b1;
            else if (keyword == "comparator_offset" && $sscanf(line, "%s %f", keyword, comp_offset) == 2) constants[2] = 1'b1;
            else if (keyword == "level" && $sscanf(line, "%s %f", keyword, level) == 2 && level_count < VECTORS_MAX) begin
                levels[level_count] = level;
                level_count++;
            end else if (keyword == "code" && $sscanf(line, "%s %b %f %d", keyword, mode, level, code) == 4
                         && vector_count < VECTORS_MAX) begin
                vector_mode[vector_count] = mode;
                vector_level[vector_count] = level;
                vector_code[vector_count] = code;
                vector_count++;
            end else $fatal(1, "%s: cannot read line '%s'", path, line);
        end
        $fclose(file);
        if (constants != 3'b111 || level_count == 0 || vector_count == 0)
            $fatal(1, "%s: constants %b, %0d levels, %0d codes", path, constants, level_count, vector_count);
    endtask

    // -1 when the vectors hold no code for this pair
    function automatic int expected_code(input bit [1:0] mode, input real level);
        for (int item = 0; item < vector_count; item++)
            if (vector_mode[item] == mode && vector_level[item] == level) return vector_code[item];
        return -1;
    endfunction

    // ANALOG MODEL
    // The front end gives its offset plus the detector level in the on half
    // and the divider step while test_sel is closed, all in ramp steps at the
    // hold node. The sampler keeps on minus off. The ramp, taken against its
    // twin, sits at zero while ramp_rst is high and falls or rises one step in
    // each clock of ramp_dn or ramp_run, and the negative hold node follows it
    // from where it was when hold opened. The decision after the first high one
    // is forced low, as noise at the crossing can make it, to check that only
    // the first high decision ends the count.
    real detector = 0.0;
    real off_level = 0.0;
    real held = 0.0;
    real ramp = 0.0;              // at the start of this clock
    real ramp_at_hold = 0.0;
    int  highs = 0;               // high decisions in this conversion

    function automatic real front_end_level();
        if (test_zero) return front_end;
        return front_end + (mod ? detector : 0.0) + (test_sel ? gain_step : 0.0);
    endfunction

    // The ramp moves in the middle of a clock, away from every edge that reads it.
    always @(negedge clk)
        if (ramp_rst) ramp = 0.0;
        else if (ramp_dn) ramp -= 1.0;
        else if (ramp_run) ramp += 1.0;

    always @(posedge ramp_dn) highs = 0;

    always @(posedge comp_clk) begin : decision
        bit above;
        above = ramp - ramp_at_hold > held + comp_offset;
        if (above) highs++;
        comp <= #3 above && highs != 2;
    end

    // REFERENCE COUNT AND PAIRS
    // index is the count the DUT must be in, -1 in reset. A pair starts at
    // count 312, or on the first edge after release, with the mode on
    // test_mode at that edge, and is converted in the following period.
    int  index = -1;
    int  period = 0;
    int  edges = 0;               // clock edges since release
    bit  pair_started = 1'b0;
    bit  [1:0] pair_mode = 2'b00;
    bit  pair_off_taken = 1'b0;
    bit  pair_on_taken = 1'b0;
    real pair_detector = 0.0;
    bit  convert_started = 1'b0;
    bit  [1:0] convert_mode = 2'b00;
    bit  convert_complete = 1'b0;
    real convert_detector = 0.0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            index = -1;
            edges = 0;
            pair_started = 1'b0;
            convert_started = 1'b0;
        end else begin
            edges++;
            index = (index < 0) ? 580 : (index + 1) % PERIOD;
            if (index == 0) period++;
            if (index == 312) begin
                convert_started  = pair_started;
                convert_mode     = pair_mode;
                convert_complete = pair_off_taken && pair_on_taken;
                convert_detector = pair_detector;
            end
            if (index == 312 || edges == 1) begin
                pair_started     = 1'b1;
                pair_mode        = test_mode;
                pair_off_taken   = 1'b0;
                pair_on_taken    = 1'b0;
            end
        end

    // SAMPLES
    // Both samples of a pair must see the switches of the pair's own mode. The
    // switches at the first two samples after release are kept for the reset
    // cases.
    int       off_samples = 0;    // since release
    int       on_samples = 0;
    bit [2:0] first_off_switches; // mod test_zero test_sel
    bit [2:0] first_on_switches;
    real      first_on_detector;

    always @(negedge rst_n) begin
        off_samples = 0;
        on_samples = 0;
    end

    always @(negedge clamp) begin
        #1;
        if (rst_n && pair_started) begin
            if (test_zero !== (pair_mode == 2'b01) || test_sel !== 1'b0 || mod !== 1'b0)
                fail($sformatf("off sample in mode %b with mod %b test_zero %b test_sel %b",
                               pair_mode, mod, test_zero, test_sel));
            if (off_samples == 0) first_off_switches = {mod, test_zero, test_sel};
            off_samples++;
            off_level = front_end_level();
            pair_off_taken = 1'b1;
        end
    end

    always @(negedge hold) begin
        #1;
        if (rst_n) begin
            if (!pair_off_taken) fail("on sample without an off sample");
            if (test_zero !== (pair_mode == 2'b01) || test_sel !== (pair_mode == 2'b10) || mod !== 1'b1)
                fail($sformatf("on sample in mode %b with mod %b test_zero %b test_sel %b",
                               pair_mode, mod, test_zero, test_sel));
            if (on_samples == 0) begin
                first_on_switches = {mod, test_zero, test_sel};
                first_on_detector = detector;
            end
            on_samples++;
            held = front_end_level() - off_level;
            ramp_at_hold = ramp;
            pair_detector = detector;
            pair_on_taken = 1'b1;
        end
    end

    // CYCLE CHECKS
    // Every output is compared with the timing table in the middle of the
    // high phase of each clock.
    int codes_checked = 0;
    int codes_by_mode [4] = '{0, 0, 0, 0};
    bit seen_code [256];
    logic [7:0] code_before = 8'd0;
    logic [1:0] code_mode_before = 2'b00;

    function automatic logic [6:0] table_phases(input int count);
        // mod clamp hold ramp_rst ramp_dn ramp_run comp_clk
        if (count < 0) return 7'b0111000;
        return {count <= 311,
                count >= 312 && count <= 620,
                count >= 580 || count <= 288,
                count >= 580 || count <= 289,
                count >= 291 && count <= 322,
                count >= 323 && count <= 578,
                count >= 323 && count <= 578};
    endfunction

    always @(posedge clk) begin
        #10;
        if (reset_seen) begin
            if ({mod, clamp, hold, ramp_rst, ramp_dn, ramp_run, comp_clk} !== table_phases(index))
                fail($sformatf("count %0d phases %b, table %b", index,
                               {mod, clamp, hold, ramp_rst, ramp_dn, ramp_run, comp_clk}, table_phases(index)));

            if (test_zero !== (pair_started && pair_mode == 2'b01)
                || test_sel !== (pair_started && pair_mode == 2'b10 && index <= 311))
                fail($sformatf("count %0d pair mode %b, test_zero %b test_sel %b",
                               index, pair_mode, test_zero, test_sel));

            if (valid !== (index == 579 && convert_started))
                fail($sformatf("count %0d valid %b", index, valid));

            if (!rst_n && (code !== 8'd0 || code_mode !== 2'b00))
                fail($sformatf("code %0d code_mode %b in reset", code, code_mode));

            if (valid === 1'b1) begin
                codes_checked++;
                if (!convert_complete)
                    fail("valid code from an incomplete pair");
                if (code_mode !== convert_mode)
                    fail($sformatf("code_mode %b, pair sampled in mode %b", code_mode, convert_mode));
                if (expected_code(convert_mode, convert_detector) < 0)
                    fail($sformatf("no vector for mode %b, detector %0.1f", convert_mode, convert_detector));
                else if (code !== expected_code(convert_mode, convert_detector))
                    fail($sformatf("code %0d, expected %0d (mode %b, detector %0.1f)", code,
                                   expected_code(convert_mode, convert_detector), convert_mode, convert_detector));
                else begin
                    seen_code[code] = 1'b1;
                    codes_by_mode[code_mode]++;
                end
            end else if (rst_n && (code !== code_before || code_mode !== code_mode_before))
                fail("code or code_mode changed without valid");

            code_before = code;
            code_mode_before = code_mode;
        end
    end

    // PERIOD MEASUREMENT
    // High clocks of each phase are counted between rising edges of mod,
    // together with the first and last count of each phase. Hold and ramp_rst
    // are high across the rising edge of mod, so their low clocks are counted.
    int  relative = 0;
    bit  measuring = 1'b0;
    int  periods_measured = 0;
    int  high [7];
    int  first [7];
    int  last [7];
    int  pulses = 0;                 // comp_clk rising edges
    int  pulses_outside = 0;         // comp_clk high while ramp_run is low
    int  valid_at = -1;
    int  valids = 0;                 // valid high clocks
    bit  mod_before = 1'b0;

    // high clocks, first and last count of each measured line
    task automatic table_span(input int line, output int clocks, output int from, output int to);
        case (line)
            0: begin clocks = 312; from = 0;   to = 311; end
            1: begin clocks = 309; from = 312; to = 620; end
            2: begin clocks = 291; from = 289; to = 579; end
            3: begin clocks = 290; from = 290; to = 579; end
            4: begin clocks = 32;  from = 291; to = 322; end
            5: begin clocks = 256; from = 323; to = 578; end
            default: begin clocks = 256; from = 323; to = 578; end
        endcase
    endtask

    function automatic string line_name(input int line);
        case (line)
            0: return "mod";
            1: return "clamp";
            2: return "hold open";
            3: return "ramp_rst low";
            4: return "ramp_dn";
            5: return "ramp_run";
            default: return "comp_clk";
        endcase
    endfunction

    always @(posedge comp_clk) if (measuring) pulses++;

    always @(posedge comp_clk) begin
        if ($realtime - CLOCK_NS * $floor($realtime / CLOCK_NS) != CLOCK_NS / 2)
            fail("comp_clk rose away from a clk rising edge");
    end

    always @(negedge comp_clk) begin
        if (rst_n && $realtime - CLOCK_NS * $floor($realtime / CLOCK_NS) != 0.0)
            fail("comp_clk fell away from a clk falling edge");
    end

    task automatic finish_period();
        if (relative != PERIOD - 1)
            fail($sformatf("mod period %0d clocks", relative + 1));
        for (int line = 0; line < 7; line++) begin
            int clocks, from, to;
            table_span(line, clocks, from, to);
            if (high[line] != clocks || first[line] != from || last[line] != to)
                fail($sformatf("%s high for %0d clocks from %0d to %0d, table %0d from %0d to %0d",
                               line_name(line), high[line], first[line], last[line], clocks, from, to));
        end
        if (pulses != 256 || last[6] - first[6] + 1 != 256 || pulses_outside != 0)
            fail($sformatf("%0d comp_clk pulses over %0d clocks, %0d outside ramp_run",
                           pulses, last[6] - first[6] + 1, pulses_outside));
        if (valids != 1 || valid_at != 579)
            fail($sformatf("valid high for %0d clocks, last at %0d after the mod rising edge", valids, valid_at));
        periods_measured++;
    endtask

    always @(posedge clk) begin : measure
        logic [6:0] lines;
        #10;
        if (!rst_n) measuring = 1'b0;
        else begin
            lines = {mod, clamp, !hold, !ramp_rst, ramp_dn, ramp_run, comp_clk};
            if (mod && !mod_before) begin
                if (measuring) finish_period();
                measuring = 1'b1;
                relative = 0;
                pulses = 0;
                pulses_outside = 0;
                valid_at = -1;
                valids = 0;
                for (int line = 0; line < 7; line++) begin
                    high[line] = 0;
                    first[line] = -1;
                    last[line] = -1;
                end
            end else relative++;

            if (measuring) begin
                for (int line = 0; line < 7; line++)
                    if (lines[6 - line]) begin
                        high[line]++;
                        if (first[line] < 0) first[line] = relative;
                        last[line] = relative;
                    end
                if (comp_clk && !ramp_run) pulses_outside++;
                if (valid) begin
                    valid_at = relative;
                    valids++;
                end
            end
        end
        mod_before = mod;
    end

    // RESET RELEASE
    // After release the counter enters count 580, so the clamp opens on edge
    // 42, mod rises on edge 46 and the first valid code comes on edge 625.
    int         first_clamp_open = 0;
    int         first_mod_rise = 0;
    int         first_valid = 0;
    logic       first_test_zero;
    logic [7:0] first_code;
    logic [1:0] first_code_mode;
    bit         clamp_before = 1'b1;

    always @(posedge clk) begin
        #10;
        if (!rst_n) begin
            first_clamp_open = 0;
            first_mod_rise = 0;
            first_valid = 0;
        end else begin
            if (edges == 1) first_test_zero = test_zero;
            if (!clamp && clamp_before && first_clamp_open == 0) first_clamp_open = edges;
            if (mod && first_mod_rise == 0) first_mod_rise = edges;
            if (valid && first_valid == 0) begin
                first_valid = edges;
                first_code = code;
                first_code_mode = code_mode;
            end
        end
        clamp_before = clamp;
    end

    task automatic check_release();
        if (first_clamp_open != 42 || first_mod_rise != 46 || first_valid != 625)
            fail($sformatf("after release the clamp opened on edge %0d, mod rose on %0d, first valid on %0d",
                           first_clamp_open, first_mod_rise, first_valid));
    endtask

    // The first pair after release runs in the mode held through reset, with
    // test_zero closed from the first edge, and its code is the vectors' code.
    task automatic check_first_pair(input logic [1:0] mode);
        bit zero, gain;
        int due;
        zero = mode == 2'b01;
        gain = mode == 2'b10;
        due = expected_code(mode, first_on_detector);
        if (first_test_zero !== zero)
            fail($sformatf("mode %b held through reset, test_zero %b after the first edge", mode, first_test_zero));
        if (off_samples == 0 || first_off_switches !== {1'b0, zero, 1'b0})
            fail($sformatf("mode %b held through reset, %0d off samples, first with mod test_zero test_sel %b",
                           mode, off_samples, first_off_switches));
        if (on_samples == 0 || first_on_switches !== {1'b1, zero, gain})
            fail($sformatf("mode %b held through reset, %0d on samples, first with mod test_zero test_sel %b",
                           mode, on_samples, first_on_switches));
        if (first_valid == 0 || first_code_mode !== mode || due < 0 || first_code !== due)
            fail($sformatf("mode %b held through reset, first code %0d in mode %b, expected %0d",
                           mode, first_code, first_code_mode, due));
    endtask

    task automatic check_reset_values();
        if ({mod, clamp, hold, ramp_rst, ramp_dn, ramp_run, comp_clk, test_zero, test_sel, valid} !== 10'b0111000000
            || code !== 8'd0 || code_mode !== 2'b00)
            fail($sformatf("reset outputs %b code %0d code_mode %b",
                           {mod, clamp, hold, ramp_rst, ramp_dn, ramp_run, comp_clk, test_zero, test_sel, valid},
                           code, code_mode));
    endtask

    // SEQUENCE HELPERS
    task automatic wait_count(input int count);
        do @(negedge clk); while (index != count);
    endtask

    task automatic release_reset();
        @(negedge clk);
        #5 rst_n = 1'b1;
        repeat (PERIOD + 5) @(posedge clk);
        #15 check_release();
    endtask

    // Reset comes in the given count with test_mode already at mode, and
    // mode stays on the pin through reset and release.
    task automatic reset_in_mode(input logic [1:0] mode, input int count);
        test_mode = mode;
        wait_count(count);
        @(posedge clk);
        #5 rst_n = 1'b0;
        #1 check_reset_values();
        repeat (7) @(negedge clk);
        check_reset_values();
        release_reset();
        check_first_pair(mode);
        repeat (PERIOD) @(posedge clk);
    endtask

    // The change is made in the middle of the given count, or with at_edge on
    // the edge that ends it, by a nonblocking assignment as a register of the
    // array on clk makes it, so that every register sees the old mode there.
    // The count must be below 624.
    // The first valid code in the new mode must come exactly one period after
    // the change when the register at count 312 sees it, and two periods after
    // otherwise.
    task automatic change_mode(input logic [1:0] mode, input int count, input bit at_edge = 1'b0);
        int changed_in;
        int taken_in;             // first count whose registers see the new mode
        int due;
        logic [1:0] old_mode;
        wait_count(count);
        old_mode = test_mode;
        changed_in = period;
        taken_in = at_edge ? count + 1 : count;
        if (at_edge) begin
            @(posedge clk);
            test_mode <= mode;
        end else test_mode = mode;
        due = changed_in + ((taken_in <= 311) ? 1 : 2);
        do begin
            @(posedge valid);
            #1;
            if (period < due && code_mode !== old_mode)
                fail($sformatf("code_mode %b in period %0d, old mode %b until period %0d",
                               code_mode, period, old_mode, due));
            if (period == due && code_mode !== mode)
                fail($sformatf("code_mode %b in period %0d, new mode %b due", code_mode, period, mode));
        end while (period < due);
        repeat (PERIOD) @(posedge clk);
    endtask

    // Each level is converted once, in the period after it is set.
    int  wanted [9] = '{0, 1, 33, 53, 117, 127, 128, 254, 255};

    task automatic convert_levels();
        for (int step = 0; step < level_count; step++) begin
            wait_count(400);
            detector = levels[step];
        end
        wait_count(600);
    endtask

    // SEQUENCE
    initial begin
        $timeformat(-9, 0, " ns", 0);
        load_vectors();
        #1 rst_n = 1'b0;

        // reset with mode pins moving
        repeat (3) @(negedge clk);
        check_reset_values();
        test_mode = 2'b01;
        repeat (5) @(negedge clk);
        test_mode = 2'b10;
        repeat (5) @(negedge clk);
        check_reset_values();
        test_mode = 2'b00;

        // release, zero code first
        release_reset();
        check_first_pair(2'b00);

        // mid scale and both ends
        convert_levels();

        // mode changes around the latch
        detector = 20.0;
        change_mode(2'b01, 400);
        change_mode(2'b10, 100);
        change_mode(2'b11, 580);
        change_mode(2'b01, 311);
        change_mode(2'b10, 312);
        change_mode(2'b00, 311, 1'b1);
        change_mode(2'b01, 300);

        // reset during a conversion, and during acquisition, each with a test mode held through it
        reset_in_mode(2'b01, 450);
        reset_in_mode(2'b10, 100);
        change_mode(2'b00, 200);

        // coverage
        foreach (wanted[item])
            if (!seen_code[wanted[item]]) fail($sformatf("code %0d never checked", wanted[item]));
        for (int mode = 0; mode < 4; mode++)
            if (codes_by_mode[mode] < 2) fail($sformatf("fewer than two codes checked in mode %0d", mode));
        if (periods_measured < 20) fail($sformatf("only %0d full periods measured", periods_measured));

        $display("tb_control: %0d periods measured, %0d codes checked", periods_measured, codes_checked);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        repeat (MAX_CLOCKS) @(posedge clk);
        $fatal(1, "bench did not finish within %0d clocks", MAX_CLOCKS);
    end

endmodule

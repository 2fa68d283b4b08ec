// Calibration of one line against an ideal comparator with a known line and offset.
`timescale 1ns / 1ps

module calibration_tb;

    // LINE AND DRIVER
    // G_on about 11 mS and G_lsb about 1.5 mS per side, the comparator against VDD/2.
    localparam real VDD = 1.2;
    localparam real G_ON = 11.0e-3;
    localparam real G_LSB = 1.5e-3;

    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        start = 1'b0;
    logic        side = 1'b0;
    logic        track = 1'b0;
    logic [3:0]  retained_c0 = 4'd0;
    logic [3:0]  retained_c1 = 4'd0;
    logic        busy;
    logic        done;
    logic [3:0]  c0;
    logic [3:0]  c1;
    logic [4:0]  m;
    logic [4:0]  status;
    logic [3:0]  trial_code;
    logic        trial_half;
    logic [15:0] word;
    logic        cal_swap;
    logic        cal_edge;
    logic        cal_arm;
    logic        cal_early;
    logic        cal_decision = 1'b0;
    logic        cal_valid = 1'b0;

    sucal_calibration dut (
        .clk(clk), .reset_n(reset_n), .cancel(1'b0),
        .start(start), .side(side), .track(track), .retained_c0(retained_c0), .retained_c1(retained_c1),
        .busy(busy), .done(done), .c0(c0), .c1(c1), .m(m), .status(status),
        .trial_code(trial_code), .trial_half(trial_half), .word(word), .cal_swap(cal_swap), .cal_edge(cal_edge),
        .cal_arm(cal_arm), .cal_early(cal_early), .cal_decision(cal_decision), .cal_valid(cal_valid)
    );

    always #4 clk = ~clk;

    // COMPARATOR MODEL
    real  line_code;          // line conductance in codes above G_on
    real  offset;             // comparator input offset (V), either sign
    real  early_settled;      // fraction of the step the pad has made by the early strobe
    real  early_shift;        // line at the early strobe, in codes above the line at the strobe
    logic short_line;         // reflection from an open end back by the strobe
    logic mute;               // no decision at all
    int   comparisons;
    int   protocol_errors;

    function automatic real pad_level(input logic pull_down, input int code, input logic half, input logic early);
        real g_driver, g_line, level, start_level;
        g_driver = G_ON + (code + (half ? 0.5 : 0.0)) * G_LSB;
        g_line = G_ON + (line_code + (early ? early_shift : 0.0)) * G_LSB;
        if (short_line) level = pull_down ? 0.1 * VDD : 0.9 * VDD;
        else if (pull_down) level = VDD * g_line / (g_driver + g_line);
        else level = VDD * g_driver / (g_driver + g_line);
        start_level = pull_down ? VDD : 0.0;
        if (early) level = start_level + (level - start_level) * early_settled;
        return level;
    endfunction

    // The test edge is the move of word from the hold level to the test word; the decision
    // follows about 25 ns later (serializer, tree, strobe and decision), and cal_valid falls
    // 2 ns after cal_arm.
    logic [15:0] previous_word;
    int          hold_words;
    logic [3:0]  held_code;
    logic        held_swap;
    logic        held_early;
    logic        held_half;

    always @(posedge clk) begin
        previous_word <= word;
        if (word == (cal_edge ? 16'h0000 : 16'hFFFF)) hold_words <= hold_words + 1;
        else if (!(word == 16'hFFFE && cal_edge) && !(word == 16'h0001 && !cal_edge)) hold_words <= 0;
        if (cal_arm && (cal_edge ? word == 16'hFFFE : word == 16'h0001) && word != previous_word) begin
            if (hold_words < 4) protocol_errors = protocol_errors + 1;
            held_code = trial_code;
            held_swap = cal_swap;
            held_early = cal_early;
            held_half = trial_half;
            if (!mute) fork decide(); join_none
        end
    end

    task automatic decide();
        real pad;
        logic raw;
        #25;
        pad = pad_level(!cal_edge, held_code, held_half, held_early);
        if (trial_code != held_code || cal_swap != held_swap || cal_early != held_early || trial_half != held_half)
            protocol_errors = protocol_errors + 1;
        // input order 0: pad on the + input; order 1: swapped
        raw = held_swap ? (VDD / 2.0 - pad + offset > 0.0) : (pad - VDD / 2.0 + offset > 0.0);
        if (cal_arm) begin
            cal_decision = raw;
            #0.2 cal_valid = 1'b1;
            comparisons = comparisons + 1;
        end
    endtask

    always @(negedge cal_arm) begin
        #2 cal_valid = 1'b0;
        cal_decision = 1'b0;
    end

    // EXPECTED RESULT
    // The threshold in codes that one input order sees: the pad reads above at VDD/2 - offset
    // in order 0 and at VDD/2 + offset in order 1.
    function automatic real threshold(input logic pull_down, input logic swap);
        real level, g_line, ratio, g_threshold;
        level = VDD / 2.0 + (swap ? offset : -offset);
        g_line = G_ON + line_code * G_LSB;
        ratio = level / VDD;
        // pull-up: level = VDD g / (g + g_line); pull-down: level = VDD g_line / (g + g_line)
        g_threshold = pull_down ? g_line * (1.0 - ratio) / ratio : g_line * ratio / (1.0 - ratio);
        return (g_threshold - G_ON) / G_LSB;
    endfunction

    // The largest code that reads weaker, -1 if code 0 reads stronger, 15 if code 15 reads weaker.
    function automatic int expected_code(input logic pull_down, input logic swap);
        real x;
        int c;
        x = threshold(pull_down, swap);
        if (x <= 0.0) return -1;
        c = $rtoi(x);
        if (real'(c) == x) c = c - 1;
        return c > 15 ? 15 : c;
    endfunction

    // RUNS
    int cases;
    int failures;
    int skipped_plateau_codes;

    task automatic calibrate(input logic pull_down, input logic tracking);
        int cycles;
        side = pull_down;
        track = tracking;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        while (!done && cycles < 5000) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        if (!done) begin
            $display("FAIL no result");
            failures = failures + 1;
        end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic check_case(input logic pull_down, input string name);
        int e0, e1;
        logic range_low, range_high;
        int expected_m;
        real error;
        real mean;
        e0 = expected_code(pull_down, 1'b0);
        e1 = expected_code(pull_down, 1'b1);
        range_low = e0 < 0 || e1 < 0;
        range_high = e0 > 14 || e1 > 14;
        calibrate(pull_down, 1'b0);
        cases = cases + 1;
        if (range_low || range_high) begin
            if (m != 5'd16 || status[0] || (range_low && !status[1] && !status[2]) || (range_high && !status[2] && !status[1])) begin
                $display("FAIL %s %s line %0.2f offset %0.0f mV: expected a range failure, m %0d status %b",
                         name, pull_down ? "pd" : "pu", line_code, offset * 1e3, m, status);
                failures = failures + 1;
            end
        end else begin
            expected_m = e0 + e1 + 1;
            mean = (threshold(pull_down, 1'b0) + threshold(pull_down, 1'b1)) / 2.0;
            error = m / 2.0 - mean;
            if (e0 >= 14 || e1 >= 14 || e0 <= 1 || e1 <= 1) skipped_plateau_codes = skipped_plateau_codes + 1;
            if (m != 5'(expected_m) || status != 5'b00001 || c0 != 4'(e0) || c1 != 4'(e1)
                || error > 0.5 + 1e-9 || error < -0.5 - 1e-9) begin
                $display("FAIL %s %s line %0.2f offset %0.0f mV: c0 %0d c1 %0d m %0d status %b, expected c0 %0d c1 %0d m %0d",
                         name, pull_down ? "pd" : "pu", line_code, offset * 1e3, c0, c1, m, status, e0, e1, expected_m);
                failures = failures + 1;
            end
        end
    endtask

    real offsets [5] = '{0.0, 0.020, -0.020, 0.040, -0.040};
    real worst_error;

    initial begin
        failures = 0;
        cases = 0;
        comparisons = 0;
        protocol_errors = 0;
        skipped_plateau_codes = 0;
        line_code = 8.0;
        offset = 0.0;
        early_settled = 1.0;
        early_shift = 0.0;
        short_line = 1'b0;
        mute = 1'b0;
        hold_words = 0;
        previous_word = '0;
        repeat (3) @(posedge clk);
        reset_n = 1'b1;
        repeat (3) @(posedge clk);

        // SWEEP
        // The line moves across the code range in tenths of a code, with offsets of both signs.
        for (int side_index = 0; side_index < 2; side_index++) begin
            for (int o = 0; o < 5; o++) begin
                offset = offsets[o];
                for (int tenth = -5; tenth <= 155; tenth = tenth + 3) begin
                    line_code = tenth / 10.0 + 0.013;
                    check_case(side_index == 1, "sweep");
                end
            end
        end
        $display("sweep cases = %0d", cases);
        $display("cases with c <= 1 or c >= 14 (a plateau code off the ends) = %0d", skipped_plateau_codes);

        // HALF-LSB RESULT WITHIN HALF A CODE
        // With no offset the result is the code below the line plus half a code.
        worst_error = 0.0;
        offset = 0.0;
        for (int tenth = 10; tenth <= 130; tenth++) begin
            line_code = tenth / 10.0 + 0.05;
            calibrate(1'b0, 1'b0);
            if (magnitude(m / 2.0 - line_code) > worst_error) worst_error = magnitude(m / 2.0 - line_code);
        end
        $display("worst |m/2 - line| with no offset = %0.3f codes", worst_error);
        if (worst_error > 0.5) begin
            $display("FAIL result more than half a code from the line");
            failures = failures + 1;
        end

        // PLATEAU CODE OFF THE END
        // 30 mV of offset puts c0 at 14, where c0 + 1 is code 15, the last in range, and at 1 on a
        // low line, where c0 - 2 is skipped and order 1 stands for it.
        line_code = 12.4;
        offset = -0.030;
        calibrate(1'b0, 1'b0);
        $display("line 12.4 offset -30 mV: c0 %0d c1 %0d m %0d status %b", c0, c1, m, status);
        if (status != 5'b00001 || c0 != 4'd14 || m != 5'(expected_code(1'b0, 1'b0) + expected_code(1'b0, 1'b1) + 1)) begin
            $display("FAIL line 12.4 with 30 mV of offset");
            failures = failures + 1;
        end
        line_code = 2.5;
        offset = 0.030;
        calibrate(1'b0, 1'b0);
        $display("line 2.5 offset 30 mV: c0 %0d c1 %0d m %0d status %b", c0, c1, m, status);
        if (status != 5'b00001 || c0 > 4'd1 || c1 < 4'd2
            || m != 5'(expected_code(1'b0, 1'b0) + expected_code(1'b0, 1'b1) + 1)) begin
            $display("FAIL line 2.5 with 30 mV of offset");
            failures = failures + 1;
        end

        // EARLY READING AGAINST THE STROBE'S
        // A healthy line reads 0.3 to 1.8 codes stronger at the early strobe (the package's
        // reflection), and a flat line or one up to 0.4 codes weaker must pass at every fraction
        // of a code and offset. A line that reads 1.1 codes or more weaker early (a reflection
        // arriving, a lumped load) must fail. The shift is in the line's conductance, which 40 mV
        // of offset scales by up to 14% in one order. An order that ends at code 14 compares code
        // 15 alone, so the lines reading weaker early leave those cases out.
        begin
            real shifts [6] = '{-0.3, -1.0, -1.6, 0.0, 0.4, 1.1};
            int missed;
            for (int s = 0; s < 6; s++) begin
                early_shift = shifts[s];
                missed = 0;
                for (int side_index = 0; side_index < 2; side_index++)
                    for (int o = 0; o < 5; o++) begin
                        offset = offsets[o];
                        for (int tenth = 25; tenth <= 125; tenth = tenth + 1) begin
                            line_code = tenth / 10.0 + 0.013;
                            if (expected_code(side_index == 1, 1'b0) < 0 || expected_code(side_index == 1, 1'b1) < 0
                                || expected_code(side_index == 1, 1'b0) > 14 || expected_code(side_index == 1, 1'b1) > 14)
                                continue;
                            if (early_shift > 0.0 && (expected_code(side_index == 1, 1'b0) == 14
                                                      || expected_code(side_index == 1, 1'b1) == 14))
                                continue;
                            calibrate(side_index == 1, 1'b0);
                            cases = cases + 1;
                            if (early_shift > 1.0 ? (status != 5'b01000 || m != 5'd16) : (status != 5'b00001)) begin
                                if (missed == 0)
                                    $display("FAIL early shift %0.1f %s line %0.2f offset %0.0f mV: c0 %0d c1 %0d m %0d status %b",
                                             early_shift, side_index == 1 ? "pd" : "pu", line_code, offset * 1e3, c0, c1, m, status);
                                missed = missed + 1;
                            end
                        end
                    end
                $display("early shift %0.1f codes: %0d cases missed", early_shift, missed);
                if (missed != 0) failures = failures + 1;
            end
            early_shift = 0.0;
        end

        // END OF THE RANGE
        // A lumped load whose search ends at code 14 in both orders reads weaker early; c + 2 is
        // then taken as code 15.
        line_code = 14.3;
        offset = 0.0;
        early_shift = 1.5;
        calibrate(1'b0, 1'b0);
        $display("line 14.3, 1.5 codes weaker early: c0 %0d c1 %0d m %0d status %b", c0, c1, m, status);
        if (status != 5'b01000 || m != 5'd16 || c0 != 4'd14 || c1 != 4'd14) begin
            $display("FAIL a line at code 14 reading weaker early is not flagged");
            failures = failures + 1;
        end
        early_shift = 0.0;

        // PLATEAU FAILURE
        // A lumped load: the pad has made only 80% of its step by the early strobe.
        line_code = 7.3;
        offset = 0.010;
        early_settled = 0.8;
        for (int pull_down = 0; pull_down < 2; pull_down++) begin
            calibrate(pull_down == 1, 1'b0);
            $display("lumped load %s: m %0d status %b", pull_down ? "pd" : "pu", m, status);
            if (status != 5'b01000 || m != 5'd16) begin
                $display("FAIL lumped load not flagged as no plateau");
                failures = failures + 1;
            end
        end
        early_settled = 1.0;

        // LINE TOO SHORT
        short_line = 1'b1;
        calibrate(1'b0, 1'b0);
        $display("short line: m %0d status %b", m, status);
        if (status != 5'b00010 || m != 5'd16) begin
            $display("FAIL short line not flagged");
            failures = failures + 1;
        end
        short_line = 1'b0;

        // TRACKING STEP
        // Calibrated at 6.3 codes, then the line moves by 0.6 codes up and back, under one code.
        offset = 0.015;
        line_code = 6.3;
        calibrate(1'b1, 1'b0);
        retained_c0 = c0;
        retained_c1 = c1;
        line_code = 6.9;
        calibrate(1'b1, 1'b1);
        $display("tracking up: c0 %0d c1 %0d m %0d status %b, expected c0 %0d c1 %0d",
                 c0, c1, m, status, expected_code(1'b1, 1'b0), expected_code(1'b1, 1'b1));
        if (status != 5'b00001 || c0 != 4'(expected_code(1'b1, 1'b0)) || c1 != 4'(expected_code(1'b1, 1'b1))) begin
            $display("FAIL tracking step up");
            failures = failures + 1;
        end
        retained_c0 = c0;
        retained_c1 = c1;
        line_code = 6.3;
        calibrate(1'b1, 1'b1);
        $display("tracking down: c0 %0d c1 %0d m %0d status %b, expected c0 %0d c1 %0d",
                 c0, c1, m, status, expected_code(1'b1, 1'b0), expected_code(1'b1, 1'b1));
        if (status != 5'b00001 || c0 != 4'(expected_code(1'b1, 1'b0)) || c1 != 4'(expected_code(1'b1, 1'b1))) begin
            $display("FAIL tracking step down");
            failures = failures + 1;
        end

        // NO DECISION
        mute = 1'b1;
        calibrate(1'b0, 1'b0);
        $display("no decision: m %0d status %b", m, status);
        if (status != 5'b10000 || m != 5'd16) begin
            $display("FAIL missing decision not flagged as a time-out");
            failures = failures + 1;
        end
        mute = 1'b0;

        if (protocol_errors != 0) begin
            $display("FAIL %0d comparisons broke the hold or held-setting rules", protocol_errors);
            failures = failures + 1;
        end
        $display("comparisons = %0d", comparisons);
        $display("calibration_failures = %0d", failures);
        if (failures != 0) $fatal(1, "calibration test failed");
        $finish;
    end

endmodule

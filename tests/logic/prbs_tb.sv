// PRBS7 generator against the measurement program's sequence, and checker loopbacks.
`timescale 1ns / 1ps

module prbs_tb;

    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        generate_enable = 1'b0;
    logic [15:0] generate_word;
    logic [15:0] check_word = '0;
    logic [1:0]  check_valid = '0;
    logic        check_clear = 1'b0;
    logic        accumulate = 1'b0;
    logic        clear_totals = 1'b0;
    logic [7:0]  burst_errors_rise;
    logic [7:0]  burst_errors_fall;
    logic [15:0] total_errors_rise;
    logic [15:0] total_errors_fall;

    sucal_prbs dut (
        .clk(clk), .reset_n(reset_n),
        .generate_enable(generate_enable), .generate_word(generate_word),
        .check_word(check_word), .check_valid(check_valid), .check_clear(check_clear),
        .accumulate(accumulate), .clear_totals(clear_totals),
        .burst_errors_rise(burst_errors_rise), .burst_errors_fall(burst_errors_fall),
        .total_errors_rise(total_errors_rise), .total_errors_fall(total_errors_fall)
    );

    always #4 clk = ~clk;

    // First 48 bits of `sucal_measure prbs7` (seed 0x7F), bit 0 of each word sent first.
    localparam logic [47:0] REFERENCE = {16'h5734, 16'h4F14, 16'h3040};

    logic [15:0] stream [64];
    int failures;

    task automatic expect_errors(input string name, input int rise_min, input int rise_max,
                                 input int fall_min, input int fall_max);
        $display("%s: rise errors %0d, fall errors %0d", name, burst_errors_rise, burst_errors_fall);
        if (burst_errors_rise < rise_min || burst_errors_rise > rise_max
            || burst_errors_fall < fall_min || burst_errors_fall > fall_max) begin
            $display("FAIL %s", name);
            failures = failures + 1;
        end
    endtask

    // Send words first to last of the stream with one bit flipped (none if flip < 0). With
    // odd_start the first word carries only its high byte, as a burst that starts in the
    // second slot of a core cycle; the last word then carries only its low byte.
    task automatic send(input int first, input int last, input int flip, input logic odd_start);
        @(negedge clk) check_clear = 1'b1;
        @(negedge clk) check_clear = 1'b0;
        for (int w = first; w <= last; w++) begin
            check_word = stream[w];
            for (int b = 0; b < 16; b++) if (16 * w + b == flip) check_word[b] = ~check_word[b];
            check_valid = 2'b11;
            if (odd_start && w == first) check_valid = 2'b10;
            if (odd_start && w == last) check_valid = 2'b01;
            @(negedge clk);
        end
        check_valid = 2'b00;
        @(negedge clk);
    endtask

    initial begin
        failures = 0;
        repeat (2) @(negedge clk);
        reset_n = 1'b1;

        // GENERATOR
        generate_enable = 1'b1;
        for (int w = 0; w < 64; w++) begin
            @(negedge clk);
            stream[w] = generate_word;
        end
        generate_enable = 1'b0;
        for (int w = 0; w < 3; w++) begin
            if (stream[w] != REFERENCE[16*w +: 16]) begin
                $display("FAIL generator word %0d is %h, the measurement program's is %h", w, stream[w], REFERENCE[16*w +: 16]);
                failures = failures + 1;
            end
        end
        // the sequence repeats after 127 bits and not before
        for (int b = 0; b < 16 * 64 - 127; b++) begin
            if (stream[b / 16][b % 16] != stream[(b + 127) / 16][(b + 127) % 16]) begin
                $display("FAIL period at bit %0d", b);
                failures = failures + 1;
                break;
            end
        end

        // LOOPBACKS
        send(0, 15, -1, 1'b0);
        expect_errors("loopback", 0, 0, 0, 0);
        send(20, 40, -1, 1'b1);
        expect_errors("loopback from a second slot", 0, 0, 0, 0);
        // one wrong bit is flagged up to three times, in its own slicer only
        send(0, 15, 100, 1'b0);
        expect_errors("error in bit 100 (rise slicer)", 1, 3, 0, 0);
        send(0, 15, 101, 1'b0);
        expect_errors("error in bit 101 (fall slicer)", 0, 0, 1, 3);
        // a burst slipped by a bit is still PRBS7, so only a checker with positions sees it
        for (int w = 0; w < 63; w++) stream[w] = {stream[w + 1][0], stream[w][15:1]};
        send(0, 15, -1, 1'b0);
        expect_errors("stream shifted by one bit", 0, 0, 0, 0);

        // TOTALS
        accumulate = 1'b1;
        send(0, 15, 37, 1'b0);
        send(0, 15, 38, 1'b0);
        accumulate = 1'b0;
        $display("totals: rise %0d, fall %0d", total_errors_rise, total_errors_fall);
        if (total_errors_rise == 0 || total_errors_fall == 0) begin
            $display("FAIL totals");
            failures = failures + 1;
        end
        @(negedge clk) clear_totals = 1'b1;
        @(negedge clk) clear_totals = 1'b0;
        if (total_errors_rise != 0 || total_errors_fall != 0) begin
            $display("FAIL totals not cleared");
            failures = failures + 1;
        end

        // a read path stuck low satisfies the recurrence and must still fail
        for (int w = 0; w < 16; w++) stream[w] = '0;
        send(0, 15, -1, 1'b0);
        expect_errors("all zeros", 50, 255, 50, 255);

        $display("prbs_failures = %0d", failures);
        if (failures != 0) $fatal(1, "PRBS test failed");
        $finish;
    end

endmodule

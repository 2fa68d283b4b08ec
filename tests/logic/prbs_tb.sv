// PRBS7 generator against the measurement program's sequence, and checker loopbacks.
`timescale 1ns / 1ps

module prbs_tb;

    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        generate_enable = 1'b0;
    logic [15:0] generate_word;
    logic [15:0] check_word = '0;
    logic [1:0]  check_valid = '0;
    logic [7:0]  check_index = '0;
    logic        check_odd = 1'b0;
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
        .check_word(check_word), .check_valid(check_valid), .check_index(check_index),
        .check_odd(check_odd), .check_clear(check_clear),
        .accumulate(accumulate), .clear_totals(clear_totals),
        .burst_errors_rise(burst_errors_rise), .burst_errors_fall(burst_errors_fall),
        .total_errors_rise(total_errors_rise), .total_errors_fall(total_errors_fall)
    );

    always #4 clk = ~clk;

    // First 48 bits of `sucal_measure prbs7` (seed 0x7F), bit 0 of each word sent first.
    localparam logic [47:0] REFERENCE = {16'h5734, 16'h4F14, 16'h3040};

    // The read burst, `sucal_measure prbs7 --seed 0x40 --count 128`, first bit on the left
    string read_burst =
        "10000011000010100011110010001011001110101001111101000011100010010011011010110111101100011010010111011100110010101011111110000001";

    logic [15:0]  stream [64];
    logic [127:0] burst;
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

    // Sends the 16 aligned words of a burst, two a cycle, with bits shifted by shift places
    // (later bits move down) and one bit flipped (none if flip < 0). With odd_start the first
    // word comes alone in the high half, as a burst that starts in the second slot of a core
    // cycle, and the last word alone in the low half.
    task automatic send(input int shift, input int flip, input logic odd_start);
        logic [135:0] bits;
        int word;
        bits = {8'h00, burst} >> shift;
        if (shift < 0) bits = {8'h00, burst} << -shift;
        if (flip >= 0) bits[flip] = ~bits[flip];
        @(negedge clk) check_clear = 1'b1;
        @(negedge clk) check_clear = 1'b0;
        word = 0;
        while (word < 16) begin
            check_valid = 2'b11;
            if (odd_start && word == 0) begin
                check_valid = 2'b10;
                check_word = {bits[7:0], 8'hA5};
                check_index = {4'd0, 4'd15};
                word = 1;
            end else if (odd_start && word == 15) begin
                check_valid = 2'b01;
                check_word = {8'h5A, bits[127:120]};
                check_index = {4'd0, 4'd15};
                word = 16;
            end else begin
                check_word = bits[8*word +: 16];
                check_index = {4'(word + 1), 4'(word)};
                word = word + 2;
            end
            @(negedge clk);
        end
        check_valid = 2'b00;
        @(negedge clk);
    endtask

    initial begin
        failures = 0;
        for (int k = 0; k < 128; k++) burst[k] = read_burst[k] == "1";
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

        // CHECKER
        send(0, -1, 1'b0);
        expect_errors("burst in position", 0, 0, 0, 0);
        send(0, -1, 1'b1);
        expect_errors("burst in position from a second slot", 0, 0, 0, 0);
        // one wrong bit is one error, in the slicer that read it
        send(0, 100, 1'b0);
        expect_errors("error in bit 100 (rise slicer)", 1, 1, 0, 0);
        send(0, 101, 1'b0);
        expect_errors("error in bit 101 (fall slicer)", 0, 0, 1, 1);
        check_odd = 1'b1;
        send(0, 100, 1'b0);
        expect_errors("error in bit 100 at an odd alignment (fall slicer)", 0, 0, 1, 1);
        check_odd = 1'b0;
        send(0, 0, 1'b0);
        expect_errors("first bit lost", 1, 1, 0, 0);
        send(0, 127, 1'b1);
        expect_errors("last bit lost", 0, 0, 1, 1);
        // a burst slipped by a bit or a word is still PRBS7, and every slip is caught
        send(1, -1, 1'b0);
        expect_errors("burst one bit early", 20, 255, 20, 255);
        send(-1, -1, 1'b0);
        expect_errors("burst one bit late", 20, 255, 20, 255);
        send(8, -1, 1'b0);
        expect_errors("burst one word early", 20, 255, 20, 255);
        send(-8, -1, 1'b1);
        expect_errors("burst one word late", 20, 255, 20, 255);

        // TOTALS
        accumulate = 1'b1;
        send(0, 37, 1'b0);
        send(0, 38, 1'b0);
        accumulate = 1'b0;
        $display("totals: rise %0d, fall %0d", total_errors_rise, total_errors_fall);
        if (total_errors_rise != 1 || total_errors_fall != 1) begin
            $display("FAIL totals");
            failures = failures + 1;
        end
        @(negedge clk) clear_totals = 1'b1;
        @(negedge clk) clear_totals = 1'b0;
        if (total_errors_rise != 0 || total_errors_fall != 0) begin
            $display("FAIL totals not cleared");
            failures = failures + 1;
        end

        // a read path stuck low
        burst = '0;
        send(0, -1, 1'b0);
        for (int k = 0; k < 128; k++) burst[k] = read_burst[k] == "1";
        expect_errors("all zeros", 20, 255, 20, 255);

        $display("prbs_failures = %0d", failures);
        if (failures != 0) $fatal(1, "PRBS test failed");
        $finish;
    end

endmodule

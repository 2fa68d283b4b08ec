// PRBS7 generator and in-position read burst checker of one DQ, 16 bits a core cycle.
module sucal_prbs (
    input  logic        clk,
    input  logic        reset_n,

    input  logic        generate_enable,
    output logic [15:0] generate_word,      // bit 0 is sent first

    input  logic [15:0] check_word,         // two aligned 8-bit words of the burst
    input  logic [1:0]  check_valid,        // bits 7:0 and bits 15:8 of check_word
    input  logic [7:0]  check_index,        // burst word of each half, 3:0 for bits 7:0
    input  logic        check_odd,          // odd alignment: even burst bits came from the fall slicer
    input  logic        check_clear,
    input  logic        accumulate,
    input  logic        clear_totals,
    output logic [7:0]  burst_errors_rise,
    output logic [7:0]  burst_errors_fall,
    output logic [15:0] total_errors_rise,
    output logic [15:0] total_errors_fall
);

    // Each new bit is the bit sent six bits earlier XOR the one sent seven bits earlier
    // (x^7 + x^6 + 1). The state holds the last seven bits, the newest in bit 0.
    localparam logic [6:0] SEED = 7'h7F;

    // Every read burst carries these 128 bits of the same sequence from seed 0x40, bit k sent
    // k-th. Its first and last bits are ones, so a lost edge at either end shows.
    localparam logic [127:0] READ_BURST = 128'h81FD533BA58DED6C91C2F95CD13C50C1;

    function automatic logic [22:0] prbs_step(input logic [6:0] state);
        logic [6:0]  next;
        logic [15:0] word;
        next = state;
        word = '0;
        for (int i = 0; i < 16; i++) begin
            word[i] = next[6] ^ next[5];
            next = {next[5:0], word[i]};
        end
        return {next, word};
    endfunction

    // GENERATOR
    logic [6:0] generator_state;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            generator_state <= SEED;
            generate_word <= '0;
        end else if (generate_enable) begin
            {generator_state, generate_word} <= prbs_step(generator_state);
        end
    end

    // CHECKER
    // Each bit is compared with the burst bit sent in its place, so a lost, doubled or shifted
    // bit is an error. An error is charged to the slicer that read the bit: the rise slicer
    // takes the even bits of the raw FIFO stream, which are the odd burst bits when the
    // alignment is odd.
    logic [15:0] mismatch;
    logic [7:0]  flags_rise;
    logic [7:0]  flags_fall;

    always_comb begin
        for (int half = 0; half < 2; half++) begin
            for (int b = 0; b < 8; b++) begin
                mismatch[8*half + b] = check_valid[half]
                    && check_word[8*half + b] != READ_BURST[{check_index[4*half +: 4], 3'(b)}];
            end
        end
        for (int i = 0; i < 8; i++) begin
            flags_rise[i] = mismatch[2*i + (check_odd ? 1 : 0)];
            flags_fall[i] = mismatch[2*i + (check_odd ? 0 : 1)];
        end
    end

    // COUNTERS
    function automatic logic [3:0] count_ones(input logic [7:0] bits);
        logic [3:0] count;
        count = '0;
        for (int i = 0; i < 8; i++) count = count + {3'b000, bits[i]};
        return count;
    endfunction

    function automatic logic [7:0] add_burst(input logic [7:0] total, input logic [3:0] count);
        logic [8:0] sum;
        sum = {1'b0, total} + {5'b00000, count};
        return sum[8] ? 8'hFF : sum[7:0];
    endfunction

    function automatic logic [15:0] add_total(input logic [15:0] total, input logic [3:0] count);
        logic [16:0] sum;
        sum = {1'b0, total} + {13'b0, count};
        return sum[16] ? 16'hFFFF : sum[15:0];
    endfunction

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            burst_errors_rise <= '0;
            burst_errors_fall <= '0;
        end else if (check_clear) begin
            burst_errors_rise <= '0;
            burst_errors_fall <= '0;
        end else begin
            burst_errors_rise <= add_burst(burst_errors_rise, count_ones(flags_rise));
            burst_errors_fall <= add_burst(burst_errors_fall, count_ones(flags_fall));
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            total_errors_rise <= '0;
            total_errors_fall <= '0;
        end else if (clear_totals) begin
            total_errors_rise <= '0;
            total_errors_fall <= '0;
        end else if (accumulate) begin
            total_errors_rise <= add_total(total_errors_rise, count_ones(flags_rise));
            total_errors_fall <= add_total(total_errors_fall, count_ones(flags_fall));
        end
    end

endmodule

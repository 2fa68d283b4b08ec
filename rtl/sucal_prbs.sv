// PRBS7 generator and self-synchronising checker of one DQ, 16 bits a core cycle.
module sucal_prbs (
    input  logic        clk,
    input  logic        reset_n,

    input  logic        generate_enable,
    output logic [15:0] generate_word,      // bit 0 is sent first

    input  logic [15:0] check_word,         // bit 0 first, two FIFO words
    input  logic [1:0]  check_valid,        // bits 7:0 and bits 15:8 of check_word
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

    // SLICER ORDER
    // Even bits of a word come from the rise slicer and odd bits from the fall slicer
    // (read_data bit 0 is the first rise bit, bit 1 the first fall bit). Every second bit of
    // a PRBS7 stream is again the same PRBS7 sequence, so each slicer's bits are checked
    // on their own and an error is charged to the slicer that made it. One wrong bit raises
    // up to three error flags, all in its own slicer.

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

    function automatic logic [7:0] slicer_bits(input logic [15:0] word, input logic odd);
        logic [7:0] bits;
        for (int i = 0; i < 8; i++) bits[i] = word[2 * i + (odd ? 1 : 0)];
        return bits;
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

    // CHECKERS
    logic [7:0] flags_rise;
    logic [7:0] flags_fall;

    for (genvar slicer = 0; slicer < 2; slicer++) begin : g_slicer
        logic [6:0]  history;       // oldest bit in bit 0
        logic [2:0]  history_count; // valid history bits, saturating at 7
        logic [7:0]  bits;
        logic [7:0]  packed_bits;   // valid bits of this word, oldest first
        logic [3:0]  new_count;
        logic [14:0] stream;
        logic [7:0]  flags;

        assign bits = slicer_bits(check_word, slicer == 1);

        always_comb begin
            // A high word without a low word only starts a burst, so it is packed down.
            packed_bits = check_valid[0] ? bits : {4'b0000, bits[7:4]};
            new_count = 4'(check_valid[0] ? 4 : 0) + 4'(check_valid[1] ? 4 : 0);
            stream = {packed_bits, history};
            // Seven zeros in a row never occur in PRBS7 but satisfy its recurrence, so a dead
            // read path would pass. They are flagged as an error.
            for (int i = 0; i < 8; i++) begin
                flags[i] = (4'(i) < new_count) && (4'(history_count) + 4'(i) >= 4'd7)
                         && ((stream[i + 7] ^ stream[i + 1] ^ stream[i]) || stream[i +: 7] == '0);
            end
        end

        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                history <= '0;
                history_count <= '0;
            end else if (check_clear) begin
                history <= '0;
                history_count <= '0;
            end else begin
                case (new_count)
                    4'd4: history <= stream[10:4];
                    4'd8: history <= stream[14:8];
                    default: history <= history;
                endcase
                history_count <= (4'(history_count) + new_count >= 4'd7) ? 3'd7 : history_count + new_count[2:0];
            end
        end
    end

    assign flags_rise = g_slicer[0].flags;
    assign flags_fall = g_slicer[1].flags;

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

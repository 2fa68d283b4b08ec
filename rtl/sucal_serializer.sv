// Serial side of the byte lane at 250 MHz: write words out as two 8-bit halves, FIFO words in.
module sucal_serializer #(
    parameter int DQ_COUNT     = 1,
    parameter int FIFO_LATENCY = 1   // slots from read_word to read_data, 1 if the FIFO retimes on ck4
) (
    input  logic                   clk,              // 125 MHz core clock
    input  logic                   clk_serial,       // 250 MHz, rising edges on the core's
    input  logic                   reset_n,          // core domain
    input  logic                   serial_reset_n,   // serial domain

    // CORE SIDE
    input  logic [16*DQ_COUNT-1:0] write_words,
    input  logic [1:0]             gate_pair,        // bit 0 for the first 4 ns slot of the cycle
    input  logic [3:0]             read_word_pair,   // bits 1:0 for the first slot
    input  logic [1:0]             fifo_reset_pair,
    output logic [16*DQ_COUNT-1:0] read_words,       // per DQ, the first slot's FIFO word in bits 7:0

    // SERIAL SIDE
    output logic [8*DQ_COUNT-1:0]  wr_data,          // bit 0 first
    output logic                   dqs_gate,
    output logic [1:0]             read_word,
    output logic                   fifo_reset,
    input  logic [8*DQ_COUNT-1:0]  read_data
);

    // SLOT PHASE
    // The core toggle is launched on a core edge and first seen on the serial edge 4 ns later,
    // which is therefore the first slot of that core cycle. Every core-to-serial and
    // serial-to-core path gets a 4 ns half of the core cycle.
    logic core_toggle;
    logic serial_toggle;
    logic first_slot;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) core_toggle <= 1'b0;
        else core_toggle <= ~core_toggle;
    end

    assign first_slot = core_toggle ^ serial_toggle;

    always_ff @(posedge clk_serial or negedge serial_reset_n) begin
        if (!serial_reset_n) serial_toggle <= 1'b0;
        else serial_toggle <= core_toggle;
    end

    // WRITE AND CONTROL SLOTS
    logic [8*DQ_COUNT-1:0] second_data;
    logic                  second_gate;
    logic [1:0]            second_read_word;
    logic                  second_fifo_reset;

    always_ff @(posedge clk_serial or negedge serial_reset_n) begin
        if (!serial_reset_n) begin
            wr_data <= '0;
            second_data <= '0;
            dqs_gate <= 1'b0;
            second_gate <= 1'b0;
            read_word <= '0;
            second_read_word <= '0;
            fifo_reset <= 1'b1;
            second_fifo_reset <= 1'b1;
        end else if (first_slot) begin
            for (int dq = 0; dq < DQ_COUNT; dq++) begin
                wr_data[8*dq +: 8] <= write_words[16*dq +: 8];
                second_data[8*dq +: 8] <= write_words[16*dq + 8 +: 8];
            end
            dqs_gate <= gate_pair[0];
            second_gate <= gate_pair[1];
            read_word <= read_word_pair[1:0];
            second_read_word <= read_word_pair[3:2];
            fifo_reset <= fifo_reset_pair[0];
            second_fifo_reset <= fifo_reset_pair[1];
        end else begin
            wr_data <= second_data;
            dqs_gate <= second_gate;
            read_word <= second_read_word;
            fifo_reset <= second_fifo_reset;
        end
    end

    // READ SLOTS
    // read_data answers a read_word FIFO_LATENCY slots later and is sampled at the end of that
    // slot. The two FIFO words of a core cycle are paired on the serial edge after the second
    // one arrives and taken into a core register before any logic, so the checkers get a whole
    // core cycle. They reach the core 3 + FIFO_LATENCY core cycles after the core cycle that
    // sent the two read_word values.
    logic [8*DQ_COUNT-1:0]  previous_data;
    logic [16*DQ_COUNT-1:0] serial_words;
    logic                   pair_edge;

    assign pair_edge = (FIFO_LATENCY == 0) ? first_slot : !first_slot;

    always_ff @(posedge clk_serial or negedge serial_reset_n) begin
        if (!serial_reset_n) begin
            previous_data <= '0;
            serial_words <= '0;
        end else begin
            previous_data <= read_data;
            if (pair_edge)
                for (int dq = 0; dq < DQ_COUNT; dq++)
                    serial_words[16*dq +: 16] <= {read_data[8*dq +: 8], previous_data[8*dq +: 8]};
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) read_words <= '0;
        else read_words <= serial_words;
    end

endmodule

// Counts the top's output bits that are unknown during and after reset, at 1 and 8 lines.
`timescale 1ns / 1ps

module reset_tb;

    int unknown_total;

    reset_lane #(.DQ_COUNT(1)) slice ();
    reset_lane #(.DQ_COUNT(8)) byte_lane ();

    initial begin
        wait (slice.finished && byte_lane.finished);
        unknown_total = slice.unknown_count + byte_lane.unknown_count + slice.reads_unknown + byte_lane.reads_unknown;
        $display("reset_unknown_outputs = %0d", unknown_total);
        if (unknown_total != 0) $fatal(1, "unknown outputs after reset");
        $finish;
    end

endmodule

module reset_lane;

    parameter int DQ_COUNT = 8;

    logic                   clk = 1'b0;
    logic                   clk_serial = 1'b1;
    logic                   reset_n;
    logic [7:0]             reg_address = '0;
    logic [15:0]            reg_write_data = '0;
    logic                   reg_write = 1'b0;
    logic [DQ_COUNT-1:0]    cal_decision = '0;
    logic [DQ_COUNT-1:0]    cal_valid = '0;
    logic [8*DQ_COUNT-1:0]  read_data = '0;
    logic                   dqs_level = 1'b0;

    logic [15:0]            reg_read_data;
    logic                   busy;
    logic                   trained;
    logic [4*DQ_COUNT-1:0]  pu_code;
    logic [4*DQ_COUNT-1:0]  pd_code;
    logic [DQ_COUNT-1:0]    pu_half;
    logic [DQ_COUNT-1:0]    pd_half;
    logic [4*DQ_COUNT-1:0]  term_pu_code;
    logic [4*DQ_COUNT-1:0]  term_pd_code;
    logic [DQ_COUNT-1:0]    term_pu_half;
    logic [DQ_COUNT-1:0]    term_pd_half;
    logic [2*DQ_COUNT-1:0]  dq_mode;
    logic [DQ_COUNT-1:0]    cal_enable;
    logic [DQ_COUNT-1:0]    cal_swap;
    logic [DQ_COUNT-1:0]    cal_edge;
    logic [DQ_COUNT-1:0]    cal_arm;
    logic [DQ_COUNT-1:0]    cal_early;
    logic [8*DQ_COUNT-1:0]  wr_data;
    logic                   dq_emphasis;
    logic [6*DQ_COUNT-1:0]  vref_rise;
    logic [6*DQ_COUNT-1:0]  vref_fall;
    logic [1:0]             dqs_mode;
    logic [5:0]             vref_dqs;
    logic [5:0]             dqs_delay;
    logic                   dqs_gate;
    logic                   fifo_reset;
    logic [1:0]             read_word;
    logic                   read_request;
    logic                   read_pattern;

    sucal_top #(.DQ_COUNT(DQ_COUNT)) dut (.*);

    always #4 clk = ~clk;
    always #2 clk_serial = ~clk_serial;

    // every output bit in one vector
    localparam int WIDTH = 16 + 2 + 4*DQ_COUNT*4 + DQ_COUNT*4 + 2*DQ_COUNT + 5*DQ_COUNT
                         + 8*DQ_COUNT + 1 + 12*DQ_COUNT + 2 + 6 + 6 + 1 + 1 + 2 + 1 + 1;
    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown;
    int               unknown_count = 0;
    int               reads_unknown = 0;
    logic             finished = 1'b0;

    assign outputs = {reg_read_data, busy, trained, pu_code, pd_code, term_pu_code, term_pd_code,
                      pu_half, pd_half, term_pu_half, term_pd_half, dq_mode,
                      cal_enable, cal_swap, cal_edge, cal_arm, cal_early, wr_data, dq_emphasis, vref_rise, vref_fall,
                      dqs_mode, vref_dqs, dqs_delay, dqs_gate, fifo_reset, read_word, read_request, read_pattern};

    task automatic sample();
        for (int i = 0; i < WIDTH; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    endtask

    initial begin
        unknown = '0;
        reads_unknown = 0;

        // during reset, before and after the first clock edges
        reset_n = 1'b0;
        #1 sample();
        #20 sample();

        #29 reset_n = 1'b1;
        repeat (40) begin
            @(negedge clk);
            sample();
        end

        // every register address reads back known
        for (int address = 0; address < 256; address++) begin
            @(negedge clk) reg_address = 8'(address);
            @(negedge clk);
            if ($isunknown(reg_read_data)) reads_unknown = reads_unknown + 1;
            sample();
        end

        unknown_count = 0;
        for (int i = 0; i < WIDTH; i++) if (unknown[i]) unknown_count = unknown_count + 1;
        $display("DQ_COUNT %0d: %0d of %0d output bits unknown, %0d register reads unknown",
                 DQ_COUNT, unknown_count, WIDTH, reads_unknown);
        finished = 1'b1;
    end

endmodule

// Logic of one Sucal byte lane of DQ_COUNT lines and its DQS.
module sucal_top #(
    parameter int DQ_COUNT     = 1,
    parameter int FIFO_LATENCY = 1     // 4 ns slots from read_word to read_data
) (
    input  logic                   clk,              // 125 MHz
    input  logic                   clk_serial,       // 250 MHz from the same bench clock
    input  logic                   reset_n,

    // REGISTER PORT
    input  logic [7:0]             reg_address,
    input  logic [15:0]            reg_write_data,
    input  logic                   reg_write,
    output logic [15:0]            reg_read_data,
    output logic                   busy,
    output logic                   trained,

    // EACH DQ
    output logic [4*DQ_COUNT-1:0]  pu_code,
    output logic [4*DQ_COUNT-1:0]  pd_code,
    output logic [DQ_COUNT-1:0]    pu_half,
    output logic [DQ_COUNT-1:0]    pd_half,
    output logic [4*DQ_COUNT-1:0]  term_pu_code,
    output logic [4*DQ_COUNT-1:0]  term_pd_code,
    output logic [DQ_COUNT-1:0]    term_pu_half,
    output logic [DQ_COUNT-1:0]    term_pd_half,
    output logic [2*DQ_COUNT-1:0]  dq_mode,          // bit 0 drive, bit 1 terminate
    output logic [DQ_COUNT-1:0]    cal_enable,
    output logic [DQ_COUNT-1:0]    cal_swap,
    output logic [DQ_COUNT-1:0]    cal_edge,
    output logic [DQ_COUNT-1:0]    cal_arm,
    output logic [DQ_COUNT-1:0]    cal_early,
    input  logic [DQ_COUNT-1:0]    cal_decision,
    input  logic [DQ_COUNT-1:0]    cal_valid,
    output logic [8*DQ_COUNT-1:0]  wr_data,          // 250 MHz, bit 0 first
    output logic                   dq_emphasis,      // write de-emphasis of every line
    output logic [6*DQ_COUNT-1:0]  vref_rise,
    output logic [6*DQ_COUNT-1:0]  vref_fall,
    input  logic [8*DQ_COUNT-1:0]  read_data,        // 250 MHz

    // BYTE
    output logic [1:0]             dqs_mode,
    output logic [5:0]             vref_dqs,
    input  logic                   dqs_level,        // asynchronous, 1 pad above vref_dqs
    output logic [5:0]             dqs_delay,
    output logic                   dqs_gate,         // 250 MHz
    output logic                   fifo_reset,       // 250 MHz
    output logic [1:0]             read_word,        // 250 MHz
    output logic                   read_request,
    output logic                   read_pattern      // 0 training words, 1 PRBS7
);

    localparam logic [1:0] MODE_OFF = 2'b00;
    localparam logic [1:0] MODE_DRIVE = 2'b01;
    localparam logic [1:0] MODE_TERMINATE = 2'b10;

    // RESETS
    // Asserted at once, released on each domain's own clock.
    logic [1:0] core_reset_sync;
    logic [1:0] serial_reset_sync;
    logic       core_reset_n;
    logic       serial_reset_n;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) core_reset_sync <= '0;
        else core_reset_sync <= {core_reset_sync[0], 1'b1};
    end

    always_ff @(posedge clk_serial or negedge reset_n) begin
        if (!reset_n) serial_reset_sync <= '0;
        else serial_reset_sync <= {serial_reset_sync[0], 1'b1};
    end

    assign core_reset_n = core_reset_sync[1];
    assign serial_reset_n = serial_reset_sync[1];

    // REGISTERS
    logic                   start_wakeup;
    logic                   start_retrain;
    logic                   start_check;
    logic                   clear_errors;
    logic                   write_prbs;
    logic                   write_emphasis;
    logic [15:0]            status;
    logic [15:0]            elapsed;
    logic [4:0]             stored_gate;
    logic [2:0]             stored_latency;
    logic [2:0]             stored_alignment;
    logic [5:0]             stored_delay;
    logic [5:0]             stored_vref_dqs;
    logic [5:0]             stored_delay_low;
    logic [5:0]             stored_delay_high;
    logic [4*DQ_COUNT-1:0]  pu_c0;
    logic [4*DQ_COUNT-1:0]  pu_c1;
    logic [5*DQ_COUNT-1:0]  pu_m;
    logic [4*DQ_COUNT-1:0]  pd_c0;
    logic [4*DQ_COUNT-1:0]  pd_c1;
    logic [5*DQ_COUNT-1:0]  pd_m;
    logic [6*DQ_COUNT-1:0]  stored_vref_rise;
    logic [6*DQ_COUNT-1:0]  stored_vref_fall;
    logic [6*DQ_COUNT-1:0]  stored_rise_low;
    logic [6*DQ_COUNT-1:0]  stored_rise_high;
    logic [6*DQ_COUNT-1:0]  stored_fall_low;
    logic [6*DQ_COUNT-1:0]  stored_fall_high;

    // calibration
    logic [DQ_COUNT-1:0]    cal_start;
    logic                   cal_side;
    logic                   cal_track;
    logic                   cal_cancel;
    logic [DQ_COUNT-1:0]    cal_busy;
    logic [DQ_COUNT-1:0]    cal_done;
    logic [DQ_COUNT-1:0]    cal_failed;
    logic [4*DQ_COUNT-1:0]  cal_c0;
    logic [4*DQ_COUNT-1:0]  cal_c1;
    logic [5*DQ_COUNT-1:0]  cal_m;
    logic [5*DQ_COUNT-1:0]  cal_status;
    logic [4*DQ_COUNT-1:0]  trial_code;
    logic [DQ_COUNT-1:0]    trial_half;
    logic [16*DQ_COUNT-1:0] cal_word;
    logic [DQ_COUNT-1:0]    line_swap;
    logic [DQ_COUNT-1:0]    line_edge;
    logic [DQ_COUNT-1:0]    line_arm;
    logic [DQ_COUNT-1:0]    line_early;

    // centring
    logic                   centre_full;
    logic                   centre_track;
    logic                   centre_check;
    logic                   centre_cancel;
    logic                   centre_busy;
    logic                   centre_done;
    logic                   centre_failed;
    logic                   centre_step;
    logic                   centre_write;
    logic [6:0]             centring_status;
    logic                   idle_write;
    logic [5:0]             idle_code;
    logic [1:0]             level_sync;
    logic [4:0]             gate;
    logic [2:0]             latency;
    logic [2:0]             alignment;
    logic [5:0]             delay;
    logic [5:0]             present_vref_dqs;
    logic [5:0]             delay_low;
    logic [5:0]             delay_high;
    logic [7:0]             skew;
    logic [6*DQ_COUNT-1:0]  present_vref_rise;
    logic [6*DQ_COUNT-1:0]  present_vref_fall;
    logic [6*DQ_COUNT-1:0]  rise_low;
    logic [6*DQ_COUNT-1:0]  rise_high;
    logic [6*DQ_COUNT-1:0]  fall_low;
    logic [6*DQ_COUNT-1:0]  fall_high;
    logic                   request;
    logic                   pattern;
    logic [1:0]             gate_pair;
    logic [3:0]             read_word_pair;
    logic [1:0]             fifo_reset_pair;
    logic [16*DQ_COUNT-1:0] read_words;
    logic [16*DQ_COUNT-1:0] aligned_words;
    logic [7:0]             check_index;
    logic                   check_clear;
    logic [1:0]             check_valid;
    logic                   accumulate;
    logic [8*DQ_COUNT-1:0]  burst_errors_rise;
    logic [8*DQ_COUNT-1:0]  burst_errors_fall;
    logic [16*DQ_COUNT-1:0] total_errors_rise;
    logic [16*DQ_COUNT-1:0] total_errors_fall;
    logic [16*DQ_COUNT-1:0] prbs_words;

    // sequencer
    logic                   sequence_busy;
    logic                   comparing;
    logic                   cal_error;
    logic                   centring_error;
    logic                   timeout;
    logic                   over_limit;
    logic [3:0]             timeout_step;
    logic [3:0]             phase_code;

    assign status = {phase_code, timeout_step, 1'b0, centring_status[5], over_limit, timeout,
                     centring_error, cal_error, trained, sequence_busy};

    sucal_registers #(.DQ_COUNT(DQ_COUNT)) registers (
        .clk(clk), .reset_n(core_reset_n),
        .address(reg_address), .write_data(reg_write_data), .write_enable(reg_write), .read_data(reg_read_data),
        .start_wakeup(start_wakeup), .start_retrain(start_retrain), .start_check(start_check),
        .clear_errors(clear_errors), .write_prbs(write_prbs), .write_emphasis(write_emphasis),
        .busy(sequence_busy), .status(status), .elapsed(elapsed),
        .centring_status(centring_status), .skew(skew),
        .cal_write(cal_done), .cal_side(cal_side), .cal_c0(cal_c0), .cal_c1(cal_c1), .cal_m(cal_m),
        .cal_status(cal_status),
        .idle_write(idle_write), .new_idle_code(idle_code),
        .centre_write(centre_write), .new_gate(gate), .new_latency(latency), .new_alignment(alignment),
        .new_delay(delay),
        .new_vref_dqs(present_vref_dqs), .new_delay_low(delay_low), .new_delay_high(delay_high),
        .new_vref_rise(present_vref_rise), .new_vref_fall(present_vref_fall),
        .new_rise_low(rise_low), .new_rise_high(rise_high), .new_fall_low(fall_low), .new_fall_high(fall_high),
        .errors_rise(total_errors_rise), .errors_fall(total_errors_fall),
        .gate(stored_gate), .latency(stored_latency), .alignment(stored_alignment), .delay(stored_delay),
        .vref_dqs(stored_vref_dqs), .delay_low(stored_delay_low), .delay_high(stored_delay_high),
        .pu_c0(pu_c0), .pu_c1(pu_c1), .pu_m(pu_m), .pd_c0(pd_c0), .pd_c1(pd_c1), .pd_m(pd_m),
        .vref_rise(stored_vref_rise), .vref_fall(stored_vref_fall),
        .rise_low(stored_rise_low), .rise_high(stored_rise_high),
        .fall_low(stored_fall_low), .fall_high(stored_fall_high)
    );

    // SEQUENCER
    sucal_sequencer #(.DQ_COUNT(DQ_COUNT)) sequencer (
        .clk(clk), .reset_n(core_reset_n),
        .start_wakeup(start_wakeup), .start_retrain(start_retrain), .start_check(start_check),
        .cal_start(cal_start), .cal_side(cal_side), .cal_track(cal_track), .cal_cancel(cal_cancel),
        .cal_busy(cal_busy), .cal_done(cal_done), .cal_failed(cal_failed),
        .centre_full(centre_full), .centre_track(centre_track), .centre_check(centre_check),
        .centre_cancel(centre_cancel), .centre_busy(centre_busy), .centre_done(centre_done),
        .centre_failed(centre_failed), .centre_step(centre_step),
        .busy(sequence_busy), .comparing(comparing), .trained(trained), .cal_error(cal_error), .centring_error(centring_error),
        .timeout(timeout), .over_limit(over_limit), .timeout_step(timeout_step), .phase_code(phase_code),
        .elapsed(elapsed)
    );

    assign busy = sequence_busy;

    // CALIBRATION, ONE ENGINE A LINE
    for (genvar dq = 0; dq < DQ_COUNT; dq++) begin : g_calibration
        sucal_calibration calibration (
            .clk(clk), .reset_n(core_reset_n), .cancel(cal_cancel),
            .start(cal_start[dq]), .side(cal_side), .track(cal_track),
            .retained_c0(cal_side ? pd_c0[4*dq +: 4] : pu_c0[4*dq +: 4]),
            .retained_c1(cal_side ? pd_c1[4*dq +: 4] : pu_c1[4*dq +: 4]),
            .busy(cal_busy[dq]), .done(cal_done[dq]),
            .c0(cal_c0[4*dq +: 4]), .c1(cal_c1[4*dq +: 4]), .m(cal_m[5*dq +: 5]), .status(cal_status[5*dq +: 5]),
            .trial_code(trial_code[4*dq +: 4]), .trial_half(trial_half[dq]), .word(cal_word[16*dq +: 16]),
            .cal_swap(line_swap[dq]), .cal_edge(line_edge[dq]), .cal_arm(line_arm[dq]), .cal_early(line_early[dq]),
            .cal_decision(cal_decision[dq]), .cal_valid(cal_valid[dq])
        );
        assign cal_failed[dq] = !cal_status[5*dq];
    end

    // CENTRING
    always_ff @(posedge clk or negedge core_reset_n) begin
        if (!core_reset_n) level_sync <= '0;
        else level_sync <= {level_sync[0], dqs_level};
    end

    sucal_centring #(.DQ_COUNT(DQ_COUNT), .RETURN_CYCLES(4 + FIFO_LATENCY)) centring (
        .clk(clk), .reset_n(core_reset_n), .cancel(centre_cancel),
        .start_full(centre_full), .start_track(centre_track), .start_check(centre_check),
        .busy(centre_busy), .done(centre_done), .failed(centre_failed), .centring_status(centring_status),
        .step(centre_step), .result_write(centre_write),
        .dqs_level(level_sync[1]), .idle_write(idle_write), .idle_code(idle_code),
        .gate_in(stored_gate), .latency_in(stored_latency), .alignment_in(stored_alignment), .delay_in(stored_delay),
        .vref_dqs_in(stored_vref_dqs), .delay_low_in(stored_delay_low), .delay_high_in(stored_delay_high),
        .vref_rise_in(stored_vref_rise), .vref_fall_in(stored_vref_fall),
        .rise_low_in(stored_rise_low), .rise_high_in(stored_rise_high),
        .fall_low_in(stored_fall_low), .fall_high_in(stored_fall_high),
        .gate(gate), .latency(latency), .alignment(alignment), .delay(delay), .vref_dqs(present_vref_dqs),
        .delay_low(delay_low), .delay_high(delay_high), .skew(skew),
        .vref_rise(present_vref_rise), .vref_fall(present_vref_fall),
        .rise_low(rise_low), .rise_high(rise_high), .fall_low(fall_low), .fall_high(fall_high),
        .read_request(request), .read_pattern(pattern), .gate_pair(gate_pair),
        .read_word_pair(read_word_pair), .fifo_reset_pair(fifo_reset_pair), .read_words(read_words),
        .aligned_words(aligned_words), .check_clear(check_clear), .check_valid(check_valid),
        .check_index(check_index), .accumulate(accumulate),
        .burst_errors_rise(burst_errors_rise), .burst_errors_fall(burst_errors_fall)
    );

    // PRBS, ONE A LINE
    for (genvar dq = 0; dq < DQ_COUNT; dq++) begin : g_prbs
        sucal_prbs prbs (
            .clk(clk), .reset_n(core_reset_n),
            .generate_enable(write_prbs && !sequence_busy), .generate_word(prbs_words[16*dq +: 16]),
            .check_word(aligned_words[16*dq +: 16]), .check_valid(check_valid), .check_index(check_index),
            .check_odd(alignment[0]), .check_clear(check_clear),
            .accumulate(accumulate), .clear_totals(clear_errors),
            .burst_errors_rise(burst_errors_rise[8*dq +: 8]), .burst_errors_fall(burst_errors_fall[8*dq +: 8]),
            .total_errors_rise(total_errors_rise[16*dq +: 16]), .total_errors_fall(total_errors_fall[16*dq +: 16])
        );
    end

    // LINE OUTPUTS
    // Registered here, so that every analog-facing signal leaves a flip-flop. The line under
    // calibration drives its trial code on the tested side and the stored legs on the other,
    // both half bits off.
    logic [16*DQ_COUNT-1:0] write_words;

    always_ff @(posedge clk or negedge core_reset_n) begin
        if (!core_reset_n) begin
            for (int dq = 0; dq < DQ_COUNT; dq++) begin
                pu_code[4*dq +: 4] <= 4'd8;
                pd_code[4*dq +: 4] <= 4'd8;
                term_pu_code[4*dq +: 4] <= 4'd4;
                term_pd_code[4*dq +: 4] <= 4'd4;
            end
            pu_half <= '0;
            pd_half <= '0;
            term_pu_half <= '0;
            term_pd_half <= '0;
            dq_mode <= '0;
            cal_enable <= '0;
            cal_swap <= '0;
            cal_edge <= '0;
            cal_arm <= '0;
            cal_early <= '0;
            write_words <= '0;
            dq_emphasis <= 1'b0;
            vref_rise <= {DQ_COUNT{6'd32}};
            vref_fall <= {DQ_COUNT{6'd32}};
            dqs_mode <= MODE_OFF;
            vref_dqs <= 6'd32;
            dqs_delay <= 6'd16;
            read_request <= 1'b0;
            read_pattern <= 1'b0;
        end else begin
            for (int dq = 0; dq < DQ_COUNT; dq++) begin
                // termination takes m / 2 in half-LSB units: legs m >> 2, half bit (m >> 1) & 1
                term_pu_code[4*dq +: 4] <= {1'b0, pu_m[5*dq + 2 +: 3]};
                term_pd_code[4*dq +: 4] <= {1'b0, pd_m[5*dq + 2 +: 3]};
                term_pu_half[dq] <= pu_m[5*dq + 1];
                term_pd_half[dq] <= pd_m[5*dq + 1];
                if (cal_busy[dq]) begin
                    pu_code[4*dq +: 4] <= cal_side ? pu_m[5*dq + 1 +: 4] : trial_code[4*dq +: 4];
                    pd_code[4*dq +: 4] <= cal_side ? trial_code[4*dq +: 4] : pd_m[5*dq + 1 +: 4];
                    pu_half[dq] <= !cal_side && trial_half[dq];
                    pd_half[dq] <= cal_side && trial_half[dq];
                    dq_mode[2*dq +: 2] <= MODE_DRIVE;
                    write_words[16*dq +: 16] <= cal_word[16*dq +: 16];
                end else begin
                    pu_code[4*dq +: 4] <= pu_m[5*dq + 1 +: 4];
                    pd_code[4*dq +: 4] <= pd_m[5*dq + 1 +: 4];
                    pu_half[dq] <= pu_m[5*dq];
                    pd_half[dq] <= pd_m[5*dq];
                    dq_mode[2*dq +: 2] <= centre_busy ? MODE_TERMINATE
                                        : (write_prbs && !sequence_busy) ? MODE_DRIVE : MODE_OFF;
                    write_words[16*dq +: 16] <= (write_prbs && !sequence_busy) ? prbs_words[16*dq +: 16] : '0;
                end
            end
            // The de-emphasis taps would hold the line off the rail during a comparison.
            dq_emphasis <= write_emphasis && !comparing;
            cal_enable <= cal_busy;
            cal_swap <= line_swap & cal_busy;
            cal_edge <= line_edge & cal_busy;
            cal_arm <= line_arm & cal_busy;
            cal_early <= line_early & cal_busy;
            vref_rise <= present_vref_rise;
            vref_fall <= present_vref_fall;
            dqs_mode <= centre_busy ? MODE_TERMINATE : (write_prbs && !sequence_busy) ? MODE_DRIVE : MODE_OFF;
            vref_dqs <= present_vref_dqs;
            dqs_delay <= delay;
            read_request <= request;
            read_pattern <= pattern;
        end
    end

    // SERIAL SIDE
    logic [1:0] gate_slots;
    logic [3:0] read_word_slots;
    logic [1:0] fifo_reset_slots;

    always_ff @(posedge clk or negedge core_reset_n) begin
        if (!core_reset_n) begin
            gate_slots <= '0;
            read_word_slots <= '0;
            fifo_reset_slots <= 2'b11;
        end else begin
            gate_slots <= gate_pair;
            read_word_slots <= read_word_pair;
            fifo_reset_slots <= fifo_reset_pair;
        end
    end

    sucal_serializer #(.DQ_COUNT(DQ_COUNT), .FIFO_LATENCY(FIFO_LATENCY)) serializer (
        .clk(clk), .clk_serial(clk_serial), .reset_n(core_reset_n), .serial_reset_n(serial_reset_n),
        .write_words(write_words), .gate_pair(gate_slots), .read_word_pair(read_word_slots),
        .fifo_reset_pair(fifo_reset_slots), .read_words(read_words),
        .wr_data(wr_data), .dqs_gate(dqs_gate), .read_word(read_word), .fifo_reset(fifo_reset),
        .read_data(read_data)
    );

endmodule

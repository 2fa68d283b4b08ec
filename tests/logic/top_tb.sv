// Wake-up, read check, retraining and failures of the byte lane around a behavioural lane.
`timescale 1ns / 1ps

module top_tb;

    parameter int DQ_COUNT = 8;
    parameter int FIFO_LATENCY = 1;     // 1: the FIFO output is retimed on the serial clock

    localparam int SLICERS = 2 * DQ_COUNT;
    localparam real VDD = 1.2;
    localparam real G_ON = 11.0e-3;
    localparam real G_LSB = 1.5e-3;
    localparam logic [7:0] TRAIN_PATTERN = 8'b1000_1101;

    // REGISTER ADDRESSES
    localparam logic [7:0] CONTROL = 8'h00, STATUS = 8'h01, ELAPSED = 8'h02, IDLE = 8'h03;
    localparam logic [7:0] GATE = 8'h04, DELAY = 8'h05, VREF_DQS = 8'h06, DELAY_EDGES = 8'h07;
    localparam logic [7:0] CENTRING = 8'h08, MODE = 8'h09, LINES = 8'h10;

    logic                   clk = 1'b0;
    logic                   clk_serial = 1'b1;
    logic                   reset_n;
    logic [7:0]             reg_address = '0;
    logic [15:0]            reg_write_data = '0;
    logic                   reg_write = 1'b0;
    logic [DQ_COUNT-1:0]    cal_decision = '0;
    logic [DQ_COUNT-1:0]    cal_valid = '0;
    logic [8*DQ_COUNT-1:0]  read_data;
    logic                   dqs_level;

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

    sucal_top #(.DQ_COUNT(DQ_COUNT), .FIFO_LATENCY(FIFO_LATENCY)) dut (.*);

    // Rising edges of the two clocks coincide.
    always #4 clk = ~clk;
    always #2 clk_serial = ~clk_serial;

    int failures = 0;
    int seed = 1;

    task automatic fail(input string text);
        $display("FAIL %s", text);
        failures = failures + 1;
    endtask

    // LINES AND COMPARATORS
    // Each line has its own impedance per side, in codes above G_on, and its comparator its
    // own offset. A short line reads far beyond the reference; early_settled is the part of
    // the step the pad has made by the early strobe.
    real  line_pu [DQ_COUNT];
    real  line_pd [DQ_COUNT];
    real  offset [DQ_COUNT];
    logic short_line [DQ_COUNT];
    real  early_settled = 1.0;
    int   wrong_hold = 0;
    int   wrong_setting = 0;
    int   emphasis_compares = 0;

    function automatic real pad_level(input int dq, input logic pull_down, input int code, input logic early);
        real g_driver, g_line, level, start_level;
        g_driver = G_ON + code * G_LSB;
        g_line = G_ON + (pull_down ? line_pd[dq] : line_pu[dq]) * G_LSB;
        if (short_line[dq]) level = pull_down ? 0.1 * VDD : 0.9 * VDD;
        else if (pull_down) level = VDD * g_line / (g_driver + g_line);
        else level = VDD * g_driver / (g_driver + g_line);
        start_level = pull_down ? VDD : 0.0;
        if (early) level = start_level + (level - start_level) * early_settled;
        return level;
    endfunction

    function automatic real threshold(input int dq, input logic pull_down, input logic swap);
        real level, g_line, ratio, g_threshold;
        level = VDD / 2.0 + (swap ? offset[dq] : -offset[dq]);
        g_line = G_ON + (pull_down ? line_pd[dq] : line_pu[dq]) * G_LSB;
        ratio = level / VDD;
        g_threshold = pull_down ? g_line * (1.0 - ratio) / ratio : g_line * ratio / (1.0 - ratio);
        return (g_threshold - G_ON) / G_LSB;
    endfunction

    function automatic int expected_code(input int dq, input logic pull_down, input logic swap);
        real x;
        int c;
        x = threshold(dq, pull_down, swap);
        if (x <= 0.0) return -1;
        c = $rtoi(x);
        if (real'(c) == x) c = c - 1;
        return c > 15 ? 15 : c;
    endfunction

    for (genvar dq = 0; dq < DQ_COUNT; dq++) begin : g_line
        logic [7:0] previous_byte = '0;
        int         hold_bytes = 0;

        // The test edge is the serial byte moving from the hold level to the test byte (bit 0
        // still at the hold level). The decision comes 8 ns later: tree, strobe and latch.
        always @(posedge clk_serial) begin
            previous_byte <= wr_data[8*dq +: 8];
            hold_bytes <= (wr_data[8*dq +: 8] == (cal_edge[dq] ? 8'h00 : 8'hFF)) ? hold_bytes + 1 : 0;
            if (cal_arm[dq] && wr_data[8*dq +: 8] != previous_byte
                && wr_data[8*dq +: 8] == (cal_edge[dq] ? 8'hFE : 8'h01)) begin
                if (hold_bytes < 8) wrong_hold = wrong_hold + 1;
                respond();
            end
        end

        task automatic respond();
            logic pull_down, swap, early;
            int code;
            real pad;
            pull_down = !cal_edge[dq];
            swap = cal_swap[dq];
            early = cal_early[dq];
            code = pull_down ? pd_code[4*dq +: 4] : pu_code[4*dq +: 4];
            if (pu_half[dq] || pd_half[dq] || dq_mode[2*dq +: 2] != 2'b01 || !cal_enable[dq])
                wrong_setting = wrong_setting + 1;
            if (dq_emphasis) emphasis_compares = emphasis_compares + 1;
            pad = pad_level(dq, pull_down, code, early);
            fork
                begin
                    #8;
                    if (cal_arm[dq]) begin
                        cal_decision[dq] = swap ? (VDD / 2.0 - pad + offset[dq] > 0.0)
                                                : (pad - VDD / 2.0 + offset[dq] > 0.0);
                        #0.2 cal_valid[dq] = 1'b1;
                    end
                end
            join_none
        endtask

        always @(negedge cal_arm[dq]) begin
            #2 cal_valid[dq] = 1'b0;
            cal_decision[dq] = 1'b0;
        end
    end

    // READ CHANNEL, DRAM AND FIFO
    // The DRAM starts its preamble dram_latency after it sees read_request: DQS and DQ low for
    // 12 ns, then two DQS cycles with DQ low, then the burst with DQS edge-aligned, then 1.5 ns
    // low and the release of both to the termination. Each DQ has a rectangular eye: eye_open
    // to eye_close within the UI, and a Vref window per slicer. A released DQ sits at the idle
    // tap and reads 1 at that code and below. The released DQS is compared with vref_dqs, and
    // within half a code of it the receiver chatters. The slicer clocks lag the DQS edges by
    // rise_delay and fall_delay, so a lag of N UI puts burst bit k at raw FIFO bit k + 4 - N.
    localparam logic [127:0] READ_BURST = 128'h81FD533BA58DED6C91C2F95CD13C50C1;
    localparam real TAP_STEP = 0.0095;

    real  dram_latency = 26.0;
    logic dram_mute = 1'b0;
    real  data_shift = 0.0;           // ns by which DQ comes late against DQS
    real  delay_base = 0.05;          // ns at code 0
    real  delay_step = 0.020;         // ns a code
    real  skew_per_code = 0.003;      // ns of rise clock delay per vref_dqs code
    logic skew_sign = 1'b0;           // 1 if raising vref_dqs advances the rise clock
    int   idle_tap = 32;              // highest vref_dqs tap below the idle DQS pad
    int   neutral_offset = 6;         // vref_dqs above the idle tap at which rise and fall clocks match
    real  low_fall_late = 0.0;        // ns by which a falling DQ reaches the taps 5 codes or more below idle later
    logic weak_first_pulse = 1'b0;    // the first preamble pulse reaches only 2 codes below the idle tap
    // The eye edges sit between the 1 ps steps of the delays, so no sample lands on one.
    real  eye_open = 0.1205;
    real  eye_close = 0.3995;
    real  dq_skew [DQ_COUNT];
    int   vref_low_model [SLICERS];
    int   vref_high_model [SLICERS];

    logic [127:0] burst_bits;
    int           burst_length = 0;
    real          first_bit_time = -1.0e9;
    logic         dq_released = 1'b1;
    logic         dqs_driven = 1'b0;
    logic         dqs_drive = 1'b0;
    logic         first_pulse = 1'b0;
    logic         chatter = 1'b0;
    logic         dqs_rx;
    logic         gate_open = 1'b0;
    logic         gated;
    real          hold_time = 1.2;    // receiver hold at tt
    logic         recent = 1'b0;
    logic         held = 1'b0;
    real          rx_fell = -1.0e9;
    int           rx_falls = 0;
    int           rx_falls_seen = 0;
    logic         clk_recent = 1'b0;
    logic         fifo_held = 1'b0;
    real          clk_fell = -1.0e9;
    int           clk_falls = 0;
    int           clk_falls_seen = 0;
    logic         clk_rise = 1'b0;
    logic         clk_fall = 1'b0;
    logic [8*DQ_COUNT-1:0] fifo_slot [4];
    int           ring_position = 0;
    int           last_position = -1;
    real          preamble_time = 0.0;
    real          gate_margin_before = 1.0e9;
    real          gate_margin_after = 1.0e9;
    logic         measure_gate = 1'b0;

    function automatic real tap_voltage(input int code);
        return 0.3 + TAP_STEP * code;
    endfunction

    real idle_v = 0.3 + 32.4 * TAP_STEP;
    real pad_v;
    real tap_v;

    always @(idle_tap) idle_v = tap_voltage(idle_tap) + 0.4 * TAP_STEP;
    always #0.35 chatter = ~chatter;

    // the receiver's static comparison of the pad against the vref_dqs tap, and its output
    always @(dqs_driven or dqs_drive or first_pulse or idle_v or vref_dqs or chatter) begin
        pad_v = dqs_driven ? (dqs_drive ? (first_pulse ? tap_voltage(idle_tap - 2) + 0.5 * TAP_STEP : 0.87) : 0.33)
                           : idle_v;
        tap_v = tap_voltage(int'(vref_dqs));
        dqs_level = pad_v > tap_v;
        if (!dqs_driven && pad_v - tap_v < 0.5 * TAP_STEP && tap_v - pad_v < 0.5 * TAP_STEP) dqs_rx = chatter;
        else dqs_rx = pad_v > tap_v;
    end

    function automatic real rise_delay();
        real skew;
        skew = skew_per_code * (int'(vref_dqs) - idle_tap - neutral_offset);
        return delay_base + delay_step * int'(dqs_delay) + (skew_sign ? -skew : skew);
    endfunction

    function automatic real fall_delay();
        real skew;
        skew = skew_per_code * (int'(vref_dqs) - idle_tap - neutral_offset);
        return delay_base + delay_step * int'(dqs_delay) - (skew_sign ? -skew : skew);
    endfunction

    // Each slicer's Vref window lies about the DQ swing, whose middle is the idle level.
    task automatic set_vref_windows();
        for (int s = 0; s < SLICERS; s++) begin
            vref_low_model[s] = idle_tap - 21 + (s * 3) % 7;
            vref_high_model[s] = idle_tap + 18 - (s * 5) % 6;
            if (vref_low_model[s] < 0) vref_low_model[s] = 0;
            if (vref_high_model[s] > 63) vref_high_model[s] = 63;
        end
    endtask

    function automatic int sample_lag();
        return $rtoi($floor(rise_delay() / 0.5));
    endfunction

    // The receiver holds the gate open after the logic drops it until DQS has stayed low for
    // hold_time, and the FIFO holds it again on its own clock. Each fall schedules a look at the
    // hold's end under its own count, so that a later edge never ends the hold early.
    always @(dqs_gate) gate_open <= #0.1 dqs_gate;

    always @(posedge dqs_rx) recent = 1'b1;
    always @(negedge dqs_rx) begin
        rx_fell = $realtime;
        rx_falls = rx_falls + 1;
        rx_falls_seen <= #(hold_time) rx_falls;
    end
    always @(rx_falls_seen) if (!dqs_rx && $realtime - rx_fell >= hold_time - 1.0e-3) recent = 1'b0;
    always @(gate_open or recent) held = gate_open || (held && recent);

    always @(posedge clk_rise) clk_recent = 1'b1;
    always @(negedge clk_rise) begin
        clk_fell = $realtime;
        clk_falls = clk_falls + 1;
        clk_falls_seen <= #(hold_time) clk_falls;
    end
    always @(clk_falls_seen) if (!clk_rise && $realtime - clk_fell >= hold_time - 1.0e-3) clk_recent = 1'b0;
    always @(held or clk_recent) fifo_held = held || (fifo_held && clk_recent);

    assign gated = dqs_rx & held & !fifo_reset;
    always @(gated) begin
        clk_rise <= #(rise_delay()) gated;
        clk_fall <= #(fall_delay()) !gated;
    end

    // The ring is held at its start while the held gate is closed, and a clock that reaches it
    // then is lost.
    always @(negedge fifo_held or posedge fifo_reset) begin
        ring_position = 0;
        last_position = -1;
    end

    always @(posedge gate_open) begin
        if (measure_gate && preamble_time > 0.0) begin
            if ($realtime - preamble_time < gate_margin_before) gate_margin_before = $realtime - preamble_time;
            if (preamble_time + 12.0 - $realtime < gate_margin_after) gate_margin_after = preamble_time + 12.0 - $realtime;
        end
    end

    function automatic logic burst_bit(input int j);
        return (j >= 0 && j < burst_length) ? burst_bits[j] : 1'b0;
    endfunction

    function automatic logic slice(input int dq, input int slicer, input real when);
        real  x, u;
        int   j, code;
        logic value;
        code = slicer < DQ_COUNT ? vref_rise[6*dq +: 6] : vref_fall[6*dq +: 6];
        if (dq_released) return code <= idle_tap;
        x = when - first_bit_time - data_shift - dq_skew[dq];
        j = $rtoi($floor(x / 0.5));
        u = x - 0.5 * j;
        value = burst_bit(j);
        if (code < vref_low_model[slicer] || code > vref_high_model[slicer]) return 1'($random(seed));
        if (u < eye_open && burst_bit(j - 1) != value) return 1'($random(seed));
        if (code + 5 <= idle_tap && u < eye_open + low_fall_late && burst_bit(j - 1) && !value) return 1'b1;
        if (u > eye_close && burst_bit(j + 1) != value) return 1'($random(seed));
        return value;
    endfunction

    always @(posedge clk_rise) begin
        if (fifo_held && !fifo_reset) begin
            last_position = ring_position;
            ring_position = ring_position + 1;
            for (int dq = 0; dq < DQ_COUNT; dq++)
                fifo_slot[(last_position / 4) % 4][8*dq + 2*(last_position % 4)] = slice(dq, dq, $realtime);
        end
    end

    always @(posedge clk_fall) begin
        if (fifo_held && !fifo_reset && last_position >= 0)
            for (int dq = 0; dq < DQ_COUNT; dq++)
                fifo_slot[(last_position / 4) % 4][8*dq + 2*(last_position % 4) + 1] = slice(dq, DQ_COUNT + dq, $realtime);
    end

    logic [8*DQ_COUNT-1:0] fifo_retimed = '0;

    always @(posedge clk_serial) fifo_retimed <= fifo_slot[read_word];
    assign read_data = FIFO_LATENCY == 1 ? fifo_retimed : fifo_slot[read_word];

    always @(posedge clk) if (read_request && !dram_mute) dram_burst(read_pattern);

    task automatic dram_burst(input logic prbs);
        fork
            begin
                int length;
                length = prbs ? 128 : 64;
                #(dram_latency);
                for (int b = 0; b < 128; b++) burst_bits[b] = prbs ? READ_BURST[b] : TRAIN_PATTERN[b / 8 % 8];
                burst_length = length;
                preamble_time = $realtime;
                first_bit_time = $realtime + 14.0;
                dq_released = 1'b0;
                dqs_driven = 1'b1;
                dqs_drive = 1'b0;
                #12;
                first_pulse = weak_first_pulse;
                repeat (2) begin
                    dqs_drive = 1'b1;
                    #0.5 dqs_drive = 1'b0;
                    first_pulse = 1'b0;
                    #0.5;
                end
                for (int k = 0; k < length / 2; k++) begin
                    dqs_drive = 1'b1;
                    #0.5 dqs_drive = 1'b0;
                    #0.5;
                end
                #1.5 dqs_driven = 1'b0;
                dq_released = 1'b1;
            end
        join_none
    endtask

    // INDEPENDENT POSITION CHECK
    // Every aligned word that reaches the PRBS checkers is compared here with the burst bits
    // at its place.
    int position_errors = 0;
    int position_words = 0;

    always @(posedge clk) begin
        for (int half = 0; half < 2; half++) begin
            if (dut.check_valid[half]) begin
                position_words = position_words + 1;
                for (int dq = 0; dq < DQ_COUNT; dq++)
                    if (dut.aligned_words[16*dq + 8*half +: 8] != READ_BURST[8*dut.check_index[4*half +: 4] +: 8])
                        position_errors = position_errors + 1;
            end
        end
    end

    // REGISTER PORT
    task automatic write_register(input logic [7:0] address, input logic [15:0] data);
        @(negedge clk);
        reg_address = address;
        reg_write_data = data;
        reg_write = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [7:0] address, output logic [15:0] data);
        @(negedge clk) reg_address = address;
        @(negedge clk) data = reg_read_data;
    endtask

    // Starts a sequence and returns its length in core cycles.
    task automatic run(input logic [15:0] command, output int cycles);
        write_register(CONTROL, command);
        @(negedge clk);
        cycles = 0;
        while (busy && cycles < 40000) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        if (busy) fail("sequence did not finish");
    endtask

    // STEP LENGTHS
    // The longest time each time-out timer reached in normal steps.
    int longest_side = 0;
    int longest_step = 0;
    int longest_compare = 0;

    always @(posedge clk) begin
        if ((dut.sequencer.phase == 1 || dut.sequencer.phase == 3) && dut.sequencer.timer > longest_side)
            longest_side = dut.sequencer.timer;
        if ((dut.sequencer.phase == 2 || dut.sequencer.phase == 4 || dut.sequencer.phase == 5)
            && dut.sequencer.timer > longest_step)
            longest_step = dut.sequencer.timer;
        if (dut.g_calibration[0].calibration.compare != 0 && dut.g_calibration[0].calibration.compare_count > longest_compare)
            longest_compare = dut.g_calibration[0].calibration.compare_count;
    end

    // gate training length, and vref_dqs while the gate is trained
    int gate_cycles = 0;
    int gate_vref_dqs = -1;
    int longest_wakeup = 0;
    int longest_gate = 0;

    always @(posedge clk) begin
        if (dut.centring.state == 5'd1) begin
            gate_cycles = gate_cycles + 1;
            gate_vref_dqs = vref_dqs;
        end
    end

    // CHECKS
    task automatic check_codes(input string name);
        logic [15:0] value;
        int e0, e1;
        for (int dq = 0; dq < DQ_COUNT; dq++) begin
            for (int side = 0; side < 2; side++) begin
                read_register(LINES + 8'(8 * dq + side), value);
                e0 = expected_code(dq, side == 1, 1'b0);
                e1 = expected_code(dq, side == 1, 1'b1);
                if (value[3:0] != 4'(e0) || value[7:4] != 4'(e1) || value[12:8] != 5'(e0 + e1 + 1)) begin
                    $display("  line %0d %s: c0 %0d c1 %0d m %0d, expected %0d %0d %0d", dq, side ? "pd" : "pu",
                             value[3:0], value[7:4], value[12:8], e0, e1, e0 + e1 + 1);
                    fail({name, ": calibrated codes"});
                end
            end
        end
    endtask

    task automatic count_errors(output int total);
        logic [15:0] value;
        total = 0;
        for (int dq = 0; dq < DQ_COUNT; dq++) begin
            read_register(LINES + 8'(8 * dq + 6), value);
            total = total + value;
            read_register(LINES + 8'(8 * dq + 7), value);
            total = total + value;
        end
    endtask

    function automatic real centre_error();
        // distance of the rise and fall sampling points from the middle of the eye, worst
        real r, f, middle, worst;
        middle = (eye_open + eye_close) / 2.0;
        r = rise_delay() - 0.5 * $floor(rise_delay() / 0.5) - middle;
        f = fall_delay() - 0.5 * $floor(fall_delay() / 0.5) - middle;
        worst = r < 0.0 ? -r : r;
        if ((f < 0.0 ? -f : f) > worst) worst = f < 0.0 ? -f : f;
        return worst;
    endfunction

    task automatic report_training(input string name);
        logic [15:0] value;
        int vref_error;
        read_register(GATE, value);
        $display("%s: gate slot %0d, read latency %0d, alignment %0d at a lag of %0d UI, gate opened %0.1f ns into the preamble and %0.1f ns before its toggles",
                 name, value[4:0], value[10:8], value[14:12], sample_lag(), gate_margin_before, gate_margin_after);
        if (gate_margin_before < 3.0 || gate_margin_after < 3.0) fail({name, ": gate not inside the preamble"});
        if (int'(value[14:12]) != 4 - sample_lag()) fail({name, ": alignment is not 4 - lag"});
        read_register(DELAY_EDGES, value);
        $display("%s: DQS delay %0d (window %0d to %0d), vref_dqs %0d, rise delay %0.3f ns, fall delay %0.3f ns, worst distance from the eye middle %0.3f ns",
                 name, dqs_delay, value[5:0], value[13:8], vref_dqs, rise_delay(), fall_delay(), centre_error());
        if (centre_error() > 0.035) fail({name, ": sampling point off the eye middle"});
        vref_error = 0;
        for (int s = 0; s < SLICERS; s++) begin
            int code, middle;
            code = s < DQ_COUNT ? vref_rise[6*s +: 6] : vref_fall[6*(s - DQ_COUNT) +: 6];
            middle = (vref_low_model[s] + vref_high_model[s]) / 2;
            if (code - middle > vref_error) vref_error = code - middle;
            if (middle - code > vref_error) vref_error = middle - code;
        end
        $display("%s: worst slicer Vref code off its window middle = %0d", name, vref_error);
        if (vref_error > 1) fail({name, ": Vref off the window middle"});
    endtask

    // READ CHECK
    // Sixteen PRBS bursts with the gate margins measured
    task automatic read_check(input string name);
        int cycles;
        int total;
        write_register(CONTROL, 16'h0008);
        measure_gate = 1'b1;
        gate_margin_before = 1.0e9;
        gate_margin_after = 1.0e9;
        position_errors = 0;
        position_words = 0;
        run(16'h0004, cycles);
        measure_gate = 1'b0;
        count_errors(total);
        $display("%s: error flags after the read check = %0d, %0d words checked in position by the testbench with %0d wrong",
                 name, total, position_words, position_errors);
        if (total != 0 || position_errors != 0) fail({name, ": read errors"});
        if (position_words != 16 * 16) fail({name, ": not every burst word was checked"});
        report_training(name);
    endtask

    // A read check on a burst that comes shifted against its DQS must count errors.
    task automatic shifted_check(input string name, input real shift);
        int cycles;
        int total;
        data_shift = shift;
        write_register(CONTROL, 16'h0008);
        run(16'h0004, cycles);
        count_errors(total);
        $display("%s: error flags after the read check = %0d", name, total);
        if (total == 0) fail({name, ": shifted burst not caught"});
        data_shift = 0.0;
    endtask

    // A wake-up that must train, followed by a read check
    task automatic wake_up(input string name, output int cycles);
        logic [15:0] value;
        gate_cycles = 0;
        run(16'h0001, cycles);
        read_register(STATUS, value);
        $display("%s: wake-up %0d cycles (%0.1f us), gate training %0d cycles (%0.1f us), %0d retries left, status %h",
                 name, cycles, cycles * 0.008, gate_cycles, gate_cycles * 0.008, dut.centring.retries_left, value);
        if (!trained || value[5:2] != 4'b0000) fail({name, ": wake-up not trained"});
        if (cycles > 12500) fail({name, ": wake-up over 100 us"});
        if (cycles > longest_wakeup) longest_wakeup = cycles;
        if (gate_cycles > longest_gate) longest_gate = gate_cycles;
        read_register(IDLE, value);
        if (value != 16'(idle_tap)) fail($sformatf("%s: idle register %0d, idle tap %0d", name, value, idle_tap));
        if (gate_vref_dqs != idle_tap - 5) fail($sformatf("%s: gate trained at vref_dqs %0d", name, gate_vref_dqs));
        read_check(name);
    endtask

    // PRBS WRITE
    task automatic check_write_prbs();
        logic [1023:0] bits;
        int count, errors;
        write_register(CONTROL, 16'h0010);
        repeat (8) @(posedge clk_serial);
        count = 0;
        while (count < 1024) begin
            @(posedge clk_serial);
            if (dq_mode[1:0] != 2'b01) fail("write mode not drive");
            for (int b = 0; b < 8; b++) bits[count + b] = wr_data[b];
            count = count + 8;
        end
        errors = 0;
        for (int b = 7; b < 1024; b++) if (bits[b] != (bits[b-6] ^ bits[b-7])) errors = errors + 1;
        $display("write PRBS on DQ0: %0d bits, %0d errors against x^7 + x^6 + 1", count, errors);
        if (errors != 0 || bits[63:0] == '0) fail("write PRBS");
        write_register(CONTROL, 16'h0000);
    endtask

    // SEQUENCES
    logic [15:0] value;
    int          cycles;
    int          total;
    logic [5:0]  delay_before;
    logic [15:0] codes_off [2*DQ_COUNT];

    initial begin
        for (int dq = 0; dq < DQ_COUNT; dq++) begin
            line_pu[dq] = 2.7 + 1.23 * dq;
            line_pd[dq] = 12.1 - 1.19 * dq;
            offset[dq] = (dq % 2 == 0 ? 1.0 : -1.0) * (0.004 + 0.004 * dq);
            short_line[dq] = 1'b0;
            dq_skew[dq] = 0.002 * (dq % 5) - 0.004;
        end
        set_vref_windows();
        for (int slot = 0; slot < 4; slot++) fifo_slot[slot] = '0;

        reset_n = 1'b0;
        repeat (4) @(negedge clk);
        reset_n = 1'b1;
        repeat (4) @(negedge clk);

        // WAKE-UP
        // The idle register is never written: the logic finds the idle tap itself.
        wake_up("wake-up", cycles);
        check_codes("wake-up");
        for (int dq = 0; dq < DQ_COUNT; dq++) begin
            read_register(LINES + 8'(8 * dq), value);
            if (term_pu_code[4*dq +: 4] != 4'(value[12:10]) || term_pu_half[dq] != value[9]
                || pu_code[4*dq +: 4] != value[12:9] || pu_half[dq] != value[8])
                fail("drive and termination codes against m");
            codes_off[2*dq] = value;
            read_register(LINES + 8'(8 * dq + 1), codes_off[2*dq + 1]);
        end
        if (wrong_hold != 0 || wrong_setting != 0)
            fail($sformatf("comparisons with a short hold (%0d) or wrong settings (%0d)", wrong_hold, wrong_setting));
        if (dq_emphasis) fail("write mode on without a request");

        // SHIFTED BURSTS
        shifted_check("burst one bit late", 0.5);
        shifted_check("burst one bit early", -0.5);
        shifted_check("burst one word late", 4.0);

        // PRBS WRITE
        check_write_prbs();

        // RETRAINING
        // The lines drift by 0.4 codes and the DQS path by 2 codes; one tracking step and
        // fine searches of +-2 codes follow them.
        for (int dq = 0; dq < DQ_COUNT; dq++) begin
            line_pu[dq] = line_pu[dq] + 0.4;
            line_pd[dq] = line_pd[dq] - 0.4;
        end
        delay_before = dqs_delay;
        delay_base = delay_base + 2 * delay_step;
        run(16'h0002, cycles);
        read_register(STATUS, value);
        $display("retraining: %0d cycles (%0.2f us), status %h, DQS delay %0d to %0d", cycles, cycles * 0.008, value,
                 delay_before, dqs_delay);
        if (!trained || value[6:2] != 5'b00000) fail("retraining");
        if (cycles > 625) fail("retraining over 5 us");
        if (dqs_delay != delay_before - 6'd2) fail("retraining did not follow the DQS path");
        check_codes("retraining");
        read_check("retraining");
        delay_base = delay_base - 2 * delay_step;
        for (int dq = 0; dq < DQ_COUNT; dq++) begin
            line_pu[dq] = line_pu[dq] - 0.4;
            line_pd[dq] = line_pd[dq] + 0.4;
        end

        // RETRAINING AFTER A LARGE DRIFT
        // The codes are still those of the path 2 codes longer, so a path 9 codes longer than at
        // the wake-up moves every delay edge 7 codes, beyond its window: the edges are followed,
        // flagged outside, and no full centring runs.
        delay_before = dqs_delay;
        delay_base = delay_base + 9 * delay_step;
        gate_cycles = 0;
        run(16'h0002, cycles);
        read_register(STATUS, value);
        $display("retraining after 7 codes of drift: %0d cycles (%0.2f us), status %h, DQS delay %0d to %0d, gate training %0d cycles",
                 cycles, cycles * 0.008, value, delay_before, dqs_delay, gate_cycles);
        if (!trained || value[5:2] != 4'b0000 || !value[6]) fail("retraining after 7 codes of drift");
        if (gate_cycles != 0) fail("retraining after 7 codes of drift ran a full centring");
        if (dqs_delay != delay_before - 6'd7) fail("retraining did not follow 7 codes of drift");
        read_check("retraining after 7 codes of drift");

        // A path one UI and 3 codes longer samples every stored point a bit late, so no stored
        // edge passes in position. The retraining fails, and the full centring and the
        // retraining after it train at the new lag.
        delay_base = delay_base + 0.5 + 3 * delay_step;
        gate_cycles = 0;
        run(16'h0002, cycles);
        read_register(STATUS, value);
        $display("retraining after a UI of drift: %0d cycles (%0.2f us), status %h, DQS delay %0d, lag %0d UI, gate training %0d cycles",
                 cycles, cycles * 0.008, value, dqs_delay, sample_lag(), gate_cycles);
        if (!trained || value[5:2] != 4'b0000) fail("retraining after a UI of drift");
        if (gate_cycles == 0) fail("retraining after a UI of drift ran no full centring");
        if (cycles > 12500) fail("retraining after a UI of drift over 100 us");
        read_check("retraining after a UI of drift");
        delay_base = delay_base - 0.5 - 12 * delay_step;
        wake_up("wake-up after the drift", cycles);

        // WRITE MODE
        // Requested before the wake-up, it stays off at every comparison and on afterwards,
        // and the calibration ends with the codes of the mode-off wake-up.
        write_register(MODE, 16'h0001);
        emphasis_compares = 0;
        wake_up("write mode", cycles);
        for (int dq = 0; dq < DQ_COUNT; dq++) begin
            read_register(LINES + 8'(8 * dq), value);
            if (value != codes_off[2*dq]) fail("write mode: pull-up codes differ from the mode-off wake-up");
            read_register(LINES + 8'(8 * dq + 1), value);
            if (value != codes_off[2*dq + 1]) fail("write mode: pull-down codes differ from the mode-off wake-up");
        end
        run(16'h0002, cycles);
        if (!trained) fail("write mode: retraining");
        $display("write mode: %0d comparisons with dq_emphasis high, dq_emphasis %0d after the retraining",
                 emphasis_compares, dq_emphasis);
        if (emphasis_compares != 0 || !dq_emphasis) fail("write mode not held off through calibration");
        write_register(MODE, 16'h0000);
        repeat (2) @(negedge clk);
        if (dq_emphasis) fail("write mode not cleared");

        // OTHER SKEW POLARITY
        skew_sign = 1'b1;
        wake_up("other skew polarity", cycles);
        skew_sign = 1'b0;

        // IDLE LEVEL FAR FROM THE RESET VALUE
        idle_tap = 20;
        set_vref_windows();
        wake_up("idle tap 20", cycles);
        idle_tap = 45;
        set_vref_windows();
        wake_up("idle tap 45", cycles);
        idle_tap = 32;
        set_vref_windows();

        // DQS PATH LAGS
        // Each extra UI of DQS path moves burst bit 0 one raw bit down, into the other slicer
        // for an odd lag.
        // The wake-up starts from a stored delay code of 10, at the middle of the eye.
        for (int lag = 0; lag <= 4; lag++) begin
            delay_base = 0.05 + 0.5 * lag;
            write_register(DELAY, 16'd10);
            wake_up($sformatf("lag %0d UI", lag), cycles);
            if (sample_lag() != lag) fail($sformatf("lag %0d UI: trained at a lag of %0d", lag, sample_lag()));
        end

        // PREAMBLE PHASES
        // At 29.5 ns a gate opens 1.4 ns ahead of the preamble, less than a 4 UI DQS path, so
        // its extra ring position is sampled in the preamble and passes with another alignment.
        dram_latency = 29.5;
        write_register(DELAY, 16'd10);
        wake_up("lag 4 UI, DRAM 29.5 ns", cycles);
        delay_base = 0.05;
        dram_latency = 28.0;
        write_register(DELAY, 16'd10);
        wake_up("lag 0 UI, DRAM 28.0 ns", cycles);
        delay_base = 1.05;
        dram_latency = 31.0;
        write_register(DELAY, 16'd10);
        wake_up("lag 2 UI, DRAM 31.0 ns", cycles);
        delay_base = 0.05;
        dram_latency = 26.0;

        // SHORT DELAY STEPS AND A LATE FALLING DQ
        // As at the fast corner with a long DQS path: 8 ps a code, a lag of 2 UI, and at the
        // gate-training taps the bit after a word of ones reads 1 until 0.21 ns into its UI. The
        // gate-training rise clock sits on the bit edges at code 16, reads that bit as 1 from
        // code 24 to 32, and first reads the training burst at code 40. The clock skew per
        // vref_dqs code shrinks with the step, so the skew in codes is that of the other cases.
        delay_step = 0.008;
        delay_base = 0.955;
        skew_per_code = 0.0012;
        low_fall_late = 0.09;
        write_register(DELAY, 16'd16);
        wake_up("lag 2 UI, 8 ps codes, late falling DQ", cycles);
        if (sample_lag() != 2) fail($sformatf("8 ps codes: trained at a lag of %0d", sample_lag()));
        delay_step = 0.020;
        delay_base = 0.05;
        skew_per_code = 0.003;
        low_fall_late = 0.0;

        // NARROW BANDS BETWEEN THE COARSE CODES
        // The bit edges close 51 ps of each UI, at codes 19 to 20 and 44 to 45, which the coarse
        // codes 0, 8, ... 56 step over. Only the eye of the gate-training alignment passes in
        // position, so the window must stay inside the eye of codes 21 to 43 and centre on it.
        eye_open = 0.0255;
        eye_close = 0.4745;
        delay_base = 0.11;
        write_register(DELAY, 16'd32);
        wake_up("bands between the coarse codes", cycles);
        read_register(DELAY_EDGES, value);
        if (sample_lag() != 1 || value[5:0] < 6'd21 || value[13:8] > 6'd43)
            fail("bands between the coarse codes: window across a band");
        eye_open = 0.1205;
        eye_close = 0.3995;
        delay_base = 0.05;

        // WEAK FIRST PREAMBLE PULSE
        // As on the long channel at the slow corner: after the low cycles the first preamble
        // pulse rises only to 2 codes below the idle tap, so the receiver loses it at the taps
        // above, and the rise and fall clocks match 6 codes below the idle tap. The DQS delay
        // scan must run at the tap where gate training found the alignment.
        weak_first_pulse = 1'b1;
        neutral_offset = -6;
        wake_up("weak first preamble pulse", cycles);
        weak_first_pulse = 1'b0;
        neutral_offset = 6;

        // IDLE DQS AT THE TRAINED TAP
        // The released DQS chatters after every burst until the gate closes.
        neutral_offset = 0;
        wake_up("chattering idle DQS", cycles);
        neutral_offset = 6;

        $display("longest wake-up %0d cycles (%0.1f us), longest gate training %0d cycles (%0.1f us)",
                 longest_wakeup, longest_wakeup * 0.008, longest_gate, longest_gate * 0.008);
        $display("longest calibration side %0d cycles (time-out 1024), longest centring step %0d cycles (time-out 8192), longest comparison wait %0d cycles (time-out 64)",
                 longest_side, longest_step, longest_compare);
        if (2 * longest_side > 1024 || 2 * longest_step > 8192 || 2 * longest_compare > 64)
            fail("a time-out is under twice its longest normal step");

        // LINE TOO SHORT
        short_line[3 % DQ_COUNT] = 1'b1;
        run(16'h0001, cycles);
        read_register(STATUS, value);
        read_register(LINES + 8'(8 * (3 % DQ_COUNT) + 2), total);
        $display("short line: status %h, line status %h, trained %0d", value, 16'(total), trained);
        if (trained || !value[2] || total[1] != 1'b1) fail("short line not flagged");
        short_line[3 % DQ_COUNT] = 1'b0;

        // NO PLATEAU
        early_settled = 0.8;
        run(16'h0001, cycles);
        read_register(STATUS, value);
        read_register(LINES + 8'(2), total);
        $display("lumped load: status %h, line 0 status %h", value, 16'(total));
        if (trained || !value[2] || total[3] != 1'b1) fail("lumped load not flagged");
        early_settled = 1.0;

        // NO READABLE SAMPLE POINT
        // The bit after a word of ones reads 1 at every code, so the right candidates fail only
        // next to word boundaries and use up the retries. The search must end with the gate or
        // latency status inside its time-out.
        low_fall_late = 0.5;
        gate_cycles = 0;
        run(16'h0001, cycles);
        read_register(STATUS, value);
        read_register(CENTRING, total);
        $display("no readable sample point: status %h, centring %h, gate training %0d cycles (%0.1f us), %0d retries left",
                 value, 16'(total), gate_cycles, gate_cycles * 0.008, dut.centring.retries_left);
        if (trained || !value[3] || value[4] || total[1:0] == 2'b00) fail("unreadable training burst not flagged");
        low_fall_late = 0.0;

        // NO BURST
        dram_mute = 1'b1;
        run(16'h0001, cycles);
        read_register(STATUS, value);
        read_register(CENTRING, total);
        $display("no burst: status %h, centring %h", value, 16'(total));
        if (trained || !value[3] || total[0] != 1'b1) fail("missing burst not flagged");

        $display("DQ_COUNT %0d, FIFO_LATENCY %0d", DQ_COUNT, FIFO_LATENCY);
        $display("top_failures = %0d", failures);
        if (failures != 0) $fatal(1, "top test failed");
        $finish;
    end

endmodule

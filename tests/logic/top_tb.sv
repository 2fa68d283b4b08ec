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
    localparam logic [7:0] CENTRING = 8'h08, LINES = 8'h10;

    logic                   clk = 1'b0;
    logic                   clk_serial = 1'b1;
    logic                   reset_n;
    logic [7:0]             reg_address = '0;
    logic [15:0]            reg_write_data = '0;
    logic                   reg_write = 1'b0;
    logic [DQ_COUNT-1:0]    cal_decision = '0;
    logic [DQ_COUNT-1:0]    cal_valid = '0;
    logic [8*DQ_COUNT-1:0]  read_data;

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
    // The DRAM starts a twelve-cycle low DQS preamble dram_latency after it sees read_request,
    // then sends the burst with DQS edge-aligned, then a twelve-cycle low postamble. The idle
    // pad reads high against the lowered gate-training vref_dqs. Each DQ has a rectangular
    // eye: eye_open to eye_close within the UI, and a Vref window per slicer. DQ is driven low
    // with the preamble and postamble. A released DQ sits at the idle tap and reads 1 at that
    // code and below, the case in which a ring position clocked on the idle DQS looks like the
    // first training word.
    real  dram_latency = 26.0;
    logic dram_mute = 1'b0;
    real  delay_base = 0.05;          // ns at code 0
    real  delay_step = 0.020;         // ns a code
    real  skew_per_code = 0.003;      // ns of rise clock delay per vref_dqs code
    logic skew_sign = 1'b0;           // 1 if raising vref_dqs advances the rise clock
    int   neutral_vref_dqs = 38;      // vref_dqs at which rise and fall clocks have equal delay
    int   idle_dq_code = 32;          // highest slicer code at which a released DQ reads 1
    real  eye_open = 0.12;
    real  eye_close = 0.40;
    real  dq_skew [DQ_COUNT];
    int   vref_low_model [SLICERS];
    int   vref_high_model [SLICERS];

    logic [127:0] burst_bits [DQ_COUNT];
    int           burst_length = 0;
    real          first_bit_time = 0.0;
    logic         driving_data = 1'b0;
    logic         dq_released = 1'b1;
    logic         dqs_rx = 1'b1;
    logic         gate_open = 1'b0;
    logic         gated;
    logic         clk_rise = 1'b0;
    logic         clk_fall = 1'b0;
    logic [8*DQ_COUNT-1:0] fifo_slot [4];
    int           ring_position = 0;
    int           last_position = -1;
    logic [6:0]   dram_prbs [DQ_COUNT];
    real          preamble_time = 0.0;
    real          gate_margin_before = 1.0e9;
    real          gate_margin_after = 1.0e9;
    logic         measure_gate = 1'b0;

    function automatic real rise_delay();
        real skew;
        skew = skew_per_code * (int'(vref_dqs) - neutral_vref_dqs);
        return delay_base + delay_step * int'(dqs_delay) + (skew_sign ? -skew : skew);
    endfunction

    function automatic real fall_delay();
        real skew;
        skew = skew_per_code * (int'(vref_dqs) - neutral_vref_dqs);
        return delay_base + delay_step * int'(dqs_delay) - (skew_sign ? -skew : skew);
    endfunction

    always @(dqs_gate) gate_open <= #0.1 dqs_gate;
    assign gated = dqs_rx & gate_open & !fifo_reset;
    always @(gated) begin
        clk_rise <= #(rise_delay()) gated;
        clk_fall <= #(fall_delay()) !gated;
    end

    always @(negedge gate_open or posedge fifo_reset) begin
        ring_position = 0;
        last_position = -1;
    end

    always @(posedge gate_open) begin
        if (measure_gate && driving_data == 1'b0 && preamble_time > 0.0) begin
            if ($realtime - preamble_time < gate_margin_before) gate_margin_before = $realtime - preamble_time;
            if (preamble_time + 12.0 - $realtime < gate_margin_after) gate_margin_after = preamble_time + 12.0 - $realtime;
        end
    end

    function automatic logic slice(input int dq, input int slicer, input real when);
        real  x, u;
        int   j, code;
        logic value;
        x = when - first_bit_time - dq_skew[dq];
        code = slicer < DQ_COUNT ? vref_rise[6*dq +: 6] : vref_fall[6*dq +: 6];
        if (dq_released) return code <= idle_dq_code;
        if (!driving_data) return 1'b0;
        if (x < 0.0 || x >= 0.5 * burst_length) return 1'($random(seed));
        j = $rtoi(x / 0.5);
        u = x - 0.5 * j;
        value = burst_bits[dq][j];
        if (code < vref_low_model[slicer] || code > vref_high_model[slicer]) return 1'($random(seed));
        if (u < eye_open && (j == 0 || burst_bits[dq][j-1] != value)) return 1'($random(seed));
        if (u > eye_close && (j + 1 >= burst_length || burst_bits[dq][j+1] != value)) return 1'($random(seed));
        return value;
    endfunction

    always @(posedge clk_rise) begin
        last_position = ring_position;
        ring_position = ring_position + 1;
        for (int dq = 0; dq < DQ_COUNT; dq++)
            fifo_slot[(last_position / 4) % 4][8*dq + 2*(last_position % 4)] = slice(dq, dq, $realtime);
    end

    always @(posedge clk_fall) begin
        if (last_position >= 0)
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
                for (int dq = 0; dq < DQ_COUNT; dq++) begin
                    for (int b = 0; b < length; b++) begin
                        if (prbs) begin
                            burst_bits[dq][b] = dram_prbs[dq][6] ^ dram_prbs[dq][5];
                            dram_prbs[dq] = {dram_prbs[dq][5:0], burst_bits[dq][b]};
                        end else begin
                            burst_bits[dq][b] = TRAIN_PATTERN[b / 8];
                        end
                    end
                end
                #(dram_latency);
                preamble_time = $realtime;
                dqs_rx = 1'b0;
                dq_released = 1'b0;
                #12;
                first_bit_time = $realtime;
                burst_length = length;
                driving_data = 1'b1;
                for (int k = 0; k < length / 2; k++) begin
                    dqs_rx = 1'b1;
                    #0.5 dqs_rx = 1'b0;
                    #0.5;
                end
                #2 driving_data = 1'b0;
                #10 dqs_rx = 1'b1;
                dq_released = 1'b1;
            end
        join_none
    endtask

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

    task automatic check_errors(input string name, output int total);
        logic [15:0] value;
        total = 0;
        for (int dq = 0; dq < DQ_COUNT; dq++) begin
            read_register(LINES + 8'(8 * dq + 6), value);
            total = total + value;
            read_register(LINES + 8'(8 * dq + 7), value);
            total = total + value;
        end
        $display("%s: error flags after the read check = %0d", name, total);
        if (total != 0) fail({name, ": read errors"});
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
        $display("%s: gate slot %0d, read latency %0d, gate opened %0.1f ns into the preamble and %0.1f ns before the burst",
                 name, value[4:0], value[10:8], gate_margin_before, gate_margin_after);
        if (gate_margin_before < 3.0 || gate_margin_after < 3.0) fail({name, ": gate not inside the preamble"});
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
        measure_gate = 1'b1;
        gate_margin_before = 1.0e9;
        gate_margin_after = 1.0e9;
        run(16'h0004, cycles);
        measure_gate = 1'b0;
        check_errors(name, total);
        report_training(name);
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
    int          wakeup_cycles;
    logic [5:0]  delay_before;

    initial begin
        for (int dq = 0; dq < DQ_COUNT; dq++) begin
            line_pu[dq] = 2.7 + 1.23 * dq;
            line_pd[dq] = 12.1 - 1.19 * dq;
            offset[dq] = (dq % 2 == 0 ? 1.0 : -1.0) * (0.004 + 0.004 * dq);
            short_line[dq] = 1'b0;
            dq_skew[dq] = 0.002 * (dq % 5) - 0.004;
            dram_prbs[dq] = 7'(dq + 1);
        end
        for (int s = 0; s < SLICERS; s++) begin
            vref_low_model[s] = 11 + (s * 3) % 7;
            vref_high_model[s] = 50 - (s * 5) % 6;
        end
        for (int slot = 0; slot < 4; slot++) fifo_slot[slot] = '0;

        reset_n = 1'b0;
        repeat (4) @(negedge clk);
        reset_n = 1'b1;
        repeat (4) @(negedge clk);
        write_register(IDLE, 16'd32);

        // WAKE-UP
        measure_gate = 1'b0;
        run(16'h0001, wakeup_cycles);
        read_register(STATUS, value);
        $display("wake-up: %0d cycles (%0.1f us), status %h", wakeup_cycles, wakeup_cycles * 0.008, value);
        if (!trained || value[5:2] != 4'b0000) fail("wake-up not trained");
        if (wakeup_cycles > 12500) fail("wake-up over 100 us");
        check_codes("wake-up");
        for (int dq = 0; dq < DQ_COUNT; dq++) begin
            read_register(LINES + 8'(8 * dq), value);
            if (term_pu_code[4*dq +: 4] != 4'(value[12:10]) || term_pu_half[dq] != value[9]
                || pu_code[4*dq +: 4] != value[12:9] || pu_half[dq] != value[8])
                fail("drive and termination codes against m");
        end
        if (wrong_hold != 0 || wrong_setting != 0)
            fail($sformatf("comparisons with a short hold (%0d) or wrong settings (%0d)", wrong_hold, wrong_setting));

        // READ CHECK
        read_check("wake-up");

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
        write_register(CONTROL, 16'h0008);
        read_check("retraining");

        // OTHER SKEW POLARITY
        skew_sign = 1'b1;
        run(16'h0001, cycles);
        if (!trained) fail("wake-up with the other skew polarity");
        write_register(CONTROL, 16'h0008);
        read_check("other skew polarity");
        skew_sign = 1'b0;

        // LONG DQS PATH
        // As at slow, the slicer clocks come some UI after their DQS edges, so a burst shifted
        // by one DQS cycle still matches every training word but the first.
        delay_base = delay_base + 1.75;
        run(16'h0001, cycles);
        if (!trained) fail("wake-up with a long DQS path");
        write_register(CONTROL, 16'h0008);
        read_check("long DQS path");
        delay_base = delay_base - 1.75;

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

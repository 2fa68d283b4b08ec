// Sequencer order and time-outs against engines that answer, stall or keep stepping.
`timescale 1ns / 1ps

module sequencer_tb;

    localparam int DQ_COUNT = 2;

    logic                clk = 1'b0;
    logic                reset_n;
    logic                start_wakeup = 1'b0;
    logic                start_retrain = 1'b0;
    logic                start_check = 1'b0;
    logic [DQ_COUNT-1:0] cal_start;
    logic                cal_side;
    logic                cal_track;
    logic                cal_cancel;
    logic [DQ_COUNT-1:0] cal_busy = '0;
    logic [DQ_COUNT-1:0] cal_done = '0;
    logic [DQ_COUNT-1:0] cal_failed = '0;
    logic                centre_full;
    logic                centre_track;
    logic                centre_check;
    logic                centre_cancel;
    logic                centre_busy = 1'b0;
    logic                centre_done = 1'b0;
    logic                centre_failed = 1'b0;
    logic                centre_step = 1'b0;
    logic                busy;
    logic                comparing;
    logic                trained;
    logic                cal_error;
    logic                centring_error;
    logic                timeout;
    logic                over_limit;
    logic [3:0]          timeout_step;
    logic [3:0]          phase_code;
    logic [15:0]         elapsed;

    sucal_sequencer #(.DQ_COUNT(DQ_COUNT)) dut (.*);

    always #4 clk = ~clk;

    // ENGINES
    // A calibration answers after 20 cycles unless it stalls; the centring answers after
    // centre_cycles, pulsing step every step_every cycles, and the next failing_tracks
    // retrainings end failed.
    logic stall_calibration = 1'b0;
    int   centre_cycles = 100;
    int   failing_tracks = 0;
    logic track_run;
    int   step_every = 0;
    int   failures = 0;
    string order = "";
    logic cancelled;

    for (genvar dq = 0; dq < DQ_COUNT; dq++) begin : g_engine
        always @(posedge clk) begin
            if (cal_start[dq]) begin
                cal_busy[dq] <= 1'b1;
                if (!stall_calibration) begin
                    repeat (20) @(posedge clk);
                    cal_done[dq] <= 1'b1;
                    cal_busy[dq] <= 1'b0;
                    @(posedge clk) cal_done[dq] <= 1'b0;
                end
            end
            if (cal_cancel) cal_busy[dq] <= 1'b0;
        end
    end

    // the order of starts, as the mask of lines started, the side and t for tracking
    always @(posedge clk) begin
        if (cal_start != '0) begin
            order = {order, $sformatf("%0h", cal_start), cal_side ? "d" : "u"};
            if (cal_track) order = {order, "t"};
            order = {order, " "};
        end
    end

    always @(posedge clk) begin
        if (centre_full || centre_track || centre_check) begin
            order = {order, centre_full ? "full " : centre_track ? "track " : "check "};
            track_run = centre_track;
            centre_busy <= 1'b1;
            cancelled = 1'b0;
            for (int cycle = 1; cycle <= centre_cycles && !cancelled; cycle++) begin
                @(posedge clk);
                if (centre_cancel) cancelled = 1'b1;
                centre_step <= step_every != 0 && cycle % step_every == 0;
            end
            centre_step <= 1'b0;
            centre_busy <= 1'b0;
            if (!cancelled) begin
                centre_done <= 1'b1;
                centre_failed <= track_run && failing_tracks > 0;
                if (track_run && failing_tracks > 0) failing_tracks = failing_tracks - 1;
                @(posedge clk);
                centre_done <= 1'b0;
                centre_failed <= 1'b0;
            end
        end
    end

    // The write mode is held off while a line calibrates or tracks, and only then.
    int wrong_hold = 0;

    always @(negedge clk) begin
        if (cal_busy != '0 && !comparing) wrong_hold = wrong_hold + 1;
        if (centre_busy && comparing) wrong_hold = wrong_hold + 1;
    end

    task automatic command(input int which);
        @(negedge clk);
        start_wakeup = which == 0;
        start_retrain = which == 1;
        start_check = which == 2;
        @(negedge clk);
        start_wakeup = 1'b0;
        start_retrain = 1'b0;
        start_check = 1'b0;
        @(negedge clk);
        while (busy) @(negedge clk);
    endtask

    task automatic expect_result(input string name, input logic want_trained, input logic want_timeout,
                                 input int want_step, input string want_order);
        $display("%s: trained %0d, time-out %0d at step %0d, %0d cycles, order %s",
                 name, trained, timeout, timeout_step, elapsed, order);
        if (trained != want_trained || timeout != want_timeout || (want_timeout && timeout_step != 4'(want_step))
            || (want_order != "" && order != want_order)) begin
            $display("FAIL %s", name);
            failures = failures + 1;
        end
        order = "";
    endtask

    initial begin
        reset_n = 1'b0;
        repeat (2) @(negedge clk);
        reset_n = 1'b1;

        command(0);
        expect_result("wake-up", 1'b1, 1'b0, 0, "1u 1d 2u 2d full ");
        command(1);
        expect_result("retraining", 1'b1, 1'b0, 0, "3ut 3dt track ");

        // a failed retraining is followed by a full centring and a retraining from its edges,
        // and a second failure ends untrained
        failing_tracks = 1;
        command(1);
        expect_result("retraining after a lost edge", 1'b1, 1'b0, 0, "3ut 3dt track full track ");
        failing_tracks = 2;
        command(1);
        expect_result("retraining that fails after the full centring", 1'b0, 1'b0, 0, "3ut 3dt track full track ");
        if (!centring_error) begin
            $display("FAIL centring error not flagged after the second failed retraining");
            failures = failures + 1;
        end
        failing_tracks = 0;

        // a calibration that never answers ends at the side time-out
        stall_calibration = 1'b1;
        command(0);
        expect_result("stalled calibration", 1'b0, 1'b1, 1, "1u ");
        if (elapsed < 1024 || elapsed > 1032) begin
            $display("FAIL side time-out after %0d cycles", elapsed);
            failures = failures + 1;
        end
        stall_calibration = 1'b0;

        // centring steps shorter than the step time-out run on, a longer one ends it
        centre_cycles = 20000;
        step_every = 5000;
        command(0);
        expect_result("long centring in short steps", 1'b1, 1'b0, 0, "");
        if (!over_limit) begin
            $display("FAIL wake-up over 100 us not flagged");
            failures = failures + 1;
        end
        step_every = 0;
        command(0);
        expect_result("stalled centring step", 1'b0, 1'b1, 2, "");
        centre_cycles = 100;

        // a failed line still lets the other lines calibrate, then stops before centring
        cal_failed = 2'b01;
        command(0);
        expect_result("failed line", 1'b0, 1'b0, 0, "1u 1d 2u 2d ");
        if (!cal_error) begin
            $display("FAIL calibration error not flagged");
            failures = failures + 1;
        end
        cal_failed = '0;

        $display("cycles with the write mode hold wrong: %0d", wrong_hold);
        if (wrong_hold != 0) begin
            $display("FAIL write mode hold");
            failures = failures + 1;
        end

        $display("sequencer_failures = %0d", failures);
        if (failures != 0) $fatal(1, "sequencer test failed");
        $finish;
    end

endmodule

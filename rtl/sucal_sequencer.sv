// Wake-up, retraining and read-check order of the byte lane, with step time-outs.
module sucal_sequencer #(
    parameter int DQ_COUNT       = 1,
    // Each time-out lies between twice the longest normal step and the 100 us wake-up limit.
    parameter int SIDE_TIMEOUT   = 1024,    // one side of one line, or of all lines when tracking
    parameter int STEP_TIMEOUT   = 8192,    // one centring step (gate training is the longest)
    parameter int WAKEUP_LIMIT   = 12500    // 100 us of 125 MHz cycles
) (
    input  logic                clk,
    input  logic                reset_n,

    input  logic                start_wakeup,
    input  logic                start_retrain,
    input  logic                start_check,

    // CALIBRATION
    output logic [DQ_COUNT-1:0] cal_start,
    output logic                cal_side,          // 0 pull-up, 1 pull-down
    output logic                cal_track,
    output logic                cal_cancel,
    input  logic [DQ_COUNT-1:0] cal_busy,
    input  logic [DQ_COUNT-1:0] cal_done,
    input  logic [DQ_COUNT-1:0] cal_failed,        // with cal_done

    // CENTRING
    output logic                centre_full,
    output logic                centre_track,
    output logic                centre_check,
    output logic                centre_cancel,
    input  logic                centre_busy,
    input  logic                centre_done,
    input  logic                centre_failed,     // with centre_done
    input  logic                centre_step,

    // STATUS
    output logic                busy,
    output logic                comparing,         // calibration or tracking, the write mode is held off
    output logic                trained,
    output logic                cal_error,
    output logic                centring_error,
    output logic                timeout,
    output logic                over_limit,
    output logic [3:0]          timeout_step,
    output logic [3:0]          phase_code,
    output logic [15:0]         elapsed          // cycles of the last sequence, saturating
);

    typedef enum logic [3:0] {
        SEQUENCE_IDLE      = 4'd0,
        SEQUENCE_CALIBRATE = 4'd1,   // one line and side at a time
        SEQUENCE_CENTRE    = 4'd2,
        SEQUENCE_TRACK     = 4'd3,   // all lines together, one side
        SEQUENCE_RETRACK   = 4'd4,   // centring from the stored edges
        SEQUENCE_CHECK     = 4'd5
    } phase_t;

    localparam int LINE_BITS = DQ_COUNT > 1 ? $clog2(DQ_COUNT) : 1;

    phase_t                  phase;
    logic [LINE_BITS-1:0]    line;
    logic [DQ_COUNT-1:0]     waiting;        // lines still calibrating
    logic [13:0]             timer;
    logic [13:0]             timer_limit;
    logic                    timer_expired;
    logic                    any_failed;
    logic                    fallback;       // retraining failed, so a full centring runs

    assign timer_expired = timer == timer_limit;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= SEQUENCE_IDLE;
            line <= '0;
            waiting <= '0;
            timer <= '0;
            timer_limit <= '0;
            any_failed <= 1'b0;
            fallback <= 1'b0;
            cal_start <= '0;
            cal_side <= 1'b0;
            cal_track <= 1'b0;
            cal_cancel <= 1'b0;
            centre_full <= 1'b0;
            centre_track <= 1'b0;
            centre_check <= 1'b0;
            centre_cancel <= 1'b0;
            trained <= 1'b0;
            cal_error <= 1'b0;
            centring_error <= 1'b0;
            timeout <= 1'b0;
            over_limit <= 1'b0;
            timeout_step <= '0;
            elapsed <= '0;
        end else begin
            cal_start <= '0;
            cal_cancel <= 1'b0;
            centre_full <= 1'b0;
            centre_track <= 1'b0;
            centre_check <= 1'b0;
            centre_cancel <= 1'b0;
            timer <= timer + 14'd1;
            if (phase != SEQUENCE_IDLE && elapsed != 16'hFFFF) elapsed <= elapsed + 16'd1;
            if (phase != SEQUENCE_IDLE && elapsed == 16'(WAKEUP_LIMIT)) over_limit <= 1'b1;

            case (phase)
                SEQUENCE_IDLE: begin
                    timer <= '0;
                    if (start_wakeup || start_retrain) begin
                        trained <= 1'b0;
                        cal_error <= 1'b0;
                        centring_error <= 1'b0;
                        timeout <= 1'b0;
                        over_limit <= 1'b0;
                        timeout_step <= '0;
                        elapsed <= '0;
                        any_failed <= 1'b0;
                        fallback <= 1'b0;
                        cal_side <= 1'b0;
                        timer_limit <= 14'(SIDE_TIMEOUT);
                    end
                    if (start_wakeup) begin
                        // line 0 pull-up first
                        line <= '0;
                        cal_track <= 1'b0;
                        cal_start <= DQ_COUNT'(1);
                        waiting <= DQ_COUNT'(1);
                        phase <= SEQUENCE_CALIBRATE;
                    end else if (start_retrain) begin
                        cal_track <= 1'b1;
                        cal_start <= '1;
                        waiting <= '1;
                        phase <= SEQUENCE_TRACK;
                    end else if (start_check) begin
                        timeout <= 1'b0;
                        timeout_step <= '0;
                        timer_limit <= 14'(STEP_TIMEOUT);
                        centre_check <= 1'b1;
                        phase <= SEQUENCE_CHECK;
                    end
                end

                SEQUENCE_CALIBRATE, SEQUENCE_TRACK: begin
                    if ((cal_done & cal_failed) != '0) any_failed <= 1'b1;
                    waiting <= waiting & ~cal_done;
                    if ((waiting & ~cal_done) == '0 && cal_start == '0) begin
                        timer <= '0;
                        if (phase == SEQUENCE_CALIBRATE && !(cal_side && 32'(line) == DQ_COUNT - 1)) begin
                            // next side, or pull-up of the next line
                            cal_side <= ~cal_side;
                            if (cal_side) line <= line + LINE_BITS'(1);
                            cal_start <= DQ_COUNT'(1) << (cal_side ? 32'(line) + 1 : 32'(line));
                            waiting <= DQ_COUNT'(1) << (cal_side ? 32'(line) + 1 : 32'(line));
                        end else if (phase == SEQUENCE_TRACK && !cal_side) begin
                            cal_side <= 1'b1;
                            cal_start <= '1;
                            waiting <= '1;
                        end else if (any_failed || (cal_done & cal_failed) != '0) begin
                            cal_error <= 1'b1;
                            phase <= SEQUENCE_IDLE;
                        end else begin
                            timer_limit <= 14'(STEP_TIMEOUT);
                            if (phase == SEQUENCE_CALIBRATE) begin
                                centre_full <= 1'b1;
                                phase <= SEQUENCE_CENTRE;
                            end else begin
                                centre_track <= 1'b1;
                                phase <= SEQUENCE_RETRACK;
                            end
                        end
                    end
                end

                SEQUENCE_CENTRE, SEQUENCE_RETRACK, SEQUENCE_CHECK: begin
                    if (centre_step) timer <= '0;
                    if (centre_done) begin
                        if (phase == SEQUENCE_RETRACK && centre_failed && !fallback) begin
                            // An edge was lost or the closing check burst read errors. A full
                            // centring follows, then a retraining from its edges, which must pass.
                            fallback <= 1'b1;
                            timer <= '0;
                            centre_full <= 1'b1;
                            phase <= SEQUENCE_CENTRE;
                        end else if (phase == SEQUENCE_CENTRE && fallback && !centre_failed) begin
                            timer <= '0;
                            centre_track <= 1'b1;
                            phase <= SEQUENCE_RETRACK;
                        end else begin
                            if (centre_failed) centring_error <= 1'b1;
                            else if (phase != SEQUENCE_CHECK) trained <= 1'b1;
                            phase <= SEQUENCE_IDLE;
                        end
                    end
                end

                default: phase <= SEQUENCE_IDLE;
            endcase

            if (phase != SEQUENCE_IDLE && timer_expired) begin
                timeout <= 1'b1;
                timeout_step <= phase;
                cal_cancel <= 1'b1;
                centre_cancel <= 1'b1;
                phase <= SEQUENCE_IDLE;
            end
        end
    end

    assign busy = phase != SEQUENCE_IDLE || cal_busy != '0 || centre_busy;
    assign comparing = phase == SEQUENCE_CALIBRATE || phase == SEQUENCE_TRACK || cal_busy != '0;
    assign phase_code = phase;

endmodule

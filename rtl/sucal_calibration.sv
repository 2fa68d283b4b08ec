// Line-sensed impedance calibration of one DQ line, one side at a time.
module sucal_calibration #(
    parameter int HOLD_WORDS      = 4,   // 32 ns at the opposite rail before each test edge
    parameter int COMPARE_TIMEOUT = 64   // core cycles for cal_valid to rise, or to fall after cal_arm drops
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        cancel,

    input  logic        start,
    input  logic        side,            // 0 pull-up on rising edges, 1 pull-down on falling edges
    input  logic        track,           // one tracking step from the retained codes
    input  logic [3:0]  retained_c0,
    input  logic [3:0]  retained_c1,
    output logic        busy,
    output logic        done,            // one cycle, with the results below
    output logic [3:0]  c0,
    output logic [3:0]  c1,
    output logic [4:0]  m,               // half-LSB units
    output logic [4:0]  status,

    output logic [3:0]  trial_code,
    output logic        trial_half,      // half segment of the side under test
    output logic [15:0] word,
    output logic        cal_swap,
    output logic        cal_edge,
    output logic        cal_arm,
    output logic        cal_early,
    input  logic        cal_decision,
    input  logic        cal_valid
);

    // STATUS BITS
    localparam int STATUS_PASS       = 0;
    localparam int STATUS_RANGE_LOW  = 1;  // code 0 read stronger than the line (or no plateau)
    localparam int STATUS_RANGE_HIGH = 2;  // code 15 read weaker than the line
    localparam int STATUS_NO_PLATEAU = 3;
    localparam int STATUS_TIMEOUT    = 4;

    localparam logic [4:0] DEFAULT_M = 5'd16;  // code 8, half bit off

    typedef enum logic [2:0] {
        PHASE_IDLE, PHASE_BRACKET, PHASE_SAR, PHASE_PLATEAU, PHASE_HALF, PHASE_TRACK, PHASE_FINISH
    } phase_t;

    typedef enum logic [2:0] {
        COMPARE_IDLE, COMPARE_HOLD, COMPARE_WAIT, COMPARE_TAKE
    } compare_t;

    phase_t   phase;
    compare_t compare;
    logic [2:0] step;
    logic [3:0] code0;
    logic [3:0] code1;
    logic [4:0] flags;              // failure bits of status
    logic       rising;
    logic       searching;
    logic       launch;
    logic       next_pending;       // the current step is still to be launched or skipped
    logic       timed_out;
    logic       half_weaker;        // c with the half segment read weaker on the normal strobe

    // DECISION SYNCHRONISERS
    logic [1:0] valid_sync;
    logic [1:0] decision_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            valid_sync <= '0;
            decision_sync <= '0;
        end else begin
            valid_sync <= {valid_sync[0], cal_valid};
            decision_sync <= {decision_sync[0], cal_decision};
        end
    end

    // STEP PLAN
    // Each step names its code, input order and strobe, and whether it is skipped.
    logic [3:0] plan_code;
    logic       plan_swap;
    logic       plan_early;
    logic       plan_half;
    logic       plan_skip;
    logic [3:0] order_code;
    logic [3:0] sar_bit;

    always_comb begin
        plan_code = 4'd0;
        plan_swap = 1'b0;
        plan_early = 1'b0;
        plan_half = 1'b0;
        plan_skip = 1'b0;
        sar_bit = 4'b1000 >> step[1:0];
        case (phase)
            PHASE_BRACKET: begin
                plan_code = step[0] ? 4'd15 : 4'd0;
                plan_swap = step[1];
            end
            PHASE_SAR: begin
                plan_swap = step[2];
                plan_code = (step[2] ? code1 : code0) | sar_bit;
            end
            PHASE_PLATEAU: begin
                // codes c - 2 and c + 2 of each order, early strobe. A healthy line's pad still
                // falls back from the controller package's reflection at the early strobe, so its
                // early reading lies 0.3 to 1.8 codes on the stronger side; a lumped load or a line
                // whose reflection is arriving reads weaker early. c + 2 is taken as code 15 from
                // c = 14, because skipping it there passed a 6 pF load whose search ended at 14 in
                // both orders. c + 1 elsewhere would fail a flat line whose threshold lies within
                // the comparator's noise of c + 1. c - 2 below code 0 is skipped.
                plan_swap = step[1];
                plan_early = 1'b1;
                if (step[0]) begin
                    plan_skip = order_code == 4'd15;
                    plan_code = order_code >= 4'd14 ? 4'd15 : order_code + 4'd2;
                end else begin
                    plan_skip = order_code <= 4'd1;
                    plan_code = order_code - 4'd2;
                end
            end
            PHASE_HALF: begin
                // In each order, c with the half segment on the normal strobe tells which half of
                // the code the threshold lies in. The early strobe then takes the setting half a
                // code to a code above the threshold, c + 1 or c + 1 with the half segment, which
                // must still read stronger. A line whose reflection arrives between the two strobes
                // reads weaker early by more than that, while a healthy line reads stronger there
                // (the package's reflection). Off the top of the range the step is skipped, and
                // c + 2 of the plateau check stands for it.
                plan_swap = step[1];
                plan_code = order_code;
                plan_half = 1'b1;
                if (step[0]) begin
                    plan_early = 1'b1;
                    plan_half = half_weaker;
                    plan_code = order_code + 4'd1;
                    plan_skip = order_code == 4'd15 || (half_weaker && order_code == 4'd14);
                end
            end
            PHASE_TRACK: begin
                plan_swap = step[1];
                plan_code = step[0] ? order_code + 4'd1 : order_code;
            end
            default: ;
        endcase
    end

    assign order_code = step[1] ? code1 : code0;

    // COMPARISON
    // The line returns to the hold level right after the test word, because the comparator has
    // latched its decision by then, so the next comparison's hold runs during the wait for
    // cal_valid. cal_arm drops with the decision and rises again once cal_valid has fallen.
    // The test word keeps the hold level in bit 0, so the test edge leaves on bit 1, which the
    // tree sends on a rising ck.
    logic [6:0]  compare_count;
    logic [2:0]  hold_count;       // hold words sent since the last test word, saturating
    logic        compare_done;
    logic        stronger;
    logic        above;
    logic        compare_timeout;
    logic        send_test;
    logic [15:0] hold_word;

    assign above = decision_sync[1] ^ cal_swap;
    assign compare_timeout = compare_count == 7'(COMPARE_TIMEOUT);
    assign hold_word = rising ? 16'h0000 : 16'hFFFF;
    assign send_test = compare == COMPARE_HOLD && cal_arm && hold_count == 3'(HOLD_WORDS);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            word <= '0;
            hold_count <= '0;
        end else if (!searching) begin
            word <= hold_word;
            hold_count <= '0;
        end else if (send_test) begin
            word <= rising ? 16'hFFFE : 16'h0001;
            hold_count <= '0;
        end else begin
            word <= hold_word;
            if (hold_count != 3'(HOLD_WORDS)) hold_count <= hold_count + 3'd1;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            compare <= COMPARE_IDLE;
            compare_count <= '0;
            compare_done <= 1'b0;
            stronger <= 1'b0;
            cal_arm <= 1'b0;
        end else begin
            compare_done <= 1'b0;
            compare_count <= compare_count + 7'd1;
            case (compare)
                COMPARE_HOLD: begin
                    if (!cal_arm && !valid_sync[1]) begin
                        cal_arm <= 1'b1;
                        compare_count <= '0;
                    end
                    if (send_test) compare <= COMPARE_WAIT;
                end
                COMPARE_WAIT: begin
                    if (valid_sync[1]) begin
                        cal_arm <= 1'b0;
                        compare <= COMPARE_TAKE;
                    end
                end
                COMPARE_TAKE: begin
                    // decision_sync now holds a sample taken a cycle after cal_valid was seen
                    stronger <= above ^ ~rising;
                    compare_done <= 1'b1;
                    compare <= COMPARE_IDLE;
                end
                default: compare_count <= '0;
            endcase
            if (!searching) begin
                compare <= COMPARE_IDLE;
                cal_arm <= 1'b0;
            end else if (launch) begin
                compare <= COMPARE_HOLD;
                compare_count <= '0;
            end
        end
    end

    // SEARCH
    assign timed_out = compare_timeout && (compare == COMPARE_HOLD || compare == COMPARE_WAIT);
    assign searching = phase == PHASE_BRACKET || phase == PHASE_SAR
                    || phase == PHASE_PLATEAU || phase == PHASE_HALF || phase == PHASE_TRACK;
    assign launch = searching && next_pending && !plan_skip && compare == COMPARE_IDLE && !compare_done;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= PHASE_IDLE;
            step <= '0;
            code0 <= '0;
            code1 <= '0;
            flags <= '0;
            rising <= 1'b1;
            next_pending <= 1'b0;
            trial_code <= '0;
            trial_half <= 1'b0;
            half_weaker <= 1'b0;
            cal_swap <= 1'b0;
            cal_early <= 1'b0;
            done <= 1'b0;
            c0 <= 4'd8;
            c1 <= 4'd7;
            m <= DEFAULT_M;
            status <= '0;
        end else begin
            done <= 1'b0;

            if (launch) begin
                next_pending <= 1'b0;
                trial_code <= plan_code;
                trial_half <= plan_half;
                cal_swap <= plan_swap;
                cal_early <= plan_early;
            end

            case (phase)
                PHASE_IDLE: begin
                    if (start) begin
                        rising <= ~side;
                        flags <= '0;
                        step <= '0;
                        next_pending <= 1'b1;
                        if (track) begin
                            code0 <= retained_c0;
                            code1 <= retained_c1;
                            phase <= PHASE_TRACK;
                        end else begin
                            code0 <= '0;
                            code1 <= '0;
                            phase <= PHASE_BRACKET;
                        end
                    end
                end

                PHASE_BRACKET: begin
                    // code 0 must read weaker than the line and code 15 stronger, in both orders
                    if (compare_done) begin
                        if (stronger != step[0]) begin
                            flags[step[0] ? STATUS_RANGE_HIGH : STATUS_RANGE_LOW] <= 1'b1;
                            phase <= PHASE_FINISH;
                        end else if (step == 3'd3) begin
                            step <= '0;
                            next_pending <= 1'b1;
                            phase <= PHASE_SAR;
                        end else begin
                            step <= step + 3'd1;
                            next_pending <= 1'b1;
                        end
                    end
                end

                PHASE_SAR: begin
                    // the swapped order's decision is inverted in above, so both searches keep
                    // the largest code that reads weaker
                    if (compare_done) begin
                        if (!stronger) begin
                            if (step[2]) code1 <= trial_code;
                            else code0 <= trial_code;
                        end
                        step <= step + 3'd1;
                        next_pending <= 1'b1;
                        if (step == 3'd7) phase <= PHASE_PLATEAU;
                    end
                end

                PHASE_PLATEAU: begin
                    // c - 2 must still read weaker and c + 2 stronger on the early strobe
                    if (next_pending && plan_skip) begin
                        step <= step + 3'd1;
                        if (step == 3'd3) begin
                            step <= '0;
                            phase <= PHASE_HALF;
                        end
                    end else if (compare_done) begin
                        if (stronger != step[0]) begin
                            flags[STATUS_NO_PLATEAU] <= 1'b1;
                            phase <= PHASE_FINISH;
                        end else if (step == 3'd3) begin
                            step <= '0;
                            next_pending <= 1'b1;
                            phase <= PHASE_HALF;
                        end else begin
                            step <= step + 3'd1;
                            next_pending <= 1'b1;
                        end
                    end
                end

                PHASE_HALF: begin
                    // the early comparison above the threshold must read stronger
                    if (next_pending && plan_skip) begin
                        step <= step + 3'd1;
                        if (step == 3'd3) begin
                            next_pending <= 1'b0;
                            phase <= PHASE_FINISH;
                        end
                    end else if (compare_done) begin
                        if (!step[0]) half_weaker <= !stronger;
                        if (step[0] && !stronger) begin
                            flags[STATUS_NO_PLATEAU] <= 1'b1;
                            phase <= PHASE_FINISH;
                        end else if (step == 3'd3) begin
                            phase <= PHASE_FINISH;
                        end else begin
                            step <= step + 3'd1;
                            next_pending <= 1'b1;
                        end
                    end
                end

                PHASE_TRACK: begin
                    // per order: if c reads stronger it steps down, else if c + 1 reads weaker it
                    // steps up; step[1] is the order and step[0] the code tried (c or c + 1)
                    if (next_pending && step[0] && order_code == 4'd15) begin
                        flags[STATUS_RANGE_HIGH] <= 1'b1;
                        phase <= PHASE_FINISH;
                    end else if (compare_done) begin
                        if (!step[0] && stronger && order_code == 4'd0) begin
                            flags[STATUS_RANGE_LOW] <= 1'b1;
                            phase <= PHASE_FINISH;
                        end else if (step[0] && !stronger && trial_code == 4'd15) begin
                            flags[STATUS_RANGE_HIGH] <= 1'b1;
                            phase <= PHASE_FINISH;
                        end else if (!step[0] && !stronger) begin
                            step <= step + 3'd1;
                            next_pending <= 1'b1;
                        end else begin
                            if (!step[0]) begin
                                if (step[1]) code1 <= code1 - 4'd1;
                                else code0 <= code0 - 4'd1;
                            end else if (!stronger) begin
                                if (step[1]) code1 <= trial_code;
                                else code0 <= trial_code;
                            end
                            if (step[1]) begin
                                phase <= PHASE_FINISH;
                            end else begin
                                step <= 3'd2;
                                next_pending <= 1'b1;
                            end
                        end
                    end
                end

                PHASE_FINISH: begin
                    // a failed search keeps the default code 8
                    next_pending <= 1'b0;
                    done <= 1'b1;
                    c0 <= code0;
                    c1 <= code1;
                    if (flags == '0) begin
                        m <= 5'(code0) + 5'(code1) + 5'd1;
                        status <= 5'b1 << STATUS_PASS;
                    end else begin
                        m <= DEFAULT_M;
                        status <= flags;
                    end
                    phase <= PHASE_IDLE;
                end

                default: phase <= PHASE_IDLE;
            endcase

            if (timed_out) begin
                flags[STATUS_TIMEOUT] <= 1'b1;
                next_pending <= 1'b0;
                phase <= PHASE_FINISH;
            end

            if (cancel) begin
                next_pending <= 1'b0;
                phase <= PHASE_IDLE;
            end
        end
    end

    assign busy = phase != PHASE_IDLE;
    assign cal_edge = rising;

endmodule

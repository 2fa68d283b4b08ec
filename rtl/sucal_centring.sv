// Read-eye centring of the byte lane: DQS gate, read latency, DQS delay, slicer Vref and vref_dqs.
module sucal_centring #(
    parameter int DQ_COUNT        = 1,
    parameter int GATE_FIRST      = 2,    // first gate slot tried, 4 ns slots from the request
    parameter int GATE_COUNT      = 16,
    parameter int LATENCY_COUNT   = 8,    // read latencies tried, slots after the gate opens
    parameter int CHECK_BURSTS    = 16,   // PRBS bursts of a read check
    parameter int VREF_SETTLE     = 8,    // core cycles before a burst after a Vref code change
    parameter int DELAY_SETTLE    = 2,
    parameter int LOOP_ITERATIONS = 6,    // vref_dqs steps at most
    parameter int GATE_VREF_DROP  = 5,    // 47.5 mV below the idle level during gate training
    parameter int GATE_SLICER_DOWN = 5,   // slicers 47.5 mV below the idle level during gate training
    parameter int GATE_POINTS     = 8,    // DQS delay codes a gate-training candidate may be read at
    parameter int GATE_POINT_STEP = 8,    // codes between them, a whole delay range in all
    parameter int GATE_RETRIES    = 48,   // bursts at other codes, at most, in gate and latency training
    parameter int LEVEL_SETTLE    = 20,   // core cycles from a vref_dqs change to a dqs_level sample
    parameter int RETURN_CYCLES   = 5     // core cycles from a slot pair to its FIFO words
) (
    input  logic                  clk,
    input  logic                  reset_n,
    input  logic                  cancel,

    input  logic                  start_full,
    input  logic                  start_track,
    input  logic                  start_check,
    output logic                  busy,
    output logic                  done,
    output logic                  failed,
    output logic [6:0]            centring_status,
    output logic                  step,             // a new training step begins
    output logic                  result_write,

    // IDLE LEVEL OF THE DQS PAD
    input  logic                  dqs_level,        // synchronised, 1 pad above vref_dqs
    output logic                  idle_write,
    output logic [5:0]            idle_code,

    // STORED SETTINGS
    input  logic [4:0]            gate_in,
    input  logic [2:0]            latency_in,
    input  logic [2:0]            alignment_in,
    input  logic [5:0]            delay_in,
    input  logic [5:0]            vref_dqs_in,
    input  logic [5:0]            delay_low_in,
    input  logic [5:0]            delay_high_in,
    input  logic [6*DQ_COUNT-1:0] vref_rise_in,
    input  logic [6*DQ_COUNT-1:0] vref_fall_in,
    input  logic [6*DQ_COUNT-1:0] rise_low_in,
    input  logic [6*DQ_COUNT-1:0] rise_high_in,
    input  logic [6*DQ_COUNT-1:0] fall_low_in,
    input  logic [6*DQ_COUNT-1:0] fall_high_in,

    // PRESENT SETTINGS, FOLLOWING THE STORED ONES WHEN IDLE
    output logic [4:0]            gate,
    output logic [2:0]            latency,
    output logic [2:0]            alignment,
    output logic [5:0]            delay,
    output logic [5:0]            vref_dqs,
    output logic [5:0]            delay_low,
    output logic [5:0]            delay_high,
    output logic [7:0]            skew,             // rise minus fall eye centre, half codes
    output logic [6*DQ_COUNT-1:0] vref_rise,
    output logic [6*DQ_COUNT-1:0] vref_fall,
    output logic [6*DQ_COUNT-1:0] rise_low,
    output logic [6*DQ_COUNT-1:0] rise_high,
    output logic [6*DQ_COUNT-1:0] fall_low,
    output logic [6*DQ_COUNT-1:0] fall_high,

    // READ PORT
    output logic                  read_request,
    output logic                  read_pattern,     // 0 training words, 1 PRBS7
    output logic [1:0]            gate_pair,
    output logic [3:0]            read_word_pair,
    output logic [1:0]            fifo_reset_pair,
    input  logic [16*DQ_COUNT-1:0] read_words,

    // PRBS CHECKERS
    output logic [16*DQ_COUNT-1:0] aligned_words,
    output logic                  check_clear,
    output logic [1:0]            check_valid,
    output logic [7:0]            check_index,
    output logic                  accumulate,
    input  logic [8*DQ_COUNT-1:0] burst_errors_rise,
    input  logic [8*DQ_COUNT-1:0] burst_errors_fall
);

    localparam int SLICERS = 2 * DQ_COUNT;      // rise slicers first, then fall slicers
    localparam int TRAIN_WORDS = 8;
    localparam int PRBS_WORDS = 16;
    // Training burst, one FIFO word of all ones or all zeros per bit, word 0 first.
    localparam logic [TRAIN_WORDS-1:0] TRAIN_PATTERN = 8'b1000_1101;

    localparam int STATUS_GATE = 0, STATUS_LATENCY = 1, STATUS_DELAY = 2, STATUS_VREF = 3;
    localparam int STATUS_SKEW = 4, STATUS_OUTSIDE = 5, STATUS_ALIGNMENT = 6;
    localparam logic [6:0] FAILURE_FLAGS = 7'b1001111;

    localparam logic [4:0] GATE_LAST = 5'(GATE_FIRST + GATE_COUNT - 1);
    localparam logic [2:0] LATENCY_LAST = 3'(LATENCY_COUNT - 1);

    function automatic logic [6:0] longest_run(input logic [7:0] bits);
        // {found, first, last} of the longest run of ones, the lowest on a tie. A run from code
        // 0 may be cut off by the end of the range, so it loses a tie.
        int best_first, best_score, run_first, run_length, score;
        best_first = 0;
        best_score = 0;
        run_first = 0;
        run_length = 0;
        for (int i = 0; i < 8; i++) begin
            if (bits[i]) begin
                if (run_length == 0) run_first = i;
                run_length = run_length + 1;
                score = 2 * run_length - (run_first == 0 ? 1 : 0);
                if (score > best_score) begin
                    best_score = score;
                    best_first = run_first;
                end
            end else begin
                run_length = 0;
            end
        end
        return {best_score != 0, 3'(best_first), 3'(best_first + (best_score + 1) / 2 - 1)};
    endfunction

    function automatic logic [5:0] add_clamp(input logic [5:0] code, input logic [3:0] amount);
        logic [6:0] sum;
        sum = {1'b0, code} + {3'b000, amount};
        return sum[6] ? 6'd63 : sum[5:0];
    endfunction

    function automatic logic [5:0] subtract_clamp(input logic [5:0] code, input logic [3:0] amount);
        return ({2'b00, amount} > code) ? 6'd0 : code - {2'b00, amount};
    endfunction

    function automatic logic [2:0] sweep_length(input logic [5:0] room, input logic [2:0] limit);
        // codes available in a sweep direction, at most limit
        return (room < {3'b000, limit}) ? room[2:0] : limit;
    endfunction

    function automatic logic [5:0] code_distance(input logic [5:0] one, input logic [5:0] other);
        return one > other ? one - other : other - one;
    endfunction

    function automatic logic short_of(input logic [5:0] code, input logic [5:0] limit, input logic up);
        // a retraining search may step on from code towards limit
        return up ? code < limit : code > limit;
    endfunction

    // BURST ENGINE
    // A burst asks the DRAM for TRAIN_WORDS training words or PRBS_WORDS PRBS7 words. The gate
    // opens at slot gate, in the low part of the preamble, and drops burst_words slots later,
    // while DQS still toggles (for another 1.5 to 13.5 ns, wherever the gate opened in the low
    // preamble). The receiver then holds it open until DQS has stayed low after its last edge,
    // because no slot count closes it inside the 2.2 ns before the released pad comes back up.
    // The ring also counts the preamble edges, so the burst spans one raw FIFO word more than it
    // has words: raw word i is read at slot gate + latency + i with read_word = i mod 4. Slot s
    // is half (s mod 2) of burst cycle s / 2.
    typedef enum logic [1:0] {BURST_IDLE, BURST_SETTLE, BURST_RUN, BURST_EVALUATE} burst_t;

    burst_t     burst;
    logic       burst_go;
    logic       burst_prbs;
    logic [3:0] burst_settle;
    logic [5:0] burst_cycle;
    logic [5:0] burst_last;
    logic       burst_done;
    logic       burst_mismatch;            // no alignment reads the training burst right
    logic       edge_only;                 // some alignment fails only next to word boundaries
    logic [7:0] alignment_bad;             // training burst, one bit for each alignment
    logic [7:0] inner_bad;                 // the same without the bits next to a word boundary
    logic [7:0] word_bad;
    logic [7:0] word_inner_bad;
    logic [2:0] alignment_found;
    logic [4:0] burst_words;
    logic [6:0] slot [2];
    logic [6:0] slot_index [2];
    logic [1:0] slot_gate;
    logic [1:0] slot_valid;
    logic [1:0] slot_fifo_reset;
    logic [1:0] return_valid [RETURN_CYCLES];
    logic [9:0] return_index [RETURN_CYCLES];   // raw word of each slot
    logic [1:0] tap_valid;
    logic [4:0] tap_index [2];

    assign burst_words = burst_prbs ? 5'(PRBS_WORDS) : 5'(TRAIN_WORDS);

    always_comb begin
        for (int half = 0; half < 2; half++) begin
            slot[half] = {burst_cycle, 1'(half)};
            slot_index[half] = slot[half] - 7'(gate) - 7'(latency);
            slot_gate[half] = slot[half] >= 7'(gate) && slot[half] < 7'(gate) + 7'(burst_words);
            slot_valid[half] = slot[half] >= 7'(gate) + 7'(latency)
                             && slot[half] <= 7'(gate) + 7'(latency) + 7'(burst_words);
            slot_fifo_reset[half] = slot[half] < 7'(gate);
        end
    end

    assign tap_valid = return_valid[RETURN_CYCLES-1];
    assign tap_index[0] = return_index[RETURN_CYCLES-1][4:0];
    assign tap_index[1] = return_index[RETURN_CYCLES-1][9:5];
    assign burst_done = burst == BURST_EVALUATE;
    assign burst_mismatch = alignment_bad == '1;
    assign edge_only = burst_mismatch && inner_bad != '1;

    always_comb begin
        alignment_found = '0;
        for (int a = 7; a >= 0; a--) if (!alignment_bad[a]) alignment_found = 3'(a);
    end

    // ALIGNMENT
    // Aligned word i is bits alignment to alignment + 7 of raw words i + 1 and i, so the
    // previous raw word is kept. A training burst is judged at every alignment at once: an
    // alignment reads it right when every bit of each aligned word matches and the raw bits
    // ahead of burst bit 0, sampled in the preamble, are all zeros.
    logic [7:0]            raw_previous [DQ_COUNT];
    logic [1:0]            aligned_valid;
    logic [7:0]            aligned_index;

    assign aligned_valid = {tap_valid[1] && tap_valid[0], tap_valid[0] && tap_index[0] != '0};
    assign aligned_index = {4'(tap_index[1] - 5'd1), 4'(tap_index[0] - 5'd1)};
    assign check_valid = burst_prbs ? aligned_valid : 2'b00;
    assign check_index = aligned_index;

    always_comb begin
        logic [7:0]  raw;
        logic [15:0] window;
        logic [7:0]  word;
        logic [7:0]  expected;
        expected = '0;
        word_bad = '0;
        word_inner_bad = '0;
        aligned_words = '0;
        for (int dq = 0; dq < DQ_COUNT; dq++) begin
            for (int half = 0; half < 2; half++) begin
                raw = read_words[16*dq + 8*half +: 8];
                window = {raw, half == 0 ? raw_previous[dq] : read_words[16*dq +: 8]};
                aligned_words[16*dq + 8*half +: 8] = 8'(window >> alignment);
                for (int a = 0; a < 8; a++) begin
                    word = 8'(window >> a);
                    if (tap_valid[half] && tap_index[half] == '0) begin
                        if ((raw & 8'((1 << a) - 1)) != '0) word_bad[a] = 1'b1;
                        if (a > 0 && (raw & (8'((1 << a) >> 1) - 8'd1)) != '0) word_inner_bad[a] = 1'b1;
                    end
                    if (aligned_valid[half] && tap_index[half] <= 5'(TRAIN_WORDS)) begin
                        expected = {8{TRAIN_PATTERN[3'(tap_index[half] - 5'd1)]}};
                        if (word != expected) word_bad[a] = 1'b1;
                        if (((word ^ expected) & 8'h7E) != '0) word_inner_bad[a] = 1'b1;
                    end
                end
            end
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            burst <= BURST_IDLE;
            burst_cycle <= '0;
            burst_last <= '0;
            alignment_bad <= '0;
            inner_bad <= '0;
            read_request <= 1'b0;
            gate_pair <= '0;
            read_word_pair <= '0;
            fifo_reset_pair <= 2'b11;
            check_clear <= 1'b0;
            for (int dq = 0; dq < DQ_COUNT; dq++) raw_previous[dq] <= '0;
            for (int stage = 0; stage < RETURN_CYCLES; stage++) begin
                return_valid[stage] <= '0;
                return_index[stage] <= '0;
            end
        end else begin
            read_request <= 1'b0;
            gate_pair <= '0;
            read_word_pair <= '0;
            fifo_reset_pair <= 2'b11;
            check_clear <= 1'b0;
            return_valid[0] <= '0;
            for (int stage = 1; stage < RETURN_CYCLES; stage++) begin
                return_valid[stage] <= return_valid[stage-1];
                return_index[stage] <= return_index[stage-1];
            end
            if (!burst_prbs) begin
                alignment_bad <= alignment_bad | word_bad;
                inner_bad <= inner_bad | word_inner_bad;
            end
            for (int dq = 0; dq < DQ_COUNT; dq++) begin
                if (tap_valid[1]) raw_previous[dq] <= read_words[16*dq + 8 +: 8];
                else if (tap_valid[0]) raw_previous[dq] <= read_words[16*dq +: 8];
            end

            case (burst)
                BURST_SETTLE: begin
                    burst_cycle <= burst_cycle + 6'd1;
                    if (burst_cycle[3:0] == burst_settle) begin
                        burst_cycle <= '0;
                        burst <= BURST_RUN;
                    end
                end
                BURST_RUN: begin
                    read_request <= burst_cycle == '0;
                    gate_pair <= slot_gate;
                    read_word_pair <= {slot_index[1][1:0], slot_index[0][1:0]};
                    fifo_reset_pair <= slot_fifo_reset;
                    return_valid[0] <= slot_valid;
                    return_index[0] <= {slot_index[1][4:0], slot_index[0][4:0]};
                    burst_cycle <= burst_cycle + 6'd1;
                    if (burst_cycle == burst_last) burst <= BURST_EVALUATE;
                end
                BURST_EVALUATE: burst <= BURST_IDLE;
                default: ;
            endcase

            if (burst_go) begin
                burst <= BURST_SETTLE;
                burst_cycle <= '0;
                alignment_bad <= '0;
                inner_bad <= '0;
                check_clear <= 1'b1;
                // the last raw word comes back RETURN_CYCLES after its slot pair
                burst_last <= 6'((7'(gate) + 7'(latency) + 7'(burst_words)) >> 1) + 6'(RETURN_CYCLES);
            end
            if (cancel) burst <= BURST_IDLE;
        end
    end

    assign read_pattern = burst_prbs;

    // PASS AND FAIL OF A BURST
    logic [DQ_COUNT-1:0] rise_pass;
    logic [DQ_COUNT-1:0] fall_pass;
    logic [SLICERS-1:0]  slicer_pass;
    logic [2:0]          class_pass;        // rise, fall, both

    always_comb begin
        for (int dq = 0; dq < DQ_COUNT; dq++) begin
            rise_pass[dq] = burst_errors_rise[8*dq +: 8] == '0;
            fall_pass[dq] = burst_errors_fall[8*dq +: 8] == '0;
        end
        slicer_pass = {fall_pass, rise_pass};
        class_pass = {&slicer_pass, &fall_pass, &rise_pass};
    end


    // SEQUENCE
    typedef enum logic [4:0] {
        CENTRE_IDLE, CENTRE_GATE, CENTRE_LATENCY,
        CENTRE_DELAY_COARSE, CENTRE_DELAY_LOW, CENTRE_DELAY_HIGH, CENTRE_DELAY_RESULT,
        CENTRE_VREF_COARSE, CENTRE_VREF_LOW, CENTRE_VREF_HIGH, CENTRE_VREF_RESULT,
        CENTRE_LOOP, CENTRE_LOOP_STEP, CENTRE_CHECK, CENTRE_FINISH,
        CENTRE_LEVEL, CENTRE_ALIGNMENT
    } centre_t;

    // What a delay scan is for. Loop and track scans skip the coarse pass and sweep from the
    // stored window edges.
    typedef enum logic [1:0] {SCAN_FIRST, SCAN_LOOP, SCAN_FINAL, SCAN_TRACK} scan_t;

    centre_t    state;
    scan_t      scan;
    logic       tracking;
    logic       checking;
    logic       restart_delay;         // the last retraining failed
    logic [6:0] flags;
    logic       fine_only;
    logic       coarse_done;           // the coarse pass of a scan is over
    logic [2:0] sweep;                 // position within a coarse pass or a sweep
    logic [4:0] count;                 // bursts of a read check

    // idle level search, one tap bit at a time from the top
    logic [5:0] level_bit;
    logic [4:0] level_wait;

    // gate and latency
    logic       found;
    logic [2:0] point;                 // sample points tried on this candidate before the present one
    logic [6:0] retries_left;
    logic       retry_point;
    logic [5:0] point_home;            // DQS delay code the candidate was first read at
    logic [4:0] first_gate;            // longest run of passing gates with one alignment
    logic [4:0] last_gate;
    logic [4:0] best_length;
    logic [4:0] run_first;             // present run
    logic [4:0] run_length;
    logic [2:0] run_alignment;
    logic [2:0] gate_alignment;        // alignment of the longest run
    logic [5:0] gate_delay;            // DQS delay code of its last gate
    logic [4:0] previous_gate;         // last passing gate
    logic       run_goes_on;
    logic       run_best;              // this gate makes the present run the longest
    logic [4:0] next_run_length;
    logic [2:0] first_latency;
    logic [2:0] last_latency;
    logic [4:0] middle_first;
    logic [4:0] middle_last;
    logic [4:0] gate_middle;
    logic [2:0] latency_first_found;
    logic [2:0] latency_last_found;
    logic       candidate_fail;
    logic       candidate_edge;        // fails only next to word boundaries

    // A gate opened on the idle DQS just ahead of the preamble adds a ring position whose
    // sample may fall in the preamble's low DQ, and a gate opened after the preamble loses
    // edges. Either moves the alignment by whole DQS cycles, so only gates that read the burst
    // with one alignment form a run, and the gate is placed in the middle of the longest run.
    assign run_goes_on = found && gate == previous_gate + 5'd1 && alignment_found == run_alignment;
    assign run_best = !burst_mismatch && next_run_length > best_length;
    assign middle_first = run_best ? (run_goes_on ? run_first : gate) : first_gate;
    assign middle_last = run_best ? gate : last_gate;
    assign gate_middle = 5'((6'(middle_first) + 6'(middle_last)) >> 1);
    assign next_run_length = run_goes_on ? run_length + 5'd1 : 5'd1;
    assign latency_first_found = found ? first_latency : latency;

    // A candidate that fails only next to a word boundary is read again GATE_POINT_STEP codes
    // later, until it passes or every point of the range has been tried. A passing code stays
    // for the next candidates, so the gates of a run are read at one sample lag, and a failing
    // candidate puts the delay back. Latency training starts from the code of the longest run,
    // and a latency passes only at that run's alignment, so a wrong latency that passes at
    // another lag is not taken.
    assign candidate_fail = state == CENTRE_LATENCY ? alignment_bad[gate_alignment] : burst_mismatch;
    assign candidate_edge = state == CENTRE_LATENCY ? alignment_bad[gate_alignment] && !inner_bad[gate_alignment]
                                                    : edge_only;
    assign retry_point = candidate_edge && point != 3'(GATE_POINTS - 1) && retries_left != '0;
    assign point_home = delay - 6'(int'(point) * GATE_POINT_STEP);
    assign latency_last_found = candidate_fail ? last_latency : latency;

    // delay scan, one entry for each class (rise, fall, both)
    logic [7:0] coarse_rise;
    logic [7:0] coarse_fall;
    logic [6:0] delay_run;
    logic [5:0] class_low [3];
    logic [5:0] class_high [3];
    logic [2:0] class_frozen;
    logic [2:0] class_passed;
    logic [2:0] delay_length;
    logic [2:0] next_frozen;
    logic       delay_sweep_end;
    logic [5:0] delay_centre;
    logic [7:0] delay_diff;

    assign fine_only = scan == SCAN_LOOP || scan == SCAN_TRACK;
    assign delay_run = longest_run(coarse_rise & coarse_fall);
    assign next_frozen = class_frozen | ~class_pass;
    assign delay_sweep_end = sweep + 3'd1 == delay_length || next_frozen == 3'b111;
    assign delay_centre = 6'((7'(class_low[2]) + 7'(class_high[2])) >> 1);
    assign delay_diff = (8'(class_low[0]) + 8'(class_high[0])) - (8'(class_low[1]) + 8'(class_high[1]));

    // Retraining tries each stored edge first. A passing edge is followed outward until a code
    // fails, and a failing one inward until a code passes. An edge found 3 or more codes out or 2
    // or more codes in raises the outside flag, and the search goes on, outward as far as the end
    // of the code range and inward as far as the other edge (the stored high edge for the low
    // search, the new low edge for the high one). An edge not found there is lost, and the
    // retraining fails, so that the sequencer runs a full centring. The delay search follows the
    // class where both slicers pass.
    logic       delay_inward;              // the stored edge failed
    logic       delay_track_inward;
    logic       delay_track_up;
    logic [5:0] delay_track_stored;
    logic [5:0] delay_track_limit;
    logic       delay_track_more;          // the search goes on after this burst
    logic       delay_track_outside;
    logic       delay_track_lost;

    assign delay_track_inward = sweep == '0 ? !class_pass[2] : delay_inward;
    assign delay_track_up = (state == CENTRE_DELAY_HIGH) ^ delay_track_inward;
    assign delay_track_stored = state == CENTRE_DELAY_HIGH ? delay_high : delay_low;
    assign delay_track_limit = !delay_track_inward ? (delay_track_up ? 6'd63 : 6'd0)
                             : (state == CENTRE_DELAY_HIGH ? class_low[2] : delay_high);
    assign delay_track_more = (class_pass[2] ^ delay_track_inward)
                            && short_of(delay, delay_track_limit, delay_track_up);
    assign delay_track_lost = delay_track_inward && !class_pass[2]
                            && !short_of(delay, delay_track_limit, delay_track_up);
    assign delay_track_outside = (class_pass[2] ^ delay_track_inward)
                               && code_distance(delay, delay_track_stored) >= (delay_track_inward ? 6'd2 : 6'd3);

    // A new window cut by code 0 or 63 to under half the stored one is an eye leaving the code
    // range, which a full centring can find whole at another lag. It fails the retraining.
    logic [5:0] delay_track_high;          // high edge with this burst's result
    logic       delay_track_clipped;

    assign delay_track_high = class_pass[2] ? delay : class_high[2];
    assign delay_track_clipped = (class_low[2] == 6'd0 || delay_track_high == 6'd63)
                               && {1'b0, delay_track_high - class_low[2], 1'b0} < {2'b00, delay_high - delay_low};

    // Vref scan, one entry for each slicer
    logic [5:0] vref_code [SLICERS];
    logic [7:0] vref_map [SLICERS];
    logic [5:0] vref_low [SLICERS];
    logic [5:0] vref_high [SLICERS];
    logic [2:0] vref_length [SLICERS];
    logic [6:0] vref_run [SLICERS];
    logic [SLICERS-1:0] vref_frozen;
    logic [SLICERS-1:0] vref_found;
    logic [SLICERS-1:0] vref_sweeping;   // this burst counts for the slicer
    logic [SLICERS-1:0] vref_active;     // the slicer sweeps on after this burst
    logic [SLICERS-1:0] vref_inward;     // retraining, the stored edge failed
    logic [SLICERS-1:0] vref_track_inward;
    logic [SLICERS-1:0] vref_track_up;
    logic [5:0]         vref_stored_low [SLICERS];
    logic [5:0]         vref_stored_high [SLICERS];
    logic [5:0]         vref_track_stored [SLICERS];
    logic [5:0]         vref_track_limit [SLICERS];
    logic [SLICERS-1:0] vref_track_more;
    logic [SLICERS-1:0] vref_track_outside;
    logic [SLICERS-1:0] vref_track_lost;

    always_comb begin
        for (int dq = 0; dq < DQ_COUNT; dq++) begin
            vref_stored_low[dq] = rise_low_in[6*dq +: 6];
            vref_stored_high[dq] = rise_high_in[6*dq +: 6];
            vref_stored_low[DQ_COUNT + dq] = fall_low_in[6*dq +: 6];
            vref_stored_high[DQ_COUNT + dq] = fall_high_in[6*dq +: 6];
        end
    end

    always_comb begin
        for (int s = 0; s < SLICERS; s++) begin
            vref_run[s] = longest_run(vref_map[s]);
            vref_found[s] = vref_run[s][6];
            vref_sweeping[s] = !vref_frozen[s] && sweep < vref_length[s];
            vref_active[s] = vref_sweeping[s] && slicer_pass[s] && sweep + 3'd1 < vref_length[s];
            vref_track_inward[s] = sweep == '0 ? !slicer_pass[s] : vref_inward[s];
            vref_track_up[s] = (state == CENTRE_VREF_HIGH) ^ vref_track_inward[s];
            vref_track_stored[s] = state == CENTRE_VREF_HIGH ? vref_stored_high[s] : vref_stored_low[s];
            vref_track_limit[s] = !vref_track_inward[s] ? (vref_track_up[s] ? 6'd63 : 6'd0)
                                : (state == CENTRE_VREF_HIGH ? vref_low[s] : vref_stored_high[s]);
            vref_track_more[s] = !vref_frozen[s] && (slicer_pass[s] ^ vref_track_inward[s])
                               && short_of(vref_code[s], vref_track_limit[s], vref_track_up[s]);
            vref_track_lost[s] = !vref_frozen[s] && vref_track_inward[s] && !slicer_pass[s]
                               && !short_of(vref_code[s], vref_track_limit[s], vref_track_up[s]);
            vref_track_outside[s] = !vref_frozen[s] && (slicer_pass[s] ^ vref_track_inward[s])
                                  && code_distance(vref_code[s], vref_track_stored[s])
                                     >= (vref_track_inward[s] ? 6'd2 : 6'd3);
        end
    end

    // vref_dqs loop
    // Steps of LOOP_STEP codes in the direction that should lower the rise-minus-fall centre,
    // turned round once if a step makes it clearly worse, until the difference changes sign;
    // then halving between the last codes of each sign.
    localparam logic [3:0] LOOP_STEP = 4'd4;

    logic [2:0] loop_count;
    logic [5:0] start_vref_dqs;
    logic [5:0] best_vref_dqs;
    logic [6:0] best_error;
    logic [6:0] previous_error;
    logic [5:0] positive_vref_dqs;     // last code with the rise centre above the fall centre
    logic [5:0] negative_vref_dqs;
    logic       have_positive;
    logic       have_negative;
    logic       flipped;
    logic       loop_up;
    logic       loop_worse;
    logic       loop_close;
    logic       scan_ok;
    logic       scan_lost;             // a fine-only sweep never passed
    logic [6:0] loop_error;
    logic       step_end;
    logic       step_up;
    logic       step_turn;
    logic [5:0] step_base;
    logic [5:0] step_next;
    logic [6:0] bracket_sum;
    logic [5:0] bracket_width;

    assign loop_error = !scan_ok ? 7'd127 : (delay_diff[7] ? 7'(-delay_diff) : delay_diff[6:0]);

    always_comb begin
        step_end = loop_close || loop_count == 3'(LOOP_ITERATIONS - 1);
        step_up = loop_up;
        step_turn = 1'b0;
        step_base = vref_dqs;
        bracket_sum = 7'(positive_vref_dqs) + 7'(negative_vref_dqs);
        bracket_width = positive_vref_dqs > negative_vref_dqs ? positive_vref_dqs - negative_vref_dqs
                                                              : negative_vref_dqs - positive_vref_dqs;
        if (loop_count == '0) step_up = have_positive;
        else if (loop_worse) begin
            step_turn = 1'b1;
            step_up = !loop_up;
            step_base = start_vref_dqs;
            if (flipped) step_end = 1'b1;
        end
        step_next = step_up ? add_clamp(step_base, LOOP_STEP) : subtract_clamp(step_base, LOOP_STEP);
        if (have_positive && have_negative) begin
            step_next = 6'(bracket_sum >> 1);
            if (bracket_width <= 6'd1) step_end = 1'b1;
        end
        if (step_next == vref_dqs) step_end = 1'b1;
    end

    // SEQUENCE STEPS
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= CENTRE_IDLE;
            scan <= SCAN_FIRST;
            tracking <= 1'b0;
            checking <= 1'b0;
            restart_delay <= 1'b0;
            flags <= '0;
            coarse_done <= 1'b0;
            sweep <= '0;
            count <= '0;
            level_bit <= '0;
            level_wait <= '0;
            idle_code <= 6'd32;
            idle_write <= 1'b0;
            found <= 1'b0;
            point <= '0;
            retries_left <= '0;
            first_gate <= '0;
            last_gate <= '0;
            best_length <= '0;
            run_first <= '0;
            run_length <= '0;
            run_alignment <= '0;
            gate_alignment <= '0;
            gate_delay <= '0;
            previous_gate <= '0;
            first_latency <= '0;
            last_latency <= '0;
            coarse_rise <= '0;
            coarse_fall <= '0;
            class_frozen <= '0;
            class_passed <= '0;
            delay_length <= '0;
            delay_inward <= 1'b0;
            for (int c = 0; c < 3; c++) begin
                class_low[c] <= '0;
                class_high[c] <= '0;
            end
            for (int s = 0; s < SLICERS; s++) begin
                vref_code[s] <= 6'd32;
                vref_map[s] <= '0;
                vref_low[s] <= '0;
                vref_high[s] <= '0;
                vref_length[s] <= '0;
            end
            vref_frozen <= '0;
            vref_inward <= '0;
            loop_count <= '0;
            start_vref_dqs <= '0;
            best_vref_dqs <= '0;
            best_error <= '0;
            previous_error <= '0;
            positive_vref_dqs <= '0;
            negative_vref_dqs <= '0;
            have_positive <= 1'b0;
            have_negative <= 1'b0;
            flipped <= 1'b0;
            loop_up <= 1'b0;
            loop_worse <= 1'b0;
            loop_close <= 1'b0;
            scan_ok <= 1'b0;
            scan_lost <= 1'b0;
            burst_go <= 1'b0;
            burst_prbs <= 1'b0;
            burst_settle <= '0;
            gate <= 5'd8;
            latency <= 3'd4;
            alignment <= '0;
            delay <= 6'd16;
            vref_dqs <= 6'd32;
            delay_low <= '0;
            delay_high <= '0;
            skew <= '0;
            step <= 1'b0;
            done <= 1'b0;
            failed <= 1'b0;
            result_write <= 1'b0;
            centring_status <= '0;
        end else begin
            burst_go <= 1'b0;
            step <= 1'b0;
            done <= 1'b0;
            result_write <= 1'b0;
            idle_write <= 1'b0;

            case (state)
                CENTRE_IDLE: begin
                    gate <= gate_in;
                    latency <= latency_in;
                    alignment <= alignment_in;
                    delay <= delay_in;
                    vref_dqs <= vref_dqs_in;
                    delay_low <= delay_low_in;
                    delay_high <= delay_high_in;
                    for (int dq = 0; dq < DQ_COUNT; dq++) begin
                        vref_code[dq] <= vref_rise_in[6*dq +: 6];
                        vref_code[DQ_COUNT + dq] <= vref_fall_in[6*dq +: 6];
                        vref_low[dq] <= rise_low_in[6*dq +: 6];
                        vref_high[dq] <= rise_high_in[6*dq +: 6];
                        vref_low[DQ_COUNT + dq] <= fall_low_in[6*dq +: 6];
                        vref_high[DQ_COUNT + dq] <= fall_high_in[6*dq +: 6];
                    end
                    flags <= '0;
                    tracking <= start_track;
                    checking <= start_check;
                    if (start_full || start_track) begin
                        // A full centring after a failed retraining starts from the delay code
                        // of a reset: gate training at the retained code, next to the end of the
                        // range, would keep the lag that the retraining gave up.
                        if (start_full && restart_delay) delay <= 6'd16;
                        restart_delay <= 1'b0;
                        // The DRAM is idle and the gate closed, so the pad sits at its idle level.
                        level_bit <= 6'b100000;
                        level_wait <= '0;
                        idle_code <= '0;
                        vref_dqs <= 6'b100000;
                        step <= 1'b1;
                        state <= CENTRE_LEVEL;
                    end else if (start_check) begin
                        count <= '0;
                        burst_prbs <= 1'b1;
                        burst_settle <= 4'(DELAY_SETTLE);
                        burst_go <= 1'b1;
                        step <= 1'b1;
                        state <= CENTRE_CHECK;
                    end
                end

                CENTRE_LEVEL: begin
                    // keep each tap bit at which the pad still reads above the tap
                    level_wait <= level_wait + 5'd1;
                    if (level_wait == 5'(LEVEL_SETTLE - 1)) begin
                        level_wait <= '0;
                        level_bit <= level_bit >> 1;
                        if (dqs_level) idle_code <= idle_code | level_bit;
                        vref_dqs <= (dqs_level ? idle_code | level_bit : idle_code) | (level_bit >> 1);
                        if (level_bit == 6'b000001) begin
                            idle_write <= 1'b1;
                            if (tracking) begin
                                vref_dqs <= vref_dqs_in;
                                scan <= SCAN_TRACK;
                                step <= 1'b1;
                                burst_prbs <= 1'b1;
                                burst_settle <= 4'(VREF_SETTLE);
                                begin_delay_track(1'b0);
                            end else begin
                                begin_gate(dqs_level ? idle_code | level_bit : idle_code);
                            end
                        end
                    end
                end

                CENTRE_GATE: if (burst_done) begin
                    if (retry_point) begin
                        // The sample point may sit on a bit edge, where the bits next to a word
                        // boundary read either way, or where a slow falling DQ still reads 1 at the
                        // low slicer taps of gate training.
                        point <= point + 3'd1;
                        retries_left <= retries_left - 7'd1;
                        delay <= delay + 6'(GATE_POINT_STEP);
                        burst_settle <= 4'(DELAY_SETTLE);
                        burst_go <= 1'b1;
                    end else begin
                        if (candidate_fail) delay <= point_home;
                        point <= '0;
                        burst_settle <= 4'(DELAY_SETTLE);
                        // A gate passes when some latency reads the burst right. The search stops
                        // at the first failing gate after a run of two passing gates.
                        if (!burst_mismatch) begin
                            previous_gate <= gate;
                            run_length <= next_run_length;
                            if (!run_goes_on) begin
                                run_first <= gate;
                                run_alignment <= alignment_found;
                            end
                            if (run_best) begin
                                first_gate <= run_goes_on ? run_first : gate;
                                last_gate <= gate;
                                best_length <= next_run_length;
                                gate_alignment <= run_goes_on ? run_alignment : alignment_found;
                                gate_delay <= delay;
                            end
                            found <= 1'b1;
                        end
                        if (burst_mismatch && latency != LATENCY_LAST) begin
                            latency <= latency + 3'd1;
                            burst_go <= 1'b1;
                        end else if ((burst_mismatch && best_length > 5'd1) || gate == GATE_LAST) begin
                            if (!found && burst_mismatch) begin
                                flags[STATUS_GATE] <= 1'b1;
                                state <= CENTRE_FINISH;
                            end else begin
                                gate <= gate_middle;
                                delay <= run_best ? delay : gate_delay;
                                latency <= '0;
                                found <= 1'b0;
                                burst_go <= 1'b1;
                                step <= 1'b1;
                                state <= CENTRE_LATENCY;
                            end
                        end else begin
                            gate <= gate + 5'd1;
                            latency <= '0;
                            burst_go <= 1'b1;
                        end
                    end
                end

                CENTRE_LATENCY: if (burst_done) begin
                    if (retry_point) begin
                        point <= point + 3'd1;
                        retries_left <= retries_left - 7'd1;
                        delay <= delay + 6'(GATE_POINT_STEP);
                        burst_settle <= 4'(DELAY_SETTLE);
                        burst_go <= 1'b1;
                    end else begin
                        if (candidate_fail) delay <= point_home;
                        point <= '0;
                        burst_settle <= 4'(DELAY_SETTLE);
                        // the alignment is kept provisionally until the sample point is trained
                        if (!candidate_fail) begin
                            alignment <= gate_alignment;
                            first_latency <= latency_first_found;
                            last_latency <= latency;
                            found <= 1'b1;
                        end
                        if ((candidate_fail && found) || latency == LATENCY_LAST) begin
                            if (!found && candidate_fail) begin
                                flags[STATUS_LATENCY] <= 1'b1;
                                state <= CENTRE_FINISH;
                            end else begin
                                latency <= 3'((4'(latency_first_found) + 4'(latency_last_found)) >> 1);
                                // vref_dqs stays at the gate-training tap, where the alignment was
                                // found. At the idle tap the first preamble pulse after the low
                                // cycles can be too narrow for the DQS path, which then starts the
                                // ring a DQS cycle late, so no delay code would read the burst.
                                for (int s = 0; s < SLICERS; s++) vref_code[s] <= idle_code;
                                scan <= SCAN_FIRST;
                                begin_delay_coarse();
                            end
                        end else begin
                            latency <= latency + 3'd1;
                            burst_go <= 1'b1;
                        end
                    end
                end

                CENTRE_DELAY_COARSE: if (burst_done) begin
                    coarse_rise[sweep] <= class_pass[0];
                    coarse_fall[sweep] <= class_pass[1];
                    if (sweep == 3'd7) begin
                        coarse_done <= 1'b1;
                        state <= CENTRE_DELAY_RESULT;
                    end else begin
                        sweep <= sweep + 3'd1;
                        delay <= {sweep + 3'd1, 3'b000};
                        burst_settle <= 4'(DELAY_SETTLE);
                        burst_go <= 1'b1;
                    end
                end

                CENTRE_DELAY_LOW, CENTRE_DELAY_HIGH: if (burst_done) begin
                    if (tracking) begin
                        if (class_pass[2]) begin
                            if (state == CENTRE_DELAY_LOW) class_low[2] <= delay;
                            else class_high[2] <= delay;
                        end
                        delay_inward <= delay_track_inward;
                        burst_settle <= 4'(DELAY_SETTLE);
                        if (delay_track_outside) flags[STATUS_OUTSIDE] <= 1'b1;
                        if (delay_track_more) begin
                            sweep <= 3'd1;
                            delay <= delay_track_up ? delay + 6'd1 : delay - 6'd1;
                            burst_go <= 1'b1;
                        end else if (delay_track_lost) begin
                            flags[STATUS_DELAY] <= 1'b1;
                            state <= CENTRE_FINISH;
                        end else if (state == CENTRE_DELAY_LOW) begin
                            begin_delay_track(1'b1);
                        end else if (delay_track_clipped) begin
                            flags[STATUS_DELAY] <= 1'b1;
                            state <= CENTRE_FINISH;
                        end else begin
                            state <= CENTRE_DELAY_RESULT;
                        end
                    end else begin
                        // every class keeps the last passing code before its first failure
                        for (int c = 0; c < 3; c++) begin
                            if (!class_frozen[c] && class_pass[c]) begin
                                if (state == CENTRE_DELAY_LOW) class_low[c] <= delay;
                                else class_high[c] <= delay;
                            end
                        end
                        class_passed <= class_passed | (class_pass & ~class_frozen);
                        class_frozen <= next_frozen;
                        if (delay_sweep_end && fine_only
                            && !(class_passed[2] || (class_pass[2] && !class_frozen[2])))
                            scan_lost <= 1'b1;
                        if (!delay_sweep_end) begin
                            sweep <= sweep + 3'd1;
                            delay <= (state == CENTRE_DELAY_LOW) ? delay - 6'd1 : delay + 6'd1;
                            burst_settle <= 4'(DELAY_SETTLE);
                            burst_go <= 1'b1;
                        end else if (state == CENTRE_DELAY_LOW) begin
                            begin_delay_high();
                        end else begin
                            state <= CENTRE_DELAY_RESULT;
                        end
                    end
                end

                CENTRE_DELAY_RESULT: begin
                    coarse_done <= 1'b0;
                    if (coarse_done) begin
                        // the longest run of coarse codes where both slicers pass
                        if (delay_run[6]) begin
                            begin_delay_low_full({delay_run[5:3], 3'b000}, {delay_run[2:0], 3'b000});
                        end else if (scan == SCAN_LOOP) begin
                            scan_ok <= 1'b0;
                            state <= CENTRE_LOOP;
                        end else begin
                            flags[STATUS_DELAY] <= 1'b1;
                            state <= CENTRE_FINISH;
                        end
                    end else begin
                        scan_ok <= !scan_lost && class_low[2] <= class_high[2];
                        case (scan)
                            SCAN_FIRST: begin
                                delay <= delay_centre;
                                delay_low <= class_low[2];
                                delay_high <= class_high[2];
                                begin_vref_coarse();
                            end
                            SCAN_LOOP: begin
                                if (!scan_lost && class_low[2] <= class_high[2]) begin
                                    delay_low <= class_low[2];
                                    delay_high <= class_high[2];
                                end
                                state <= CENTRE_LOOP;
                            end
                            default: begin
                                if (class_low[2] > class_high[2]) begin
                                    flags[STATUS_DELAY] <= 1'b1;
                                    state <= CENTRE_FINISH;
                                end else begin
                                    delay <= delay_centre;
                                    delay_low <= class_low[2];
                                    delay_high <= class_high[2];
                                    if (scan == SCAN_FINAL) begin
                                        skew <= delay_diff;
                                        state <= CENTRE_FINISH;
                                    end else begin
                                        begin_vref_low_track();
                                    end
                                end
                            end
                        endcase
                    end
                end

                CENTRE_VREF_COARSE: if (burst_done) begin
                    for (int s = 0; s < SLICERS; s++) begin
                        vref_map[s][sweep] <= slicer_pass[s];
                        vref_code[s] <= {sweep + 3'd1, 3'b000};
                    end
                    if (sweep == 3'd7) begin
                        coarse_done <= 1'b1;
                        state <= CENTRE_VREF_RESULT;
                    end else begin
                        sweep <= sweep + 3'd1;
                        burst_go <= 1'b1;
                    end
                end

                CENTRE_VREF_LOW, CENTRE_VREF_HIGH: if (burst_done) begin
                    if (tracking) begin
                        // each slicer searches from its own stored edge
                        for (int s = 0; s < SLICERS; s++) begin
                            if (!vref_frozen[s] && slicer_pass[s]) begin
                                if (state == CENTRE_VREF_LOW) vref_low[s] <= vref_code[s];
                                else vref_high[s] <= vref_code[s];
                            end
                            if (vref_track_more[s])
                                vref_code[s] <= vref_track_up[s] ? vref_code[s] + 6'd1 : vref_code[s] - 6'd1;
                        end
                        vref_inward <= vref_track_inward;
                        vref_frozen <= vref_frozen | ~vref_track_more;
                        if (vref_track_outside != '0) flags[STATUS_OUTSIDE] <= 1'b1;
                        if (vref_track_lost != '0) flags[STATUS_VREF] <= 1'b1;
                    end else begin
                        // each slicer moves its own code away from its eye until it fails
                        for (int s = 0; s < SLICERS; s++) begin
                            if (vref_sweeping[s] && slicer_pass[s]) begin
                                if (state == CENTRE_VREF_LOW) vref_low[s] <= vref_code[s];
                                else vref_high[s] <= vref_code[s];
                            end
                            if (vref_active[s])
                                vref_code[s] <= (state == CENTRE_VREF_LOW) ? vref_code[s] - 6'd1
                                                                           : vref_code[s] + 6'd1;
                        end
                        vref_frozen <= vref_frozen | (~slicer_pass & vref_sweeping);
                    end
                    if (tracking ? vref_track_more != '0 : vref_active != '0) begin
                        sweep <= tracking ? 3'd1 : sweep + 3'd1;
                        burst_go <= 1'b1;
                    end else if (tracking && (flags[STATUS_VREF] || vref_track_lost != '0)) begin
                        flags[STATUS_VREF] <= 1'b1;
                        state <= CENTRE_FINISH;
                    end else if (state == CENTRE_VREF_LOW) begin
                        begin_vref_high();
                    end else begin
                        state <= CENTRE_VREF_RESULT;
                    end
                end

                CENTRE_VREF_RESULT: begin
                    coarse_done <= 1'b0;
                    if (coarse_done) begin
                        if (vref_found != '1) begin
                            flags[STATUS_VREF] <= 1'b1;
                            state <= CENTRE_FINISH;
                        end else begin
                            begin_vref_low_full();
                        end
                    end else begin
                        for (int s = 0; s < SLICERS; s++)
                            vref_code[s] <= 6'((7'(vref_low[s]) + 7'(vref_high[s])) >> 1);
                        if (tracking) begin
                            // A retraining ends with one PRBS burst at its new settings, and an
                            // error there fails it.
                            count <= 5'(CHECK_BURSTS - 1);
                            burst_settle <= 4'(VREF_SETTLE);
                            burst_go <= 1'b1;
                            step <= 1'b1;
                            state <= CENTRE_CHECK;
                        end else begin
                            // confirm the alignment on the training burst at the trained sample point
                            burst_prbs <= 1'b0;
                            burst_settle <= 4'(VREF_SETTLE);
                            burst_go <= 1'b1;
                            step <= 1'b1;
                            state <= CENTRE_ALIGNMENT;
                        end
                    end
                end

                CENTRE_ALIGNMENT: if (burst_done) begin
                    if (alignment_bad[alignment]) begin
                        flags[STATUS_ALIGNMENT] <= 1'b1;
                        state <= CENTRE_FINISH;
                    end else begin
                        loop_count <= '0;
                        start_vref_dqs <= vref_dqs;
                        best_vref_dqs <= vref_dqs;
                        best_error <= 7'd127;
                        have_positive <= 1'b0;
                        have_negative <= 1'b0;
                        flipped <= 1'b0;
                        scan <= SCAN_LOOP;
                        step <= 1'b1;
                        begin_delay_low_track();
                    end
                end

                CENTRE_LOOP: begin
                    // the scan's difference, then the next code in CENTRE_LOOP_STEP
                    if (loop_error < best_error) begin
                        best_error <= loop_error;
                        best_vref_dqs <= vref_dqs;
                    end
                    if (scan_ok && !delay_diff[7] && delay_diff != '0) begin
                        have_positive <= 1'b1;
                        positive_vref_dqs <= vref_dqs;
                    end
                    if (scan_ok && delay_diff[7]) begin
                        have_negative <= 1'b1;
                        negative_vref_dqs <= vref_dqs;
                    end
                    loop_worse <= !scan_ok || loop_error > previous_error;
                    loop_close <= loop_error <= 7'd1 || (!scan_ok && loop_count == '0);
                    previous_error <= loop_error;
                    state <= CENTRE_LOOP_STEP;
                end

                CENTRE_LOOP_STEP: begin
                    if (step_end) begin
                        vref_dqs <= best_vref_dqs;
                        if (best_error > 7'd1) flags[STATUS_SKEW] <= 1'b1;
                        scan <= SCAN_FINAL;
                        begin_delay_coarse();
                    end else begin
                        if (step_turn) flipped <= 1'b1;
                        loop_up <= step_up;
                        loop_count <= loop_count + 3'd1;
                        vref_dqs <= step_next;
                        step <= 1'b1;
                        begin_delay_low_track();
                    end
                end

                CENTRE_CHECK: if (burst_done) begin
                    count <= count + 5'd1;
                    if (tracking && !class_pass[2]) flags[STATUS_DELAY] <= 1'b1;
                    if (count == 5'(CHECK_BURSTS - 1)) state <= CENTRE_FINISH;
                    else burst_go <= 1'b1;
                end

                CENTRE_FINISH: begin
                    done <= 1'b1;
                    failed <= (flags & FAILURE_FLAGS) != '0;
                    centring_status <= flags;
                    result_write <= !checking && (flags & FAILURE_FLAGS) == '0;
                    restart_delay <= tracking && (flags & FAILURE_FLAGS) != '0;
                    state <= CENTRE_IDLE;
                end

                default: state <= CENTRE_IDLE;
            endcase

            if (cancel) state <= CENTRE_IDLE;
        end
    end

    // STEP ENTRIES
    task automatic begin_gate(input logic [5:0] idle);
        // Gate training: vref_dqs below the idle level, so that a gate opened on the idle DQS
        // clocks the ring once before the preamble, and the slicers below it, so that this
        // extra position reads the released DQ as 1 where only preamble zeros may come before
        // burst bit 0. Every alignment then fails. At the idle level its sample could read
        // either way, and read as 0 it would pass as a shorter DQS path.
        vref_dqs <= subtract_clamp(idle, 4'(GATE_VREF_DROP));
        for (int s = 0; s < SLICERS; s++) vref_code[s] <= subtract_clamp(idle, 4'(GATE_SLICER_DOWN));
        point <= '0;
        retries_left <= 7'(GATE_RETRIES);
        gate <= 5'(GATE_FIRST);
        latency <= '0;
        found <= 1'b0;
        best_length <= '0;
        burst_prbs <= 1'b0;
        burst_settle <= 4'(VREF_SETTLE);
        burst_go <= 1'b1;
        step <= 1'b1;
        state <= CENTRE_GATE;
    endtask

    task automatic begin_delay_coarse();
        // codes 0, 8, ... 56
        coarse_done <= 1'b0;
        sweep <= '0;
        delay <= '0;
        coarse_rise <= '0;
        coarse_fall <= '0;
        burst_prbs <= 1'b1;
        burst_settle <= 4'(VREF_SETTLE);
        burst_go <= 1'b1;
        step <= 1'b1;
        state <= CENTRE_DELAY_COARSE;
    endtask

    task automatic begin_delay_low_full(input logic [5:0] low, input logic [5:0] high);
        // fine steps down from the first passing coarse code, then up from the last
        for (int c = 0; c < 3; c++) begin
            class_low[c] <= low;
            class_high[c] <= high;
        end
        class_passed <= '1;
        class_frozen <= '0;
        sweep <= '0;
        delay_length <= sweep_length(low, 3'd7);
        burst_settle <= 4'(DELAY_SETTLE);
        if (low == '0) begin
            begin_delay_high_at(add_clamp(high, 4'd1), sweep_length(6'd63 - high, 3'd7));
        end else begin
            delay <= low - 6'd1;
            burst_go <= 1'b1;
            state <= CENTRE_DELAY_LOW;
        end
    endtask

    task automatic begin_delay_low_track();
        // The edge may have moved by 2 codes either way, so the sweep runs from 2 codes above
        // the stored low edge to 3 below, where it must fail.
        logic [5:0] start;
        start = add_clamp(delay_low, 4'd2);
        scan_lost <= 1'b0;
        for (int c = 0; c < 3; c++) class_low[c] <= add_clamp(start, 4'd1);
        class_frozen <= '0;
        class_passed <= '0;
        sweep <= '0;
        delay_length <= sweep_length(start, 3'd5) + 3'd1;
        delay <= start;
        burst_prbs <= 1'b1;
        burst_settle <= 4'(VREF_SETTLE);
        burst_go <= 1'b1;
        state <= CENTRE_DELAY_LOW;
    endtask

    task automatic begin_delay_track(input logic high);
        // an edge that is never seen passing is taken as 3 codes inside
        sweep <= '0;
        if (high) begin
            class_high[2] <= subtract_clamp(delay_high, 4'd3);
            delay <= delay_high;
            state <= CENTRE_DELAY_HIGH;
        end else begin
            class_low[2] <= add_clamp(delay_low, 4'd3);
            delay <= delay_low;
            state <= CENTRE_DELAY_LOW;
        end
        burst_go <= 1'b1;
    endtask

    task automatic begin_delay_high();
        logic [5:0] start;
        if (fine_only) begin
            start = subtract_clamp(delay_high, 4'd2);
            for (int c = 0; c < 3; c++) class_high[c] <= subtract_clamp(start, 4'd1);
            class_passed <= '0;
            begin_delay_high_at(start, sweep_length(6'd63 - start, 3'd5) + 3'd1);
        end else begin
            begin_delay_high_at(add_clamp(class_high[2], 4'd1), sweep_length(6'd63 - class_high[2], 3'd7));
        end
    endtask

    task automatic begin_delay_high_at(input logic [5:0] start, input logic [2:0] length);
        sweep <= '0;
        delay_length <= length;
        class_frozen <= '0;
        if (length == '0) begin
            state <= CENTRE_DELAY_RESULT;
        end else begin
            delay <= start;
            burst_go <= 1'b1;
            state <= CENTRE_DELAY_HIGH;
        end
    endtask

    task automatic begin_vref_coarse();
        coarse_done <= 1'b0;
        sweep <= '0;
        for (int s = 0; s < SLICERS; s++) begin
            vref_code[s] <= '0;
            vref_map[s] <= '0;
        end
        burst_settle <= 4'(VREF_SETTLE);
        burst_go <= 1'b1;
        step <= 1'b1;
        state <= CENTRE_VREF_COARSE;
    endtask

    task automatic begin_vref_low_full();
        logic [5:0] first_code;
        sweep <= '0;
        for (int s = 0; s < SLICERS; s++) begin
            first_code = {vref_run[s][5:3], 3'b000};
            vref_low[s] <= first_code;
            vref_high[s] <= {vref_run[s][2:0], 3'b000};
            vref_length[s] <= sweep_length(first_code, 3'd7);
            vref_frozen[s] <= first_code == '0;
            vref_code[s] <= first_code == '0 ? first_code : first_code - 6'd1;
        end
        burst_settle <= 4'(VREF_SETTLE);
        burst_go <= 1'b1;
        state <= CENTRE_VREF_LOW;
    endtask

    task automatic begin_vref_low_track();
        // an edge that is never seen passing is taken as 3 codes inside
        sweep <= '0;
        vref_frozen <= '0;
        for (int s = 0; s < SLICERS; s++) begin
            vref_low[s] <= add_clamp(vref_low[s], 4'd3);
            vref_code[s] <= vref_low[s];
        end
        burst_settle <= 4'(VREF_SETTLE);
        burst_go <= 1'b1;
        step <= 1'b1;
        state <= CENTRE_VREF_LOW;
    endtask

    task automatic begin_vref_high();
        logic [2:0] length;
        sweep <= '0;
        for (int s = 0; s < SLICERS; s++) begin
            if (tracking) begin
                vref_high[s] <= subtract_clamp(vref_high[s], 4'd3);
                vref_frozen[s] <= 1'b0;
                vref_code[s] <= vref_high[s];
            end else begin
                length = sweep_length(6'd63 - vref_high[s], 3'd7);
                vref_length[s] <= length;
                vref_frozen[s] <= length == '0;
                vref_code[s] <= length == '0 ? vref_high[s] : add_clamp(vref_high[s], 4'd1);
            end
        end
        burst_settle <= 4'(VREF_SETTLE);
        burst_go <= 1'b1;
        state <= CENTRE_VREF_HIGH;
    endtask

    // OUTPUTS
    assign busy = state != CENTRE_IDLE;
    assign accumulate = checking && state == CENTRE_CHECK;

    for (genvar dq = 0; dq < DQ_COUNT; dq++) begin : g_dq
        assign vref_rise[6*dq +: 6] = vref_code[dq];
        assign vref_fall[6*dq +: 6] = vref_code[DQ_COUNT + dq];
        assign rise_low[6*dq +: 6] = vref_low[dq];
        assign rise_high[6*dq +: 6] = vref_high[dq];
        assign fall_low[6*dq +: 6] = vref_low[DQ_COUNT + dq];
        assign fall_high[6*dq +: 6] = vref_high[DQ_COUNT + dq];
    end

endmodule

// Register file of the byte lane: control, status, trained codes and error counters.
module sucal_registers #(
    parameter int DQ_COUNT = 1
) (
    input  logic                   clk,
    input  logic                   reset_n,

    // REGISTER PORT
    input  logic [7:0]             address,
    /* verilator lint_off UNUSEDSIGNAL */  // bit 15 of a write reaches no register
    input  logic [15:0]            write_data,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic                   write_enable,
    output logic [15:0]            read_data,        // one cycle after address

    // COMMANDS
    output logic                   start_wakeup,
    output logic                   start_retrain,
    output logic                   start_check,
    output logic                   clear_errors,
    output logic                   write_prbs,
    output logic                   write_emphasis,   // MODE[0]

    // STATUS
    input  logic                   busy,
    input  logic [15:0]            status,
    input  logic [15:0]            elapsed,
    input  logic [6:0]             centring_status,
    input  logic [7:0]             skew,

    // CALIBRATION RESULTS
    input  logic [DQ_COUNT-1:0]    cal_write,
    input  logic                   cal_side,
    input  logic [4*DQ_COUNT-1:0]  cal_c0,
    input  logic [4*DQ_COUNT-1:0]  cal_c1,
    input  logic [5*DQ_COUNT-1:0]  cal_m,
    input  logic [5*DQ_COUNT-1:0]  cal_status,

    // CENTRING RESULTS
    input  logic                   idle_write,
    input  logic [5:0]             new_idle_code,
    input  logic                   centre_write,
    input  logic [4:0]             new_gate,
    input  logic [2:0]             new_latency,
    input  logic [2:0]             new_alignment,
    input  logic [5:0]             new_delay,
    input  logic [5:0]             new_vref_dqs,
    input  logic [5:0]             new_delay_low,
    input  logic [5:0]             new_delay_high,
    input  logic [6*DQ_COUNT-1:0]  new_vref_rise,
    input  logic [6*DQ_COUNT-1:0]  new_vref_fall,
    input  logic [6*DQ_COUNT-1:0]  new_rise_low,
    input  logic [6*DQ_COUNT-1:0]  new_rise_high,
    input  logic [6*DQ_COUNT-1:0]  new_fall_low,
    input  logic [6*DQ_COUNT-1:0]  new_fall_high,

    input  logic [16*DQ_COUNT-1:0] errors_rise,
    input  logic [16*DQ_COUNT-1:0] errors_fall,

    // STORED SETTINGS
    output logic [4:0]             gate,
    output logic [2:0]             latency,
    output logic [2:0]             alignment,
    output logic [5:0]             delay,
    output logic [5:0]             vref_dqs,
    output logic [5:0]             delay_low,
    output logic [5:0]             delay_high,
    output logic [4*DQ_COUNT-1:0]  pu_c0,
    output logic [4*DQ_COUNT-1:0]  pu_c1,
    output logic [5*DQ_COUNT-1:0]  pu_m,
    output logic [4*DQ_COUNT-1:0]  pd_c0,
    output logic [4*DQ_COUNT-1:0]  pd_c1,
    output logic [5*DQ_COUNT-1:0]  pd_m,
    output logic [6*DQ_COUNT-1:0]  vref_rise,
    output logic [6*DQ_COUNT-1:0]  vref_fall,
    output logic [6*DQ_COUNT-1:0]  rise_low,
    output logic [6*DQ_COUNT-1:0]  rise_high,
    output logic [6*DQ_COUNT-1:0]  fall_low,
    output logic [6*DQ_COUNT-1:0]  fall_high
);

    // ADDRESS MAP
    localparam logic [7:0] ADDRESS_CONTROL     = 8'h00;
    localparam logic [7:0] ADDRESS_STATUS      = 8'h01;
    localparam logic [7:0] ADDRESS_ELAPSED     = 8'h02;
    localparam logic [7:0] ADDRESS_IDLE        = 8'h03;
    localparam logic [7:0] ADDRESS_GATE        = 8'h04;
    localparam logic [7:0] ADDRESS_DELAY       = 8'h05;
    localparam logic [7:0] ADDRESS_VREF_DQS    = 8'h06;
    localparam logic [7:0] ADDRESS_DELAY_EDGES = 8'h07;
    localparam logic [7:0] ADDRESS_CENTRING    = 8'h08;
    localparam logic [7:0] ADDRESS_MODE        = 8'h09;
    localparam logic [7:0] ADDRESS_LINES       = 8'h10;   // eight registers a line from here

    localparam int LINE_PU = 0, LINE_PD = 1, LINE_CAL_STATUS = 2, LINE_VREF = 3;
    localparam int LINE_RISE_EDGES = 4, LINE_FALL_EDGES = 5, LINE_ERRORS_RISE = 6, LINE_ERRORS_FALL = 7;

    logic [4:0] cal_status_pu [DQ_COUNT];
    logic [4:0] cal_status_pd [DQ_COUNT];
    logic       write_allowed;
    logic [5:0] idle_code;

    // Stored settings take no bus write while a sequence runs, so training owns them.
    assign write_allowed = write_enable && !busy;

    // COMMANDS
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_wakeup <= 1'b0;
            start_retrain <= 1'b0;
            start_check <= 1'b0;
            clear_errors <= 1'b0;
            write_prbs <= 1'b0;
            write_emphasis <= 1'b0;
        end else begin
            start_wakeup <= 1'b0;
            start_retrain <= 1'b0;
            start_check <= 1'b0;
            clear_errors <= 1'b0;
            if (write_enable && address == ADDRESS_CONTROL) begin
                start_wakeup <= write_data[0] && !busy;
                start_retrain <= write_data[1] && !busy;
                start_check <= write_data[2] && !busy;
                clear_errors <= write_data[3];
                write_prbs <= write_data[4];
            end
            if (write_enable && address == ADDRESS_MODE) write_emphasis <= write_data[0];
        end
    end

    // BYTE SETTINGS
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gate <= 5'd8;
            latency <= 3'd4;
            alignment <= 3'd0;
            delay <= 6'd16;
            vref_dqs <= 6'd32;
            delay_low <= 6'd8;
            delay_high <= 6'd24;
        end else if (centre_write) begin
            gate <= new_gate;
            latency <= new_latency;
            alignment <= new_alignment;
            delay <= new_delay;
            vref_dqs <= new_vref_dqs;
            delay_low <= new_delay_low;
            delay_high <= new_delay_high;
        end else if (write_allowed) begin
            case (address)
                ADDRESS_GATE: {alignment, latency, gate} <= {write_data[14:12], write_data[10:8], write_data[4:0]};
                ADDRESS_DELAY: delay <= write_data[5:0];
                ADDRESS_VREF_DQS: vref_dqs <= write_data[5:0];
                ADDRESS_DELAY_EDGES: {delay_high, delay_low} <= {write_data[13:8], write_data[5:0]};
                default: ;
            endcase
        end
    end

    // The idle search overwrites any value written before a sequence.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) idle_code <= 6'd32;
        else if (idle_write) idle_code <= new_idle_code;
        else if (write_allowed && address == ADDRESS_IDLE) idle_code <= write_data[5:0];
    end

    // LINE SETTINGS
    for (genvar dq = 0; dq < DQ_COUNT; dq++) begin : g_line
        localparam logic [7:0] BASE = ADDRESS_LINES + 8'(8 * dq);

        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                // code 8 with the half bit off; c0 + c1 + 1 = 16
                pu_c0[4*dq +: 4] <= 4'd8;
                pu_c1[4*dq +: 4] <= 4'd7;
                pu_m[5*dq +: 5] <= 5'd16;
                pd_c0[4*dq +: 4] <= 4'd8;
                pd_c1[4*dq +: 4] <= 4'd7;
                pd_m[5*dq +: 5] <= 5'd16;
                cal_status_pu[dq] <= '0;
                cal_status_pd[dq] <= '0;
            end else if (cal_write[dq]) begin
                if (cal_side) begin
                    pd_c0[4*dq +: 4] <= cal_c0[4*dq +: 4];
                    pd_c1[4*dq +: 4] <= cal_c1[4*dq +: 4];
                    pd_m[5*dq +: 5] <= cal_m[5*dq +: 5];
                    cal_status_pd[dq] <= cal_status[5*dq +: 5];
                end else begin
                    pu_c0[4*dq +: 4] <= cal_c0[4*dq +: 4];
                    pu_c1[4*dq +: 4] <= cal_c1[4*dq +: 4];
                    pu_m[5*dq +: 5] <= cal_m[5*dq +: 5];
                    cal_status_pu[dq] <= cal_status[5*dq +: 5];
                end
            end else if (write_allowed && address == BASE + 8'(LINE_PU)) begin
                {pu_m[5*dq +: 5], pu_c1[4*dq +: 4], pu_c0[4*dq +: 4]} <= write_data[12:0];
            end else if (write_allowed && address == BASE + 8'(LINE_PD)) begin
                {pd_m[5*dq +: 5], pd_c1[4*dq +: 4], pd_c0[4*dq +: 4]} <= write_data[12:0];
            end
        end

        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                vref_rise[6*dq +: 6] <= 6'd32;
                vref_fall[6*dq +: 6] <= 6'd32;
                rise_low[6*dq +: 6] <= 6'd16;
                rise_high[6*dq +: 6] <= 6'd48;
                fall_low[6*dq +: 6] <= 6'd16;
                fall_high[6*dq +: 6] <= 6'd48;
            end else if (centre_write) begin
                vref_rise[6*dq +: 6] <= new_vref_rise[6*dq +: 6];
                vref_fall[6*dq +: 6] <= new_vref_fall[6*dq +: 6];
                rise_low[6*dq +: 6] <= new_rise_low[6*dq +: 6];
                rise_high[6*dq +: 6] <= new_rise_high[6*dq +: 6];
                fall_low[6*dq +: 6] <= new_fall_low[6*dq +: 6];
                fall_high[6*dq +: 6] <= new_fall_high[6*dq +: 6];
            end else if (write_allowed && address == BASE + 8'(LINE_VREF)) begin
                {vref_fall[6*dq +: 6], vref_rise[6*dq +: 6]} <= {write_data[13:8], write_data[5:0]};
            end else if (write_allowed && address == BASE + 8'(LINE_RISE_EDGES)) begin
                {rise_high[6*dq +: 6], rise_low[6*dq +: 6]} <= {write_data[13:8], write_data[5:0]};
            end else if (write_allowed && address == BASE + 8'(LINE_FALL_EDGES)) begin
                {fall_high[6*dq +: 6], fall_low[6*dq +: 6]} <= {write_data[13:8], write_data[5:0]};
            end
        end
    end

    // READ BACK
    logic [15:0] read_value;

    always_comb begin
        read_value = '0;
        case (address)
            ADDRESS_CONTROL: read_value = {11'b0, write_prbs, 4'b0};
            ADDRESS_STATUS: read_value = status;
            ADDRESS_ELAPSED: read_value = elapsed;
            ADDRESS_IDLE: read_value = {10'b0, idle_code};
            ADDRESS_GATE: read_value = {1'b0, alignment, 1'b0, latency, 3'b0, gate};
            ADDRESS_DELAY: read_value = {10'b0, delay};
            ADDRESS_VREF_DQS: read_value = {10'b0, vref_dqs};
            ADDRESS_DELAY_EDGES: read_value = {2'b0, delay_high, 2'b0, delay_low};
            ADDRESS_CENTRING: read_value = {skew, 1'b0, centring_status};
            ADDRESS_MODE: read_value = {15'b0, write_emphasis};
            default: ;
        endcase
        for (int dq = 0; dq < DQ_COUNT; dq++) begin
            case (address - (ADDRESS_LINES + 8'(8 * dq)))
                8'(LINE_PU): read_value = {3'b0, pu_m[5*dq +: 5], pu_c1[4*dq +: 4], pu_c0[4*dq +: 4]};
                8'(LINE_PD): read_value = {3'b0, pd_m[5*dq +: 5], pd_c1[4*dq +: 4], pd_c0[4*dq +: 4]};
                8'(LINE_CAL_STATUS): read_value = {3'b0, cal_status_pd[dq], 3'b0, cal_status_pu[dq]};
                8'(LINE_VREF): read_value = {2'b0, vref_fall[6*dq +: 6], 2'b0, vref_rise[6*dq +: 6]};
                8'(LINE_RISE_EDGES): read_value = {2'b0, rise_high[6*dq +: 6], 2'b0, rise_low[6*dq +: 6]};
                8'(LINE_FALL_EDGES): read_value = {2'b0, fall_high[6*dq +: 6], 2'b0, fall_low[6*dq +: 6]};
                8'(LINE_ERRORS_RISE): read_value = errors_rise[16*dq +: 16];
                8'(LINE_ERRORS_FALL): read_value = errors_fall[16*dq +: 16];
                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) read_data <= '0;
        else read_data <= read_value;
    end

endmodule

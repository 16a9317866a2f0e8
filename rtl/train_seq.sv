// Training sequencer: offset calibration, checker synchronisation, level tracking, symbol check.
// Each step has its own time-out in 1 GHz cycles and ends training with a status code when it
// fails, and a saturated code names its slicer. During synchronisation the alignment slips to
// the next of the eight every SYNC_WINDOW cycles until the checker locks.
module train_seq #(
    parameter int LINE_SETTLE = 32,
    parameter int SYNC_WINDOW = 48,
    parameter int CHECK_SETTLE = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic [15:0] cal_timeout,
    input  logic [15:0] sync_timeout,
    input  logic [15:0] track_timeout,
    input  logic [15:0] check_words,
    input  logic [15:0] check_limit,
    input  logic        cal_done,
    input  logic [5:0]  cal_saturated,
    input  logic        locked,
    input  logic        track_done,
    input  logic        track_saturated,
    input  logic [2:0]  track_slicer,
    input  logic [4:0]  sym_errors,
    output logic        cal_idle,
    output logic        cal_start,
    output logic        cal_run,
    output logic        use_cal_codes,
    output logic        hunt,
    output logic        slip,
    output logic        checker_restart,
    output logic        track_load,
    output logic        track_start,
    output logic        counting,
    output logic        train_done,
    output logic [3:0]  train_status,
    output logic [2:0]  step,
    output logic [15:0] train_cycles
);

    localparam logic [3:0] RUNNING        = 4'd0;
    localparam logic [3:0] PASSED         = 4'd1;
    localparam logic [3:0] CAL_TIMEOUT    = 4'd2;
    localparam logic [3:0] SYNC_TIMEOUT   = 4'd3;
    localparam logic [3:0] TRACK_TIMEOUT  = 4'd4;
    localparam logic [3:0] CHECK_FAILED   = 4'd5;
    localparam logic [3:0] SATURATED_BASE = 4'd10;

    typedef enum logic [2:0] {
        S_IDLE_LINE,
        S_CAL,
        S_DATA_LINE,
        S_SYNC,
        S_TRACK,
        S_CHECK,
        S_JUDGE,
        S_DONE
    } state_t;

    (* fsm_encoding = "none" *) state_t state;
    logic [15:0] timer, window, words, errors;
    logic [7:0] errors_low, errors_high, low_sum;
    logic low_carry, errors_carry, errors_full;
    logic first_cycle;

    function automatic logic [2:0] first_set(input logic [5:0] bits);
        for (int s = 0; s < 6; s++)
            if (bits[s]) return 3'(s);
        return 3'd0;
    endfunction

    // Error sum of the symbol check, saturating. The carry from the low half reaches the high
    // half a cycle later, so the check is judged one cycle after its last word.
    assign {low_carry, low_sum} = {1'b0, errors_low} + {4'd0, sym_errors};
    assign errors = errors_full ? '1 : {errors_high, errors_low};

    // step outputs
    assign cal_idle        = state == S_IDLE_LINE || state == S_CAL;
    assign cal_run         = state == S_CAL;
    assign use_cal_codes   = state == S_IDLE_LINE || state == S_CAL;
    assign hunt            = state == S_SYNC;
    assign train_done      = state == S_DONE;
    assign counting        = (state == S_CHECK && timer >= 16'(CHECK_SETTLE)) || state == S_JUDGE
                             || state == S_DONE;

    // Next state, kept as its own net so that synthesis puts the enable last, right before
    // each register, and keeps it off the two-cycle logic.
    (* keep *) state_t state_next;
    (* keep *) logic [2:0] step_next;
    (* keep *) logic [3:0] train_status_next;
    (* keep *) logic train_status_load;
    (* keep *) logic [15:0] timer_next;
    (* keep *) logic [15:0] train_cycles_next;
    (* keep *) logic first_cycle_next;
    (* keep *) logic cal_start_next;
    (* keep *) logic slip_next;
    (* keep *) logic checker_restart_next;
    (* keep *) logic track_load_next;
    (* keep *) logic track_start_next;

    // Alignment window, word count and error sum take a value when their load is high, kept
    // apart for the same reason.
    logic checking, check_start;
    assign checking    = !restart && state == S_CHECK && timer >= 16'(CHECK_SETTLE);
    assign check_start = !restart && state == S_TRACK && !track_saturated && track_done
                         && !track_start;

    (* keep *) logic [15:0] window_value, words_value;
    (* keep *) logic [7:0] errors_low_value, errors_high_value;
    (* keep *) logic window_load, words_load, errors_low_load, errors_high_load;
    (* keep *) logic errors_carry_value, errors_full_value, errors_full_load;

    assign window_load  = !restart && (state == S_SYNC
                                       || (state == S_DATA_LINE && timer == 16'(LINE_SETTLE - 1)));
    assign window_value = state == S_SYNC && window != 16'(SYNC_WINDOW - 1) ? window + 16'd1 : '0;
    assign words_load   = check_start || checking;
    assign words_value  = checking ? words + 16'd1 : '0;

    assign errors_low_load    = check_start || checking;
    assign errors_low_value   = checking ? low_sum : '0;
    assign errors_carry_value = checking && low_carry;
    assign errors_high_load   = check_start || (errors_carry && errors_high != '1);
    assign errors_high_value  = check_start ? '0 : errors_high + 8'd1;
    assign errors_full_load   = check_start || (errors_carry && errors_high == '1);
    assign errors_full_value  = !check_start;

    // the status changes only on a restart and as training ends
    assign train_status_load = restart || (state != S_DONE && state_next == S_DONE);

    always_comb begin
        state_next        = state;
        step_next         = step;
        train_status_next = RUNNING;
        train_cycles_next = train_cycles;

        cal_start_next       = 1'b0;
        slip_next            = 1'b0;
        checker_restart_next = 1'b0;
        track_load_next      = 1'b0;
        track_start_next     = 1'b0;
        first_cycle_next     = 1'b0;
        timer_next           = timer + 16'd1;

        if (state != S_DONE && train_cycles != '1)
            train_cycles_next = train_cycles + 16'd1;

        if (restart) begin
            state_next           = S_IDLE_LINE;
            step_next            = 3'd1;
            train_status_next    = RUNNING;
            timer_next           = '0;
            train_cycles_next    = '0;
            first_cycle_next     = 1'b1;
            checker_restart_next = 1'b1;
        end else begin
            case (state)
                // line to idle, calibration cleared
                S_IDLE_LINE: begin
                    if (first_cycle) begin
                        cal_start_next       = 1'b1;
                        checker_restart_next = 1'b1;
                    end
                    if (timer == 16'(LINE_SETTLE - 1)) state_next = S_CAL;
                end

                S_CAL: begin
                    if (cal_saturated != '0) begin
                        state_next        = S_DONE;
                        train_status_next = SATURATED_BASE + {1'b0, first_set(cal_saturated)};
                    end else if (cal_done) begin
                        state_next      = S_DATA_LINE;
                        step_next       = 3'd2;
                        timer_next      = '0;
                        track_load_next = 1'b1;
                    end else if (timer >= cal_timeout) begin
                        state_next        = S_DONE;
                        train_status_next = CAL_TIMEOUT;
                    end
                end

                // data back on the line
                S_DATA_LINE: begin
                    if (timer == 16'(LINE_SETTLE - 1)) state_next = S_SYNC;
                end

                S_SYNC: begin
                    if (locked) begin
                        state_next       = S_TRACK;
                        step_next        = 3'd3;
                        timer_next       = '0;
                        track_start_next = 1'b1;
                    end else if (timer >= sync_timeout) begin
                        state_next        = S_DONE;
                        train_status_next = SYNC_TIMEOUT;
                    end else if (window == 16'(SYNC_WINDOW - 1)) begin
                        slip_next = 1'b1;
                    end
                end

                S_TRACK: begin
                    if (track_saturated) begin
                        state_next        = S_DONE;
                        train_status_next = SATURATED_BASE + {1'b0, track_slicer};
                    end else if (track_done && !track_start) begin
                        state_next        = S_CHECK;
                        step_next         = 3'd4;
                        timer_next        = '0;
                    end else if (timer >= track_timeout) begin
                        state_next        = S_DONE;
                        train_status_next = TRACK_TIMEOUT;
                    end
                end

                // The last threshold moves from the far level to the midpoint at the end of
                // tracking, so words still in the decoder are skipped before counting.
                S_CHECK: begin
                    if (timer >= 16'(CHECK_SETTLE)) begin
                        if (words == check_words - 16'd1) begin
                            state_next = S_JUDGE;
                            timer_next = '0;
                        end
                    end
                end

                // one cycle for the last carry
                S_JUDGE:
                    if (timer != '0) begin
                        state_next        = S_DONE;
                        train_status_next = errors > check_limit ? CHECK_FAILED : PASSED;
                    end

                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state           <= S_IDLE_LINE;
            step            <= 3'd1;
            train_status    <= RUNNING;
            timer           <= '0;
            window          <= '0;
            words           <= '0;
            errors_low      <= '0;
            errors_high     <= '0;
            errors_carry    <= 1'b0;
            errors_full     <= 1'b0;
            train_cycles    <= '0;
            first_cycle     <= 1'b1;
            cal_start       <= 1'b0;
            slip            <= 1'b0;
            checker_restart <= 1'b0;
            track_load      <= 1'b0;
            track_start     <= 1'b0;
        end else if (enable) begin
            state           <= state_next;
            step            <= step_next;
            if (train_status_load) train_status <= train_status_next;
            timer           <= timer_next;
            if (window_load)      window      <= window_value;
            if (words_load)       words       <= words_value;
            if (errors_low_load)  errors_low  <= errors_low_value;
            if (errors_high_load) errors_high <= errors_high_value;
            if (errors_full_load) errors_full <= errors_full_value;
            errors_carry    <= errors_carry_value;
            train_cycles    <= train_cycles_next;
            first_cycle     <= first_cycle_next;
            cal_start       <= cal_start_next;
            slip            <= slip_next;
            checker_restart <= checker_restart_next;
            track_load      <= track_load_next;
            track_start     <= track_start_next;
        end

endmodule

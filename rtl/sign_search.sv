// Majority-voted sign-sign search of one code, with a step that halves at each reversal.
// After a settling wait the votes are summed, and once the tally passes VOTE either way we take
// one cycle to decide the direction and the step and register the target, and present it for
// one cycle (move) while the parent writes its code. The search ends after DITHER reversals at a
// step of one, flags that last move and starts over from FIRST_STEP, so one instance can serve
// several levels. SETTLE counts from the code write and must cover the loop from the code to the
// registered votes.
module sign_search #(
    parameter int VOTE = 16,
    parameter int SETTLE = 8,
    parameter int DITHER = 4,
    parameter int FIRST_STEP = 32
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              start,
    input  logic              run,
    input  logic signed [4:0] vote,
    input  logic signed [9:0] code,
    output logic              move,
    output logic              last,
    output logic signed [9:0] target
);

    typedef enum logic [1:0] {
        S_COUNT,
        S_DECIDE,
        S_WRITE
    } phase_t;

    (* fsm_encoding = "none" *) phase_t phase;
    logic [5:0] step, step_half;
    logic signed [7:0] tally, tally_sum;
    logic [3:0] settle;
    logic [2:0] reversals;
    logic last_up, moved, passed, up, reverse, final_reversal;

    // tally
    assign tally_sum = tally + 8'(vote);
    assign passed = tally_sum >= 8'(VOTE) || tally_sum <= -8'(VOTE);

    // step decision
    assign reverse = moved && up != last_up;
    assign step_half = reverse && step > 6'd1 ? step >> 1 : step;
    assign final_reversal = reverse && step == 6'd1 && reversals == 3'(DITHER - 1);

    assign move = run && phase == S_WRITE;

    // Next state, kept as its own net so that synthesis puts the enable last, right before
    // each register, and keeps it off the two-cycle logic.
    (* keep *) phase_t phase_next;
    (* keep *) logic [5:0] step_next;
    (* keep *) logic signed [7:0] tally_next;
    (* keep *) logic [3:0] settle_next;
    (* keep *) logic [2:0] reversals_next;
    (* keep *) logic last_up_next, moved_next, up_next, last_next;
    (* keep *) logic signed [9:0] target_next;

    always_comb begin
        phase_next     = phase;
        step_next      = step;
        tally_next     = tally;
        settle_next    = settle;
        reversals_next = reversals;
        last_up_next   = last_up;
        moved_next     = moved;
        up_next        = up;
        last_next      = last;
        target_next    = target;

        if (start) begin
            phase_next     = S_COUNT;
            step_next      = 6'(FIRST_STEP);
            tally_next     = '0;
            settle_next    = 4'(SETTLE);
            reversals_next = '0;
            last_up_next   = 1'b0;
            moved_next     = 1'b0;
            last_next      = 1'b0;
        end else if (run) begin
            case (phase)
                S_COUNT:
                    if (settle != 0) begin
                        settle_next = settle - 4'd1;
                    end else if (!passed) begin
                        tally_next = tally_sum;
                    end else begin
                        tally_next = '0;
                        up_next    = tally_sum > 0;
                        phase_next = S_DECIDE;
                    end

                S_DECIDE: begin
                    target_next  = up ? code + 10'(step_half) : code - 10'(step_half);
                    last_next    = final_reversal;
                    last_up_next = up;
                    phase_next   = S_WRITE;
                    if (final_reversal) begin
                        step_next      = 6'(FIRST_STEP);
                        reversals_next = '0;
                        moved_next     = 1'b0;
                    end else begin
                        step_next  = step_half;
                        moved_next = 1'b1;
                        if (reverse && step == 6'd1) reversals_next = reversals + 3'd1;
                    end
                end

                default: begin
                    settle_next = 4'(SETTLE);
                    last_next   = 1'b0;
                    phase_next  = S_COUNT;
                end
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase     <= S_COUNT;
            step      <= 6'(FIRST_STEP);
            tally     <= '0;
            settle    <= '0;
            reversals <= '0;
            last_up   <= 1'b0;
            moved     <= 1'b0;
            up        <= 1'b0;
            last      <= 1'b0;
            target    <= '0;
        end else if (enable) begin
            phase     <= phase_next;
            step      <= step_next;
            tally     <= tally_next;
            settle    <= settle_next;
            reversals <= reversals_next;
            last_up   <= last_up_next;
            moved     <= moved_next;
            up        <= up_next;
            last      <= last_next;
            target    <= target_next;
        end

endmodule

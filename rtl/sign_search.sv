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

    // Each register takes a value when its load is high on the enable. Both are kept as their
    // own nets so that synthesis puts the enable last, right before the registers, and keeps it
    // off the two-cycle logic.
    logic counting, deciding, writing, waiting;
    assign counting = run && phase == S_COUNT;
    assign deciding = run && phase == S_DECIDE;
    assign writing  = run && phase == S_WRITE;
    assign waiting  = counting && settle != 0;

    (* keep *) phase_t phase_value;
    (* keep *) logic [5:0] step_value;
    (* keep *) logic signed [7:0] tally_value;
    (* keep *) logic [3:0] settle_value;
    (* keep *) logic [2:0] reversals_value;
    (* keep *) logic last_up_value, moved_value, up_value, last_value;
    (* keep *) logic signed [9:0] target_value;
    (* keep *) logic phase_load, step_load, tally_load, settle_load, reversals_load;
    (* keep *) logic last_up_load, moved_load, up_load, last_load, target_load;

    // count
    assign tally_load  = start || (counting && !waiting);
    assign tally_value = start || passed ? '0 : tally_sum;
    assign up_load     = !start && counting && !waiting && passed;
    assign up_value    = tally_sum > 0;

    // decide
    assign target_load     = !start && deciding;
    assign target_value    = up ? code + 10'(step_half) : code - 10'(step_half);
    assign step_load       = start || deciding;
    assign step_value      = start || final_reversal ? 6'(FIRST_STEP) : step_half;
    assign reversals_load  = start || (deciding && (final_reversal || (reverse && step == 6'd1)));
    assign reversals_value = start || final_reversal ? '0 : reversals + 3'd1;
    assign moved_load      = start || deciding;
    assign moved_value     = !start && !final_reversal;
    assign last_up_load    = start || deciding;
    assign last_up_value   = !start && up;

    // write, then settle
    assign last_load    = start || deciding || writing;
    assign last_value   = !start && deciding && final_reversal;
    assign settle_load  = start || waiting || writing;
    assign settle_value = start || writing ? 4'(SETTLE) : settle - 4'd1;

    always_comb begin
        phase_load  = start || run;
        phase_value = S_COUNT;
        if (!start)
            case (phase)
                S_COUNT:  if (!waiting && passed) phase_value = S_DECIDE;
                S_DECIDE: phase_value = S_WRITE;
                default:  ;
            endcase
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
            if (phase_load)     phase     <= phase_value;
            if (step_load)      step      <= step_value;
            if (tally_load)     tally     <= tally_value;
            if (settle_load)    settle    <= settle_value;
            if (reversals_load) reversals <= reversals_value;
            if (last_up_load)   last_up   <= last_up_value;
            if (moved_load)     moved     <= moved_value;
            if (up_load)        up        <= up_value;
            if (last_load)      last      <= last_value;
            if (target_load)    target    <= target_value;
        end

endmodule

// Majority-voted sign-sign search of one code, with a step that halves at each reversal.
// After a settling wait the votes are summed, and once the tally passes VOTE either way the code
// steps up or down by the current step. The search ends after DITHER reversals at a step of one,
// flags that last move and starts over from FIRST_STEP, so one instance can serve several levels.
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

    logic [5:0] step, step_next;
    logic signed [7:0] tally, tally_next;
    logic [3:0] settle;
    logic [2:0] reversals;
    logic last_up, moved, passed, up, reverse;

    // next tally, step decision
    assign tally_next = tally + 8'(vote);
    assign passed = tally_next >= 8'(VOTE) || tally_next <= -8'(VOTE);
    assign up = tally_next > 0;
    assign reverse = moved && up != last_up;
    assign step_next = reverse && step > 6'd1 ? step >> 1 : step;
    assign target = up ? code + 10'(step_next) : code - 10'(step_next);
    assign move = run && settle == 0 && passed;
    assign last = move && reverse && step == 6'd1 && reversals == 3'(DITHER - 1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step      <= 6'(FIRST_STEP);
            tally     <= '0;
            settle    <= '0;
            reversals <= '0;
            last_up   <= 1'b0;
            moved     <= 1'b0;
        end else if (enable && start) begin
            step      <= 6'(FIRST_STEP);
            tally     <= '0;
            settle    <= 4'(SETTLE);
            reversals <= '0;
            last_up   <= 1'b0;
            moved     <= 1'b0;
        end else if (enable && run) begin
            if (settle != 0) begin
                settle <= settle - 4'd1;
            end else if (!passed) begin
                tally <= tally_next;
            end else if (last) begin
                tally     <= '0;
                settle    <= 4'(SETTLE);
                last_up   <= up;
                step      <= 6'(FIRST_STEP);
                reversals <= '0;
                moved     <= 1'b0;
            end else begin
                tally   <= '0;
                settle  <= 4'(SETTLE);
                last_up <= up;
                moved   <= 1'b1;
                step    <= step_next;
                if (reverse && step == 6'd1) reversals <= reversals + 3'd1;
            end
        end

endmodule

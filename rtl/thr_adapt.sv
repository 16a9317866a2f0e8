// Level tracking and threshold placement, one slicer at a time, with the pattern known.
// The slicer's code follows first the nearer and then the farther of its two levels by
// sign-sign steps, voting only on the symbols the checker predicts at that level. The
// threshold is then set halfway between the two tracked codes (lower: -3 and -1, middle: -1 and
// +1, upper: +1 and +3), so the slicer's own offset is taken out with data on the line.
module thr_adapt #(
    parameter int VOTE = 4,
    parameter int SETTLE = 8,
    parameter int DITHER = 4,
    parameter int FIRST_STEP = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        load,
    input  logic [53:0] offsets,
    input  logic        start,
    input  logic [15:0] low_word,
    input  logic [15:0] mid_word,
    input  logic [15:0] up_word,
    input  logic        b_first,
    input  logic [31:0] pred_word,
    output logic [53:0] codes,
    output logic        done,
    output logic        saturated,
    output logic [2:0]  slicer
);

    // target symbol: near level first, then far
    function automatic logic [1:0] target_symbol(input logic [1:0] k, input logic far);
        case (k)
            2'd0:    return far ? 2'd0 : 2'd1;
            2'd1:    return far ? 2'd2 : 2'd1;
            default: return far ? 2'd3 : 2'd2;
        endcase
    endfunction

    function automatic logic signed [4:0] votes(input logic [15:0] bits, input logic [15:0] mask,
                                                input logic [31:0] predicted, input logic [1:0] symbol);
        logic signed [4:0] sum;
        sum = '0;
        for (int i = 0; i < 16; i++)
            if (mask[i] && predicted[2*i +: 2] == symbol)
                sum = sum + (bits[i] ? 5'sd1 : -5'sd1);
        return sum;
    endfunction

    logic signed [9:0] code [6];
    logic busy;
    logic [1:0] k;
    logic bank, far;
    assign bank = slicer >= 3'd3;
    assign k = bank ? 2'(slicer - 3'd3) : slicer[1:0];

    // votes of the active slicer
    logic [15:0] bits, mask;
    logic signed [4:0] vote;
    assign bits = k == 2'd0 ? low_word : (k == 2'd1 ? mid_word : up_word);
    assign mask = bank ^ b_first ? 16'haaaa : 16'h5555;
    assign vote = votes(bits, mask, pred_word, target_symbol(k, far));

    // search of the active level
    logic signed [9:0] active, near_code, target, middle;
    logic signed [10:0] sum;
    logic move, level_done;
    assign active = code[slicer];
    assign sum = {near_code[9], near_code} + {active[9], active};
    assign middle = 10'(sum >>> 1);

    // load takes precedence over start and a running search
    sign_search #(.VOTE(VOTE), .SETTLE(SETTLE), .DITHER(DITHER), .FIRST_STEP(FIRST_STEP)) search (
        .clk, .rst_n, .enable, .start(start && !load), .run(busy && !load), .vote, .code(active),
        .move, .last(level_done), .target
    );

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int s = 0; s < 6; s++) code[s] <= '0;
            slicer    <= '0;
            far       <= 1'b0;
            near_code <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            saturated <= 1'b0;
        end else if (enable && load) begin
            for (int s = 0; s < 6; s++) code[s] <= 10'(signed'(offsets[9*s +: 9]));
            busy      <= 1'b0;
            done      <= 1'b0;
            saturated <= 1'b0;
        end else if (enable && start) begin
            slicer    <= '0;
            far       <= 1'b0;
            busy      <= 1'b1;
            done      <= 1'b0;
            saturated <= 1'b0;
        end else if (enable && move) begin
            // level reached, full scale or a step
            if (level_done) begin
                if (!far) begin
                    near_code <= active;
                    far       <= 1'b1;
                end else begin
                    code[slicer] <= middle;
                    far          <= 1'b0;
                    if (slicer == 3'd5) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        slicer <= slicer + 3'd1;
                    end
                end
            end else if (target > 10'sd255 || target < -10'sd255) begin
                if (active == 10'sd255 || active == -10'sd255) begin
                    busy      <= 1'b0;
                    saturated <= 1'b1;
                end else begin
                    code[slicer] <= target > 0 ? 10'sd255 : -10'sd255;
                end
            end else begin
                code[slicer] <= target;
            end
        end

    for (genvar s = 0; s < 6; s++) begin : g_codes
        assign codes[9*s +: 9] = code[s][8:0];
    end

endmodule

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

    // decisions of the own bank on the symbols predicted at the level
    function automatic logic [15:0] level_hits(input logic [15:0] bits, input logic odd,
                                               input logic [31:0] predicted, input logic [1:0] symbol);
        logic [7:0] ups, downs;
        for (int i = 0; i < 8; i++) begin
            ups[i]   = predicted[2*(2*i + int'(odd)) +: 2] == symbol && bits[2*i + int'(odd)];
            downs[i] = predicted[2*(2*i + int'(odd)) +: 2] == symbol && !bits[2*i + int'(odd)];
        end
        return {downs, ups};
    endfunction

    // count of ones as a tree
    function automatic logic [3:0] ones(input logic [7:0] bits);
        logic [1:0] pairs [4];
        logic [2:0] quads [2];
        for (int i = 0; i < 4; i++) pairs[i] = {1'b0, bits[2*i]} + {1'b0, bits[2*i + 1]};
        for (int i = 0; i < 2; i++) quads[i] = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i + 1]};
        return {1'b0, quads[0]} + {1'b0, quads[1]};
    endfunction

    logic signed [9:0] code [6];
    logic busy;
    logic [1:0] k;
    logic bank, far;
    assign bank = slicer >= 3'd3;
    assign k = bank ? 2'(slicer - 3'd3) : slicer[1:0];

    // Votes of the active slicer in two registered steps: the decisions on the symbols at the
    // level, then up votes less down votes.
    logic [15:0] bits, hits;
    logic signed [4:0] vote;
    assign bits = k == 2'd0 ? low_word : (k == 2'd1 ? mid_word : up_word);

    (* keep *) logic [15:0] hits_next;
    (* keep *) logic signed [4:0] vote_next;
    assign hits_next = level_hits(bits, bank ^ b_first, pred_word, target_symbol(k, far));
    assign vote_next = signed'(5'(ones(hits[7:0])) - 5'(ones(hits[15:8])));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hits <= '0;
            vote <= '0;
        end else if (enable) begin
            hits <= hits_next;
            vote <= vote_next;
        end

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

    // Each register takes a value when its load is high on the enable. Both are kept as their
    // own nets so that synthesis puts the enable last, right before the registers. A target past
    // full scale is clamped, and the search stops saturated when the code already sits there.
    logic beyond, at_end, write_code;
    assign beyond = target > 10'sd255 || target < -10'sd255;
    assign at_end = active == 10'sd255 || active == -10'sd255;
    assign write_code = move && (level_done ? far : !(beyond && at_end));

    (* keep *) logic signed [9:0] code_value [6];
    (* keep *) logic signed [9:0] step_code;
    (* keep *) logic [5:0] code_load;
    (* keep *) logic [2:0] slicer_value;
    (* keep *) logic slicer_load, far_value, far_load, near_code_load;
    (* keep *) logic busy_value, busy_load, done_value, done_load, saturated_value, saturated_load;

    assign step_code = level_done ? middle
                                  : (target > 10'sd255 ? 10'sd255
                                                      : (target < -10'sd255 ? -10'sd255 : target));

    for (genvar s = 0; s < 6; s++) begin : g_load
        assign code_value[s] = load ? 10'(signed'(offsets[9*s +: 9])) : step_code;
        assign code_load[s]  = load || (!start && write_code && slicer == 3'(s));
    end

    // level order, then done or saturated
    assign near_code_load  = !load && !start && move && level_done && !far;
    assign far_load        = !load && (start || (move && level_done));
    assign far_value       = !start && !far;
    assign slicer_load     = !load && (start || (move && level_done && far && slicer != 3'd5));
    assign slicer_value    = start ? '0 : slicer + 3'd1;
    assign busy_load       = load || start || (move && ((level_done && far && slicer == 3'd5)
                                                        || (!level_done && beyond && at_end)));
    assign busy_value      = !load && start;
    assign done_load       = load || start || (move && level_done && far && slicer == 3'd5);
    assign done_value      = !load && !start;
    assign saturated_load  = load || start || (move && !level_done && beyond && at_end);
    assign saturated_value = !load && !start;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int s = 0; s < 6; s++) code[s] <= '0;
            slicer    <= '0;
            far       <= 1'b0;
            near_code <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            saturated <= 1'b0;
        end else if (enable) begin
            for (int s = 0; s < 6; s++)
                if (code_load[s]) code[s] <= code_value[s];
            if (slicer_load)    slicer    <= slicer_value;
            if (far_load)       far       <= far_value;
            if (near_code_load) near_code <= active;
            if (busy_load)      busy      <= busy_value;
            if (done_load)      done      <= done_value;
            if (saturated_load) saturated <= saturated_value;
        end

    for (genvar s = 0; s < 6; s++) begin : g_codes
        assign codes[9*s +: 9] = code[s][8:0];
    end

endmodule

// Offset calibration of the six slicers with the line idle.
// Each slicer has its own loop, in which a 1 votes the code up and a 0 votes it down, and the code
// steps once the votes pass a majority. The step halves at each reversal, and the slicer is done
// after a few reversals at one code step, when its output toggles evenly. A slicer that wants to
// go past full scale is reported as saturated at once rather than left to time out. The votes of
// each word are counted as a tree and registered before the search sums them.
module offset_cal #(
    parameter int VOTE = 16,
    parameter int SETTLE = 8,
    parameter int DITHER = 4,
    parameter int FIRST_STEP = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic        run,
    input  logic [15:0] low_word,
    input  logic [15:0] mid_word,
    input  logic [15:0] up_word,
    input  logic        b_first,
    output logic [53:0] codes,
    output logic        done,
    output logic [5:0]  saturated
);

    // the eight symbols of one bank
    function automatic logic [7:0] bank_bits(input logic [15:0] bits, input logic odd);
        logic [7:0] own;
        for (int i = 0; i < 8; i++)
            own[i] = odd ? bits[2*i + 1] : bits[2*i];
        return own;
    endfunction

    // ones minus zeros of eight decisions
    function automatic logic signed [4:0] votes(input logic [7:0] bits);
        logic [1:0] pairs [4];
        logic [2:0] quads [2];
        logic [3:0] ones;
        for (int i = 0; i < 4; i++) pairs[i] = {1'b0, bits[2*i]} + {1'b0, bits[2*i + 1]};
        for (int i = 0; i < 2; i++) quads[i] = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i + 1]};
        ones = {1'b0, quads[0]} + {1'b0, quads[1]};
        return signed'(5'({ones, 1'b0}) - 5'd8);
    endfunction

    logic [5:0] slicer_done;

    for (genvar s = 0; s < 6; s++) begin : g_slicer
        localparam int BANK = s / 3;
        localparam int K = s % 3;

        logic [15:0] bits;
        logic signed [4:0] vote;
        assign bits = K == 0 ? low_word : (K == 1 ? mid_word : up_word);

        (* keep *) logic signed [4:0] vote_next;
        assign vote_next = votes(bank_bits(bits, (BANK != 0) ^ b_first));

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n)      vote <= '0;
            else if (enable) vote <= vote_next;

        logic signed [9:0] code, target;
        logic move, last, finished, sat;

        sign_search #(.VOTE(VOTE), .SETTLE(SETTLE), .DITHER(DITHER), .FIRST_STEP(FIRST_STEP)) search (
            .clk, .rst_n, .enable, .start, .run(run && !finished && !sat), .vote, .code, .move, .last,
            .target
        );

        // Load values and conditions, kept as their own nets so that synthesis puts the enable
        // last, right before the registers. A target past full scale is clamped, and the slicer
        // is saturated when its code already sits at that end.
        logic beyond;
        (* keep *) logic signed [9:0] code_value;
        (* keep *) logic code_load, finished_load, sat_load;

        assign beyond = target > 10'sd255 || target < -10'sd255;
        assign code_value = start ? '0 : (target > 10'sd255 ? 10'sd255
                                         : (target < -10'sd255 ? -10'sd255 : target));
        assign code_load = start || move;
        assign finished_load = start || (move && last);
        assign sat_load = start || (move && beyond && (code == 10'sd255 || code == -10'sd255));

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) begin
                code     <= '0;
                finished <= 1'b0;
                sat      <= 1'b0;
            end else if (enable) begin
                if (code_load)     code     <= code_value;
                if (finished_load) finished <= !start;
                if (sat_load)      sat      <= !start;
            end

        assign codes[9*s +: 9] = code[8:0];
        assign slicer_done[s] = finished;
        assign saturated[s] = sat;
    end

    assign done = &slicer_done;

endmodule

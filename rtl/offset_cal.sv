// Offset calibration of the six slicers with the line idle.
// Each slicer has its own loop, in which a 1 votes the code up and a 0 votes it down, and the code
// steps once the votes pass a majority. The step halves at each reversal, and the slicer is done
// after a few reversals at one code step, when its output toggles evenly. A slicer that wants to
// go past full scale is reported as saturated at once rather than left to time out.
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

    function automatic logic signed [4:0] votes(input logic [15:0] bits, input logic [15:0] mask);
        logic signed [4:0] sum;
        sum = -5'sd8;
        for (int i = 0; i < 16; i++)
            if (mask[i]) sum = sum + (bits[i] ? 5'sd2 : 5'sd0);
        return sum;
    endfunction

    logic [5:0] slicer_done;

    for (genvar s = 0; s < 6; s++) begin : g_slicer
        localparam int BANK = s / 3;
        localparam int K = s % 3;

        logic [15:0] bits, mask;
        logic signed [4:0] vote;
        assign bits = K == 0 ? low_word : (K == 1 ? mid_word : up_word);
        assign mask = (BANK != 0) ^ b_first ? 16'haaaa : 16'h5555;
        assign vote = votes(bits, mask);

        logic signed [9:0] code, target;
        logic move, last, finished, sat;

        sign_search #(.VOTE(VOTE), .SETTLE(SETTLE), .DITHER(DITHER), .FIRST_STEP(FIRST_STEP)) search (
            .clk, .rst_n, .enable, .start, .run(run && !finished && !sat), .vote, .code, .move, .last, .target
        );

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) begin
                code     <= '0;
                finished <= 1'b0;
                sat      <= 1'b0;
            end else if (enable && start) begin
                code     <= '0;
                finished <= 1'b0;
                sat      <= 1'b0;
            end else if (enable && move) begin
                if (last) finished <= 1'b1;

                // full scale
                if (target > 10'sd255)
                    if (code == 10'sd255) sat <= 1'b1;
                    else                  code <= 10'sd255;
                else if (target < -10'sd255)
                    if (code == -10'sd255) sat <= 1'b1;
                    else                   code <= -10'sd255;
                else
                    code <= target;
            end

        assign codes[9*s +: 9] = code[8:0];
        assign slicer_done[s] = finished;
        assign saturated[s] = sat;
    end

    assign done = &slicer_done;

endmodule

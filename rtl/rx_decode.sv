// Bank interleave, thermometer decode and 2:1 word assembly.
// Each clk2g cycle both banks deliver four symbols, which we put in time order for one of eight
// alignments (bank order and word phase), and a slip request moves to the next alignment. Two
// clk2g cycles make one clk1g word. The word is assembled on the clk2g edge where clk1g falls, so
// it is stable for a whole clk2g period around the clk1g rising edge that samples it.
module rx_decode (
    input  logic        clk2g,
    input  logic        clk1g,
    input  logic        rst2_n,
    input  logic        rst1_n,
    input  logic [11:0] da,
    input  logic [11:0] db,
    input  logic        slip,
    output logic [2:0]  align,
    output logic [31:0] sym_word,
    output logic [15:0] low_word,
    output logic [15:0] mid_word,
    output logic [15:0] up_word
);

    // one clk2g cycle in time order
    function automatic logic [23:0] order_bits(input logic [11:0] a, input logic [11:0] b,
                                               input logic [2:0] alignment);
        logic [11:0] first, second;
        logic [1:0] q;
        logic [23:0] bits;
        first  = alignment[2] ? b : a;
        second = alignment[2] ? a : b;
        bits = '0;
        for (int j = 0; j < 4; j++) begin
            q = alignment[1:0] + 2'(j);
            for (int k = 0; k < 3; k++) begin
                bits[8*k + 2*j]     = first[4*k + 32'(q)];
                bits[8*k + 2*j + 1] = second[4*k + 32'(q)];
            end
        end
        return bits;
    endfunction

    // capture
    logic [11:0] a_q, b_q;
    always_ff @(posedge clk2g or negedge rst2_n)
        if (!rst2_n) begin
            a_q <= '0;
            b_q <= '0;
        end else begin
            a_q <= da;
            b_q <= db;
        end

    // two cycles to one word, older half low
    logic [23:0] current, older;
    logic [47:0] pair;
    assign current = order_bits(a_q, b_q, align);

    always_ff @(posedge clk2g or negedge rst2_n)
        if (!rst2_n) begin
            older <= '0;
            pair  <= '0;
        end else if (!clk1g) begin
            older <= current;
        end else begin
            for (int k = 0; k < 3; k++)
                pair[16*k +: 16] <= {current[8*k +: 8], older[8*k +: 8]};
        end

    // clk1g side
    always_ff @(posedge clk1g or negedge rst1_n)
        if (!rst1_n) begin
            low_word <= '0;
            mid_word <= '0;
            up_word  <= '0;
        end else begin
            low_word <= pair[15:0];
            mid_word <= pair[31:16];
            up_word  <= pair[47:32];
        end

    // count of slicers reading 1, which also absorbs a single bubble
    always_comb
        for (int i = 0; i < 16; i++)
            sym_word[2*i +: 2] = {1'b0, low_word[i]} + {1'b0, mid_word[i]} + {1'b0, up_word[i]};

    // alignment slip
    always_ff @(posedge clk1g or negedge rst1_n)
        if (!rst1_n)     align <= '0;
        else if (slip)   align <= align + 3'd1;

endmodule

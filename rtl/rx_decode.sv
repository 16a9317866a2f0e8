// Bank interleave, thermometer decode and 2:1 word assembly.
// Each clk2g cycle both banks deliver four symbols, which we put in time order for one of eight
// alignments (bank order and word phase), and a slip request moves to the next alignment. Two
// clk2g cycles make one word: the older half is held for one cycle, and the word registers take
// both halves on the enable. Only the word_ registers run at 1 GHz.
module rx_decode (
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [11:0] da,
    input  logic [11:0] db,
    input  logic        slip,
    output logic [2:0]  align,
    output logic        b_first,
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
    always_ff @(posedge clk2g or negedge rst_n)
        if (!rst_n) begin
            a_q <= '0;
            b_q <= '0;
        end else begin
            a_q <= da;
            b_q <= db;
        end

    // older half, then the word, older half low
    logic [23:0] current, older;
    logic [15:0] word_low, word_mid, word_up;
    logic [2:0] word_align;
    assign current = order_bits(a_q, b_q, word_align);

    always_ff @(posedge clk2g or negedge rst_n)
        if (!rst_n) older <= '0;
        else        older <= current;

    always_ff @(posedge clk2g or negedge rst_n)
        if (!rst_n) begin
            word_low <= '0;
            word_mid <= '0;
            word_up  <= '0;
        end else if (enable) begin
            word_low <= {current[7:0], older[7:0]};
            word_mid <= {current[15:8], older[15:8]};
            word_up  <= {current[23:16], older[23:16]};
        end

    assign low_word = word_low;
    assign mid_word = word_mid;
    assign up_word  = word_up;

    // count of slicers reading 1, which also absorbs a single bubble
    always_comb
        for (int i = 0; i < 16; i++)
            sym_word[2*i +: 2] = {1'b0, low_word[i]} + {1'b0, mid_word[i]} + {1'b0, up_word[i]};

    // Alignment slip. The bank order is kept twice, because the copy for the loops would
    // otherwise load the select of the word order, which has only one clk2g period. The copy
    // is stored inverted so that synthesis does not merge it with the original.
    logic [2:0] align_next;
    logic word_a_first;
    assign align_next = word_align + 3'd1;

    always_ff @(posedge clk2g or negedge rst_n)
        if (!rst_n) begin
            word_align   <= '0;
            word_a_first <= 1'b1;
        end else if (enable && slip) begin
            word_align   <= align_next;
            word_a_first <= !align_next[2];
        end

    assign align = word_align;
    assign b_first = !word_a_first;

endmodule

// PRBS13Q generator and checker, 16 PAM4 symbols a 1 GHz cycle.
// Both use PRBS13 (x^13 + x^12 + x^2 + x + 1), two bits a symbol with the first as MSB, Gray coded.
// The checker hunts on the middle slicers' bits alone, because the MSB stream is itself a PRBS13.
// After a run of clean words it seeds the full state from the MSB state and then runs free, so an
// error on the line is counted once.
module prbs13q #(
    parameter logic [12:0] SEED = 13'h1fff,
    parameter int unsigned SYNC_WORDS = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [31:0] rx_word,
    input  logic [15:0] rx_msb,
    input  logic        hunt,
    input  logic        restart,
    input  logic        count_enable,
    input  logic        count_clear,
    output logic [31:0] gen_word,
    output logic        locked,
    output logic [31:0] pred_word,
    output logic [4:0]  sym_errors,
    output logic [31:0] err_count
);

    // MSB state to full state, rows printed by rtl/prbs13q_seed.py
    function automatic logic [12:0] seed_row(input int unsigned row);
        case (row)
            0 : return 13'h1432;
            1 : return 13'h0001;
            2 : return 13'h1863;
            3 : return 13'h0002;
            4 : return 13'h00c1;
            5 : return 13'h0004;
            6 : return 13'h0182;
            7 : return 13'h0008;
            8 : return 13'h0304;
            9 : return 13'h0010;
            10: return 13'h0608;
            11: return 13'h0020;
            12: return 13'h0c10;
            default: return 13'h0000;
        endcase
    endfunction

    function automatic logic feedback(input logic [1:0] oldest, input logic [1:0] newest);
        return ^{oldest, newest};
    endfunction

    // one word of symbols, next state in [44:32]
    function automatic logic [44:0] symbols(input logic [12:0] start);
        logic [12:0] state;
        logic [31:0] word;
        logic msb, lsb;
        state = start;
        word = '0;
        for (int i = 0; i < 16; i++) begin
            msb = feedback(state[12:11], state[1:0]);
            state = {state[11:0], msb};
            lsb = feedback(state[12:11], state[1:0]);
            state = {state[11:0], lsb};
            word[2*i +: 2] = {msb, msb ^ lsb};
        end
        return {state, word};
    endfunction

    // misses of the received MSBs, next state in [28:16]
    function automatic logic [28:0] hunt_word(input logic [12:0] start, input logic [15:0] bits);
        logic [12:0] state;
        logic [15:0] miss;
        state = start;
        for (int i = 0; i < 16; i++) begin
            miss[i] = feedback(state[12:11], state[1:0]) ^ bits[i];
            state = {state[11:0], bits[i]};
        end
        return {state, miss};
    endfunction

    function automatic logic [12:0] seed(input logic [12:0] msb);
        logic [12:0] full;
        for (int r = 0; r < 13; r++)
            full[r] = ^(msb & seed_row(r));
        return full;
    endfunction

    function automatic logic [15:0] misses(input logic [31:0] received, input logic [31:0] predicted);
        logic [15:0] miss;
        for (int i = 0; i < 16; i++)
            miss[i] = received[2*i +: 2] != predicted[2*i +: 2];
        return miss;
    endfunction

    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [4:0] count;
        count = '0;
        for (int i = 0; i < 16; i++)
            count = count + {4'd0, bits[i]};
        return count;
    endfunction

    // generator
    logic [12:0] gen_state;
    logic [44:0] gen_next;
    assign gen_next = symbols(gen_state);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            gen_state <= SEED;
            gen_word  <= '0;
        end else if (enable) begin
            gen_state <= gen_next[44:32];
            gen_word  <= gen_next[31:0];
        end

    // MSB hunt, state loaded from the received bits
    logic [12:0] msb_state, msb_next, seed_state;
    logic [15:0] msb_miss;
    assign {msb_next, msb_miss} = hunt_word(msb_state, rx_msb);
    assign seed_state = seed(msb_next);

    // prediction once locked
    logic [12:0] full_state;
    logic [44:0] full_next;
    logic [15:0] sym_miss;
    assign full_next = symbols(full_state);
    assign pred_word = full_next[31:0];

    assign sym_miss = locked ? misses(rx_word, pred_word) : '0;

    assign sym_errors = ones(sym_miss);

    // lock
    localparam int unsigned CLEAN_WIDTH = $clog2(SYNC_WORDS + 1);
    logic [CLEAN_WIDTH-1:0] clean_words;
    logic word_clean, lock_now;

    assign word_clean = msb_miss == '0;
    assign lock_now = hunt && !locked && word_clean && msb_next != '0
                      && clean_words == CLEAN_WIDTH'(SYNC_WORDS - 1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            msb_state   <= '0;
            clean_words <= '0;
            locked      <= 1'b0;
            full_state  <= '0;
        end else if (enable) begin
            msb_state <= msb_next;
            if (restart) begin
                locked      <= 1'b0;
                clean_words <= '0;
            end else if (lock_now) begin
                locked     <= 1'b1;
                full_state <= seed_state;
            end else if (locked) begin
                full_state <= full_next[44:32];
            end else if (hunt) begin
                clean_words <= word_clean ? clean_words + 1'b1 : '0;
            end
        end

    // error counter, saturating
    logic [32:0] err_sum;
    assign err_sum = {1'b0, err_count} + {28'd0, sym_errors};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            err_count <= '0;
        else if (enable && (count_clear || restart))
            err_count <= '0;
        else if (enable && locked && count_enable)
            err_count <= err_sum[32] ? '1 : err_sum[31:0];

endmodule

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

    // Every bit of a word of symbols, and of the state after it, is the parity of some bits of
    // the state before it. We find those masks at elaboration by running the register on masks,
    // so that each bit is a shallow XOR tree rather than 32 steps of the recurrence.
    function automatic logic [45*13-1:0] word_masks();
        logic [12:0] state [13];
        logic [12:0] msb, lsb;
        logic [45*13-1:0] masks;
        for (int j = 0; j < 13; j++) state[j] = 13'd1 << j;
        for (int i = 0; i < 16; i++) begin
            msb = state[12] ^ state[11] ^ state[1] ^ state[0];
            for (int j = 12; j > 0; j--) state[j] = state[j - 1];
            state[0] = msb;
            lsb = state[12] ^ state[11] ^ state[1] ^ state[0];
            for (int j = 12; j > 0; j--) state[j] = state[j - 1];
            state[0] = lsb;
            masks[13*(2*i + 1) +: 13] = msb;
            masks[13*2*i +: 13] = msb ^ lsb;
        end
        for (int j = 0; j < 13; j++) masks[13*(32 + j) +: 13] = state[j];
        return masks;
    endfunction

    localparam logic [45*13-1:0] WORD_MASKS = word_masks();

    // one word of symbols, next state in [44:32]
    function automatic logic [44:0] symbols(input logic [12:0] start);
        logic [44:0] next;
        for (int b = 0; b < 45; b++)
            next[b] = ^(start & WORD_MASKS[13*b +: 13]);
        return next;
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

    // count of ones as a tree
    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [1:0] pairs [8];
        logic [2:0] quads [4];
        logic [3:0] octets [2];
        for (int i = 0; i < 8; i++) pairs[i] = {1'b0, bits[2*i]} + {1'b0, bits[2*i + 1]};
        for (int i = 0; i < 4; i++) quads[i] = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i + 1]};
        for (int i = 0; i < 2; i++) octets[i] = {1'b0, quads[2*i]} + {1'b0, quads[2*i + 1]};
        return {1'b0, octets[0]} + {1'b0, octets[1]};
    endfunction

    // Next state of every register below is kept as its own net so that synthesis puts the
    // enable last, right before each register, and keeps it off the two-cycle logic.

    // generator
    logic [12:0] gen_state;
    (* keep *) logic [44:0] gen_next;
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
    logic [12:0] full_advanced;
    logic [15:0] sym_miss;
    assign full_next = symbols(full_state);
    assign pred_word = full_next[31:0];
    assign full_advanced = full_next[44:32];

    assign sym_miss = locked ? misses(rx_word, pred_word) : '0;

    // misses of each word and their count, registered before the counters
    logic [15:0] word_misses;
    (* keep *) logic [15:0] word_misses_next;
    (* keep *) logic [4:0] sym_errors_next;
    assign word_misses_next = sym_miss;
    assign sym_errors_next = ones(word_misses);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            word_misses <= '0;
            sym_errors  <= '0;
        end else if (enable) begin
            word_misses <= word_misses_next;
            sym_errors  <= sym_errors_next;
        end

    // lock
    localparam int unsigned CLEAN_WIDTH = $clog2(SYNC_WORDS + 1);
    logic [CLEAN_WIDTH-1:0] clean_words;
    logic word_clean, lock_now;

    assign word_clean = msb_miss == '0;
    assign lock_now = hunt && !locked && word_clean && msb_next != '0
                      && clean_words == CLEAN_WIDTH'(SYNC_WORDS - 1);

    (* keep *) logic [CLEAN_WIDTH-1:0] clean_words_next;
    (* keep *) logic [12:0] full_state_next;
    (* keep *) logic locked_next;

    always_comb begin
        clean_words_next = clean_words;
        full_state_next  = full_state;
        locked_next      = locked;
        if (restart) begin
            locked_next      = 1'b0;
            clean_words_next = '0;
        end else if (lock_now) begin
            locked_next     = 1'b1;
            full_state_next = seed_state;
        end else if (locked) begin
            full_state_next = full_advanced;
        end else if (hunt) begin
            clean_words_next = word_clean ? clean_words + 1'b1 : '0;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            msb_state   <= '0;
            clean_words <= '0;
            locked      <= 1'b0;
            full_state  <= '0;
        end else if (enable) begin
            msb_state   <= msb_next;
            clean_words <= clean_words_next;
            locked      <= locked_next;
            full_state  <= full_state_next;
        end

    // Error counter, saturating. The carry from the low half reaches the high half a cycle
    // later, so a read in that cycle sees the low half wrapped and the high half not yet counted.
    logic [15:0] count_low, count_high;
    logic [15:0] low_sum;
    logic low_carry, carry, saturated;
    assign {low_carry, low_sum} = {1'b0, count_low} + {12'd0, sym_errors};

    (* keep *) logic [15:0] count_low_next, count_high_next;
    (* keep *) logic carry_next, saturated_next;

    always_comb begin
        count_low_next  = count_low;
        count_high_next = count_high;
        carry_next      = 1'b0;
        saturated_next  = saturated;
        if (count_clear || restart) begin
            count_low_next  = '0;
            count_high_next = '0;
            saturated_next  = 1'b0;
        end else begin
            if (locked && count_enable) begin
                count_low_next = low_sum;
                carry_next     = low_carry;
            end
            if (carry) begin
                if (count_high == '1) saturated_next = 1'b1;
                else                  count_high_next = count_high + 16'd1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count_low  <= '0;
            count_high <= '0;
            carry      <= 1'b0;
            saturated  <= 1'b0;
        end else if (enable) begin
            count_low  <= count_low_next;
            count_high <= count_high_next;
            carry      <= carry_next;
            saturated  <= saturated_next;
        end

    assign err_count = saturated ? '1 : {count_high, count_low};

endmodule

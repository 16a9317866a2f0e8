// Testbench for prbs13q: generator streams, checker lock, injected errors.
`timescale 1ns/1ps
module tb_prbs13q;

    logic clk = 1'b0, clk1g = 1'b0, enable;
    logic rst_n = 1'b0;
    logic [31:0] rx_word = '0;
    logic [15:0] rx_msb = '0;
    logic hunt = 1'b0, restart = 1'b0, count_clear = 1'b0, count_enable = 1'b1;
    logic [31:0] gen_word, pred_word, err_count;
    logic locked;
    logic [4:0] sym_errors;

    prbs13q dut (.*);

    // clk2g with the 1 GHz enable, and the 1 GHz reference of the stimulus
    always #0.25 clk = ~clk;
    always @(posedge clk) clk1g <= ~clk1g;
    assign enable = !clk1g;

    `include "tb_common.svh"

    // source of the checker input
    typedef enum {FROM_GEN, FROM_RANDOM, FROM_ZERO} source_t;
    source_t source = FROM_GEN;
    int flip_symbol = -1;

    function automatic logic [15:0] msbs(input logic [31:0] word);
        logic [15:0] bits;
        for (int i = 0; i < 16; i++) bits[i] = word[2*i + 1];
        return bits;
    endfunction

    always @(posedge clk) if (enable) begin
        logic [31:0] word;
        case (source)
            FROM_GEN:    word = gen_word;
            FROM_RANDOM: word = $urandom;
            default:     word = '0;
        endcase
        if (flip_symbol >= 0) begin
            word[2*flip_symbol +: 2] = word[2*flip_symbol +: 2] ^ 2'b01;
            flip_symbol = -1;
        end
        rx_word <= word;
        rx_msb  <= msbs(word);
    end

    // generator streams
    int msb_bits[$], all_bits[$];
    bit msb_ok, all_ok;
    int first_repeat;
    logic [31:0] first_word;

    initial begin
        int seed_words;
        repeat (3) @(posedge clk1g);
        rst_n = 1'b1;
        @(posedge clk1g);
        #0.1;
        first_word = gen_word;
        first_repeat = 0;
        for (int w = 0; w < 1100; w++) begin
            for (int i = 0; i < 16; i++) begin
                logic [1:0] symbol;
                symbol = gen_word[2*i +: 2];
                msb_bits.push_back(symbol[1]);
                all_bits.push_back(symbol[1]);
                all_bits.push_back(symbol[1] ^ symbol[0]);
            end
            @(posedge clk1g);
            #0.1;
        end
        msb_ok = 1;
        all_ok = 1;
        for (int n = 13; n < msb_bits.size(); n++)
            if (msb_bits[n] != (msb_bits[n-13] ^ msb_bits[n-12] ^ msb_bits[n-2] ^ msb_bits[n-1]))
                msb_ok = 0;
        for (int n = 13; n < all_bits.size(); n++)
            if (all_bits[n] != (all_bits[n-13] ^ all_bits[n-12] ^ all_bits[n-2] ^ all_bits[n-1]))
                all_ok = 0;
        check("MSB stream is a PRBS13", msb_ok);
        check("bit stream is a PRBS13", all_ok);

        // period of the symbol pattern is 8191 symbols
        begin
            bit period_ok;
            period_ok = 1;
            for (int n = 0; n + 8191 < msb_bits.size(); n++)
                if (msb_bits[n] != msb_bits[n + 8191]) period_ok = 0;
            for (int p = 1; p < 8191; p += 1) begin
                bit same;
                same = 1;
                for (int n = 0; n < 64 && same; n++)
                    if (all_bits[2*n] != all_bits[2*(n + p)] || all_bits[2*n+1] != all_bits[2*(n + p)+1])
                        same = 0;
                if (same) period_ok = 0;
            end
            check("symbol pattern repeats after exactly 8191 symbols", period_ok);
        end

        // lock on the generator
        hunt = 1'b1;
        seed_words = 0;
        while (!locked && seed_words < 100) begin
            @(posedge clk1g);
            seed_words++;
        end
        check("checker locks on the generator", locked);
        repeat (2) @(posedge clk1g);
        #0.1;
        check("prediction equals the received word", pred_word == rx_word);
        repeat (200) @(posedge clk1g);
        check("no errors while locked", err_count == 0);

        // one injected symbol error, counted once
        @(negedge clk1g) flip_symbol = 5;
        repeat (20) @(posedge clk1g);
        check("one injected error counted once", err_count == 1);
        @(negedge clk1g) flip_symbol = 0;
        @(negedge clk1g) flip_symbol = 15;
        repeat (20) @(posedge clk1g);
        check("two more errors counted", err_count == 3);
        @(negedge clk1g) count_clear = 1'b1;
        @(negedge clk1g) count_clear = 1'b0;
        check("counter clears", err_count == 0);

        // no lock on random data or on zeros
        @(negedge clk1g) begin
            restart = 1'b1;
            source = FROM_RANDOM;
        end
        @(negedge clk1g) restart = 1'b0;
        repeat (2000) @(posedge clk1g);
        check("no lock on random words", !locked);
        source = FROM_ZERO;
        repeat (200) @(posedge clk1g);
        check("no lock on an all-zero stream", !locked);

        // lock again after the source returns
        source = FROM_GEN;
        repeat (40) @(posedge clk1g);
        check("locks again on the generator", locked);
        repeat (100) @(posedge clk1g);
        check("no errors after the second lock", err_count == 0);

        finish_bench("prbs13q");
    end

endmodule

// Testbench for rx_decode: every bank order and word phase is found by slipping, and decode is exact.
`timescale 1ps/1ps
module tb_rx_decode;

    logic clk2g = 1'b0, clk1g = 1'b0, enable;
    logic rst_n;
    logic [11:0] da = '0, db = '0;
    logic slip = 1'b0;
    logic [2:0] align;
    logic b_first;
    logic [31:0] sym_word;
    logic [15:0] low_word, mid_word, up_word;

    rx_decode dut (.*);

    always #250 clk2g = ~clk2g;
    always @(posedge clk2g) clk1g <= ~clk1g;
    assign enable = !clk1g;

    // checker behind the decoder
    logic hunt = 1'b0, restart = 1'b0;
    logic [31:0] gen_word, pred_word, err_count;
    logic locked;
    logic [4:0] sym_errors;
    prbs13q u_checker (
        .clk(clk2g), .rst_n, .enable, .rx_word(sym_word), .rx_msb(mid_word),
        .hunt, .restart, .count_enable(1'b1), .count_clear(1'b0),
        .gen_word, .locked, .pred_word, .sym_errors, .err_count
    );

    `include "tb_common.svh"

    // transmitted pattern, packed for the alignment under test
    logic [12:0] tx_state = 13'h1234;
    bit tx_b_first = 0;
    int word_phase = 0;
    bit fixed_word = 0;
    logic [2:0] fixed_thermo = 3'b000;

    function automatic logic [1:0] tx_symbol();
        logic msb, lsb;
        msb = tx_state[12] ^ tx_state[11] ^ tx_state[1] ^ tx_state[0];
        tx_state = {tx_state[11:0], msb};
        lsb = tx_state[12] ^ tx_state[11] ^ tx_state[1] ^ tx_state[0];
        tx_state = {tx_state[11:0], lsb};
        return {msb, msb ^ lsb};
    endfunction

    function automatic logic [2:0] thermometer(input logic [1:0] symbol);
        case (symbol)
            2'd0:    return 3'b000;
            2'd1:    return 3'b001;
            2'd2:    return 3'b011;
            default: return 3'b111;
        endcase
    endfunction

    always @(posedge clk2g) begin
        logic [11:0] bank [2];
        logic [2:0] thermo;
        int q, bank_index;
        for (int t = 0; t < 8; t++) begin
            thermo = fixed_word ? fixed_thermo : thermometer(tx_symbol());
            q = (word_phase + t / 2) % 4;
            bank_index = (t % 2) ^ int'(tx_b_first);
            for (int k = 0; k < 3; k++) bank[bank_index][4*k + q] = thermo[k];
        end
        da <= #50 bank[0];
        db <= #50 bank[1];
    end

    task automatic reset_all();
        #1 rst_n = 1'b0;
        repeat (4) @(posedge clk2g);
        #10 rst_n = 1'b1;
    endtask

    initial begin
        int slips;
        for (int alignment = 0; alignment < 8; alignment++) begin
            tx_b_first = alignment[2];
            word_phase = alignment % 4;
            reset_all();
            @(negedge clk1g) begin
                hunt = 1'b1;
                restart = 1'b1;
            end
            @(negedge clk1g) restart = 1'b0;
            slips = 0;
            while (!locked && slips < 16) begin
                repeat (40) @(negedge clk1g);
                if (!locked) begin
                    slip = 1'b1;
                    @(negedge clk1g) slip = 1'b0;
                    slips++;
                end
            end
            hunt = 1'b0;
            repeat (200) @(negedge clk1g);
            check($sformatf("alignment %0d found", alignment), locked && align == 3'(alignment));
            check($sformatf("alignment %0d decodes without errors", alignment), err_count == 0);
        end

        // thermometer decode, bubbles counted as ones
        fixed_word = 1;
        for (int code = 0; code < 8; code++) begin
            fixed_thermo = 3'(code);
            repeat (6) @(negedge clk1g);
            check($sformatf("thermometer %03b", code),
                  sym_word == {16{2'($countones(3'(code)))}});
        end

        finish_bench("rx_decode");
    end

endmodule

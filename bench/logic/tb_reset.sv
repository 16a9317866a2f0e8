// Reset test: rst_n asserted with clk2g running and random demux words; unknown output bits after release.
`timescale 1ps/1ps
module tb_reset;

    logic clk2g = 1'b0;
    logic rst_n;
    logic [11:0] da, db;
    logic reg_sel = 1'b0, reg_write = 1'b0;
    logic [5:0] reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic clk1g;
    logic [2:0] ctle_boost;
    logic [53:0] dac_code;
    logic cal_idle;
    logic [31:0] rx_word;
    logic rx_valid;
    logic train_done;
    logic [3:0] train_status;

    rx_logic dut (.*);

    always #250 clk2g = ~clk2g;

    int seed = 11;
    always @(posedge clk2g) begin
        da <= #60 12'($random(seed));
        db <= #60 12'($random(seed));
    end

    function automatic int unknown_bits(input logic [127:0] bits, input int width);
        int count;
        count = 0;
        for (int i = 0; i < width; i++)
            if (bits[i] === 1'bx || bits[i] === 1'bz) count++;
        return count;
    endfunction

    int unknowns;
    initial begin
        #1 rst_n = 1'b1;
        repeat (20) @(posedge clk2g);
        #130 rst_n = 1'b0;
        repeat (10) @(posedge clk2g);
        #170 rst_n = 1'b1;
        repeat (4) @(posedge clk1g);
        #100;
        unknowns = unknown_bits(128'(reg_rdata), 16) + unknown_bits(128'(clk1g), 1)
                 + unknown_bits(128'(ctle_boost), 3) + unknown_bits(128'(dac_code), 54)
                 + unknown_bits(128'(cal_idle), 1) + unknown_bits(128'(rx_word), 32)
                 + unknown_bits(128'(rx_valid), 1) + unknown_bits(128'(train_done), 1)
                 + unknown_bits(128'(train_status), 4);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    // clk1g must run after release
    initial begin
        #200000;
        $fatal(1, "reset test: clk1g did not run after reset release");
    end

endmodule

// Testbench for offset_cal on behavioural slicers with an idle input, noise and loop latency.
`timescale 1ps/1ps
module tb_offset_cal;

    logic clk = 1'b0, clk1g = 1'b0, enable;
    logic rst_n;
    logic start = 1'b0, run = 1'b0;
    logic [15:0] low_word = '0, mid_word = '0, up_word = '0;
    logic b_first = 1'b0;
    logic [53:0] codes;
    logic done;
    logic [5:0] saturated;

    offset_cal dut (.*);

    // clk2g with the 1 GHz enable, and the 1 GHz reference of the stimulus
    always #250 clk = ~clk;
    always @(posedge clk) clk1g <= ~clk1g;
    assign enable = !clk1g;

    `include "tb_common.svh"

    real offset_mv [6];
    real lsb_mv = 350.0 / 255.0;
    real noise_mv = 2.0;
    int noise_seed = 3;

    function automatic real trip_mv(input int s);
        return offset_mv[s] + $signed(codes[9*s +: 9]) * lsb_mv;
    endfunction

    // words three cycles behind the codes, as through the demux and decoder
    logic [47:0] delay [3];
    always @(posedge clk) if (enable) begin
        logic [47:0] bits;
        for (int i = 0; i < 16; i++) begin
            int bank;
            bank = (i % 2) ^ int'(b_first);
            for (int k = 0; k < 3; k++) begin
                real noise;
                noise = $dist_normal(noise_seed, 0, 1000) / 1000.0 * noise_mv;
                bits[16*k + i] = noise > trip_mv(3*bank + k);
            end
        end
        delay[0] <= bits;
        delay[1] <= delay[0];
        delay[2] <= delay[1];
        {up_word, mid_word, low_word} <= #100 delay[2];
    end

    int cycles;
    task automatic calibrate(input int cap);
        @(negedge clk1g) start = 1'b1;
        @(negedge clk1g) begin
            start = 1'b0;
            run = 1'b1;
        end
        cycles = 0;
        while (!done && saturated == '0 && cycles < cap) begin
            @(negedge clk1g);
            cycles++;
        end
        run = 1'b0;
    endtask

    initial begin
        real worst, error;
        #1 rst_n = 1'b0;
        #2000 rst_n = 1'b1;

        // offsets of both signs, both bank orders
        for (int order = 0; order < 2; order++) begin
            b_first = order[0];
            offset_mv[0] = -80.0; offset_mv[1] = 12.0;  offset_mv[2] = 0.0;
            offset_mv[3] = 45.0;  offset_mv[4] = -3.0;  offset_mv[5] = 150.0;
            calibrate(4096);
            worst = 0.0;
            for (int s = 0; s < 6; s++) begin
                error = trip_mv(s);
                if (error < 0) error = -error;
                if (error > worst) worst = error;
            end
            $display("  order %0d: done after %0d cycles, worst residual %.2f mV", order, cycles, worst);
            check($sformatf("order %0d: all slicers done", order), done && saturated == '0);
            check($sformatf("order %0d: residual within 2 LSB", order), worst <= 2.0 * lsb_mv);
            check($sformatf("order %0d: code sign follows the offset", order),
                  codes[8] == 1'b0 && codes[9*5 + 8] == 1'b1);
        end

        // offsets past full scale, one of each sign
        offset_mv[1] = 400.0;
        offset_mv[3] = -400.0;
        calibrate(4096);
        $display("  past full scale: saturated %06b after %0d cycles", saturated, cycles);
        check("past full scale reported on its slicers only", saturated == 6'b001010);
        check("saturation reported well within the time-out", cycles < 1024);

        finish_bench("offset_cal");
    end

endmodule

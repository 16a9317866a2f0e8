// Testbench for thr_adapt on behavioural slicers with the pattern known, noise and loop latency.
`timescale 1ps/1ps
module tb_thr_adapt;

    logic clk = 1'b0, clk1g = 1'b0, enable;
    logic rst_n;
    logic load = 1'b0, start = 1'b0;
    logic [53:0] offsets = '0;
    logic [15:0] low_word = '0, mid_word = '0, up_word = '0;
    logic b_first = 1'b1;
    logic [31:0] pred_word = '0;
    logic [53:0] codes;
    logic done, saturated;
    logic [2:0] slicer;

    thr_adapt dut (.*);

    // clk2g with the 1 GHz enable, and the 1 GHz reference of the stimulus
    always #250 clk = ~clk;
    always @(posedge clk) clk1g <= ~clk1g;
    assign enable = !clk1g;

    `include "tb_common.svh"

    real offset_mv [6];
    real lsb_mv = 350.0 / 255.0;
    real noise_mv = 2.0;
    real outer_mv = 200.0, inner_mv = 66.7;
    int seed = 5;

    function automatic real level_mv(input logic [1:0] symbol);
        case (symbol)
            2'd0:    return -outer_mv;
            2'd1:    return -inner_mv;
            2'd2:    return inner_mv;
            default: return outer_mv;
        endcase
    endfunction

    function automatic real trip_mv(input int s);
        return offset_mv[s] + $signed(codes[9*s +: 9]) * lsb_mv;
    endfunction

    // random symbols; decisions reach thr_adapt three cycles later with their prediction
    logic [31:0] symbols [4];
    logic [47:0] delay [3];
    always @(posedge clk) if (enable) begin
        logic [47:0] bits;
        logic [31:0] word;
        word = $random(seed);
        for (int i = 0; i < 16; i++) begin
            int bank;
            bank = (i % 2) ^ int'(b_first);
            for (int k = 0; k < 3; k++) begin
                real noise;
                noise = $dist_normal(seed, 0, 1000) / 1000.0 * noise_mv;
                bits[16*k + i] = level_mv(word[2*i +: 2]) + noise > trip_mv(3*bank + k);
            end
        end
        symbols[0] <= word;
        symbols[1] <= symbols[0];
        symbols[2] <= symbols[1];
        delay[0] <= bits;
        delay[1] <= delay[0];
        delay[2] <= delay[1];
        {up_word, mid_word, low_word} <= #100 delay[2];
        pred_word <= #100 symbols[2];
    end

    // codes as a perfect calibration would leave them
    task automatic load_offsets();
        for (int s = 0; s < 6; s++)
            offsets[9*s +: 9] = 9'($rtoi(-offset_mv[s] / lsb_mv));
        @(negedge clk1g) load = 1'b1;
        @(negedge clk1g) load = 1'b0;
    endtask

    int cycles;
    task automatic track(input int cap);
        @(negedge clk1g) start = 1'b1;
        @(negedge clk1g) start = 1'b0;
        cycles = 0;
        while (!done && !saturated && cycles < cap) begin
            @(negedge clk1g);
            cycles++;
        end
    endtask

    initial begin
        real worst, error, expected [3];
        #1 rst_n = 1'b0;
        #2000 rst_n = 1'b1;
        expected[0] = -(outer_mv + inner_mv) / 2.0;
        expected[1] = 0.0;
        expected[2] = (outer_mv + inner_mv) / 2.0;

        // offsets taken out by calibration, then a middle offset left in (calibrated on data)
        for (int round = 0; round < 2; round++) begin
            offset_mv[0] = -30.0; offset_mv[1] = 20.0; offset_mv[2] = 60.0;
            offset_mv[3] = 10.0;  offset_mv[4] = -5.0; offset_mv[5] = -70.0;
            load_offsets();
            if (round == 1) begin
                offset_mv[1] = 48.0;
                offset_mv[4] = -33.0;
            end
            track(16384);
            worst = 0.0;
            for (int s = 0; s < 6; s++) begin
                error = trip_mv(s) - expected[s % 3];
                if (error < 0) error = -error;
                if (error > worst) worst = error;
            end
            $display("  round %0d: done after %0d cycles, worst trip error %.2f mV", round, cycles, worst);
            check($sformatf("round %0d: done", round), done && !saturated);
            check($sformatf("round %0d: trips within 2 LSB of the level midpoints", round),
                  worst <= 2.0 * lsb_mv);
        end

        // the +3 level out of reach of slicer 5 names slicer 5
        offset_mv[5] = -120.0;
        load_offsets();
        offset_mv[5] = -150.0;
        track(16384);
        $display("  out of range: saturated %0d on slicer %0d after %0d cycles", saturated, slicer, cycles);
        check("out-of-range level names its slicer", saturated && slicer == 3'd5);

        // a level below -255 codes on slicer 0
        offset_mv[5] = 0.0;
        offset_mv[0] = 160.0;
        load_offsets();
        offset_mv[0] = 200.0;
        track(16384);
        check("negative full scale names slicer 0", saturated && slicer == 3'd0);

        finish_bench("thr_adapt");
    end

endmodule

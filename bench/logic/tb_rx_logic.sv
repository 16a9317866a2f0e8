// Testbench for rx_logic on behavioural slicers: whole training, failure codes, registers.
`timescale 1ps/1ps
module tb_rx_logic;

    logic clk2g = 1'b0;
    logic rst_n;
    logic [11:0] da = '0, db = '0;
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

    `include "tb_common.svh"

    // behavioural line and slicers
    real offset_mv [6];
    real nominal_lsb_mv = 350.0 / 255.0;
    real lsb_mv = 350.0 / 255.0;
    real noise_mv = 2.0;
    bit honour_idle = 1;
    bit line_on = 1;
    bit b_first = 1;
    int word_phase = 1;
    int noise_seed = 7;
    logic [12:0] tx_state = 13'h0b5d;

    function automatic real level_mv(input logic [1:0] symbol);
        case (symbol)
            2'd0:    return -200.0;
            2'd1:    return -66.7;
            2'd2:    return 66.7;
            default: return 200.0;
        endcase
    endfunction

    function automatic real code_mv(input logic [8:0] code);
        real magnitude;
        magnitude = code[7:0] * lsb_mv;
        return code[8] ? -magnitude : magnitude;
    endfunction

    function automatic real trip_mv(input int s);
        return offset_mv[s] + code_mv(dac_code[9*s +: 9]);
    endfunction

    function automatic logic [1:0] tx_symbol();
        logic msb, lsb;
        msb = tx_state[12] ^ tx_state[11] ^ tx_state[1] ^ tx_state[0];
        tx_state = {tx_state[11:0], msb};
        lsb = tx_state[12] ^ tx_state[11] ^ tx_state[1] ^ tx_state[0];
        tx_state = {tx_state[11:0], lsb};
        return {msb, msb ^ lsb};
    endfunction

    // eight symbols a clk2g cycle, packed as the demux delivers them
    always @(posedge clk2g) begin
        logic [11:0] bank [2];
        real input_mv;
        int q, bank_index;
        bank[0] = '0;
        bank[1] = '0;
        for (int t = 0; t < 8; t++) begin
            logic [1:0] symbol;
            symbol = tx_symbol();
            input_mv = (!line_on || (honour_idle && cal_idle)) ? 0.0 : level_mv(symbol);
            q = (word_phase + t / 2) % 4;
            bank_index = (t % 2) ^ int'(b_first);
            for (int k = 0; k < 3; k++) begin
                real noise;
                noise = $dist_normal(noise_seed, 0, 1000) / 1000.0 * noise_mv;
                bank[bank_index][4*k + q] = input_mv + noise > trip_mv(3*bank_index + k);
            end
        end
        da <= #50 bank[0];
        db <= #50 bank[1];
    end

    // The enable must be high on exactly the clk2g edges where clk1g rises, and the sequencer's
    // timer, which counts every 1 GHz cycle, must change on no other edge.
    int enable_edges = 0, enable_misses = 0, enabled_loads = 0, stray_loads = 0;
    always @(posedge clk2g) begin
        logic enabled, running;
        logic [5:0] enables;
        logic [15:0] timer;
        enables = dut.enable;
        enabled = dut.enable[5];
        running = dut.reset_n;
        timer = dut.u_seq.timer;
        if (running === 1'b1) begin
            enable_edges++;
            if (enables !== {6{!clk1g}}) enable_misses++;
        end
        #1;
        if (running === 1'b1 && dut.u_seq.timer !== timer) begin
            if (enabled) enabled_loads++;
            else         stray_loads++;
        end
    end

    // clk1g period while out of reset
    int clk1g_periods = 0, clk1g_misses = 0;
    realtime clk1g_rise = 0;
    always @(posedge clk1g) begin
        if (clk1g_rise > 0) begin
            clk1g_periods++;
            if ($realtime - clk1g_rise != 1000) clk1g_misses++;
        end
        clk1g_rise = $realtime;
    end
    always @(negedge rst_n) clk1g_rise = 0;

    // register access on clk1g
    task automatic reg_write_word(input logic [5:0] address, input logic [15:0] data);
        @(negedge clk1g);
        reg_sel = 1'b1;
        reg_write = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge clk1g);
        reg_sel = 1'b0;
        reg_write = 1'b0;
    endtask

    task automatic reg_read_word(input logic [5:0] address, output logic [15:0] data);
        @(negedge clk1g);
        reg_sel = 1'b1;
        reg_write = 1'b0;
        reg_addr = address;
        @(negedge clk1g);
        reg_sel = 1'b0;
        data = reg_rdata;
    endtask

    // clk1g cycles until training ends, outputs read just after the edge
    int cycles;
    task automatic count_cycles(input int cap);
        cycles = 0;
        while (!train_done && cycles < cap) begin
            @(posedge clk1g);
            #1 cycles++;
        end
    endtask

    // one training from reset, cycles counted from reset release
    task automatic train(input int cap);
        #1 rst_n = 1'b0;
        repeat (8) @(posedge clk2g);
        #10 rst_n = 1'b1;
        count_cycles(cap);
    endtask

    // training started again through the control register
    task automatic retrain(input logic [15:0] control);
        reg_write_word(6'h00, control);
        repeat (4) @(posedge clk1g);
        count_cycles(50000);
    endtask

    task automatic set_offsets(input real o0, input real o1, input real o2,
                               input real o3, input real o4, input real o5);
        offset_mv[0] = o0; offset_mv[1] = o1; offset_mv[2] = o2;
        offset_mv[3] = o3; offset_mv[4] = o4; offset_mv[5] = o5;
    endtask

    // trained trip points against the midpoints of the levels
    task automatic check_trips(input string name, input real tolerance);
        real expected [3];
        real error, worst;
        expected[0] = -133.35;
        expected[1] = 0.0;
        expected[2] = 133.35;
        worst = 0.0;
        for (int s = 0; s < 6; s++) begin
            error = trip_mv(s) - expected[s % 3];
            if (error < 0) error = -error;
            if (error > worst) worst = error;
        end
        $display("  %s: %0d cycles, status %0d, worst trip error %.2f mV", name, cycles,
                 train_status, worst);
        check({name, ": passed"}, train_done && train_status == 4'd1);
        check({name, ": trip points"}, worst <= tolerance);
        check({name, ": rx_valid"}, rx_valid);
    endtask

    initial begin
        logic [15:0] value;

        // nominal, offsets of both signs
        set_offsets(-40.0, 25.0, 35.0, 18.0, -30.0, -45.0);
        train(50000);
        check_trips("nominal", 3.0 * lsb_mv + 1.0);
        reg_read_word(6'h06, value);
        check("cycle register matches the count", value >= cycles - 4 && value <= cycles);
        reg_read_word(6'h01, value);
        check("status register", value[3:0] == 4'd1 && value[4] && value[5] && value[6]);
        check("alignment found", value[9:7] == {b_first, 2'(word_phase)});
        reg_read_word(6'h04, value);
        check("no symbol errors counted after training", value == 16'd0);

        // DAC scales 0.7 and 1.4, other alignments
        lsb_mv = 0.7 * nominal_lsb_mv;
        b_first = 0;
        word_phase = 3;
        set_offsets(10.0, -20.0, 0.0, 5.0, 12.0, -8.0);
        train(50000);
        check_trips("DAC scale 0.7", 3.0 * lsb_mv + 1.0);

        lsb_mv = 1.4 * nominal_lsb_mv;
        b_first = 1;
        word_phase = 0;
        train(50000);
        check_trips("DAC scale 1.4", 3.0 * lsb_mv + 1.0);

        // four sigma of offset, each sign where it costs the most range
        lsb_mv = nominal_lsb_mv;
        set_offsets(100.0, 100.0, -100.0, 100.0, -100.0, -100.0);
        train(50000);
        check_trips("offsets of 100 mV", 3.0 * lsb_mv + 1.0);

        // data on the line through calibration, middle slicer 28 mV off
        lsb_mv = nominal_lsb_mv;
        honour_idle = 0;
        set_offsets(0.0, 28.0, 0.0, 0.0, -28.0, 0.0);
        train(50000);
        check_trips("data present, middle 28 mV off", 3.0 * lsb_mv + 1.0);
        honour_idle = 1;

        // offset past full scale in calibration names slicer 4
        set_offsets(0.0, 0.0, 0.0, 0.0, 400.0, 0.0);
        train(50000);
        $display("  calibration saturation: %0d cycles, status %0d", cycles, train_status);
        check("calibration saturation on slicer 4", train_done && train_status == 4'd14);
        check("rx_valid low after calibration saturation", !rx_valid);
        reg_read_word(6'h01, value);
        check("saturation reported in the calibration step", value[12:10] == 3'd1);

        // upper level out of range in tracking names slicer 2
        lsb_mv = 0.7 * nominal_lsb_mv;
        set_offsets(0.0, 0.0, -50.0, 0.0, 0.0, 0.0);
        train(50000);
        $display("  tracking saturation: %0d cycles, status %0d", cycles, train_status);
        check("tracking saturation on slicer 2", train_done && train_status == 4'd12);
        check("rx_valid low after tracking saturation", !rx_valid);
        reg_read_word(6'h01, value);
        check("saturation reported in the tracking step", value[12:10] == 3'd3);
        lsb_mv = nominal_lsb_mv;

        // a noisy line fails the whole-symbol check
        noise_mv = 20.0;
        train(50000);
        reg_read_word(6'h04, value);
        $display("  20 mV rms noise: %0d cycles, status %0d, %0d symbol errors counted", cycles,
                 train_status, value);
        check("noisy line fails the symbol check", train_done && train_status == 4'd5 && value > 0);
        check("rx_valid low after a failed symbol check", !rx_valid);
        noise_mv = 2.0;

        // no data: synchronisation times out
        set_offsets(0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
        line_on = 0;
        train(50000);
        $display("  no data: %0d cycles, status %0d", cycles, train_status);
        check("no data ends in a sync time-out", train_done && train_status == 4'd3);
        check("rx_valid low without lock", !rx_valid);
        line_on = 1;

        // registers: boost, overrides, restart, loopback
        reg_write_word(6'h02, 16'h0005);
        check("boost register drives ctle_boost", ctle_boost == 3'd5);
        reg_write_word(6'h09, 16'h0123);
        reg_write_word(6'h03, 16'h0002);
        @(negedge clk1g);
        check("override drives slicer 1 a cycle after the write", dac_code[17:9] == 9'h123);
        reg_read_word(6'h11, value);
        check("code read back", value == 16'h0123);
        reg_write_word(6'h03, 16'h0000);
        retrain(16'h0001);
        check("restart trains again", train_done && train_status == 4'd1);
        reg_write_word(6'h00, 16'h0002);
        retrain(16'h0003);
        check("loopback passes with rx_valid low", train_done && train_status == 4'd1 && !rx_valid);

        // forced time-outs through the registers
        reg_write_word(6'h22, 16'd100);
        retrain(16'h0001);
        $display("  tracking time-out of 100 cycles: %0d cycles, status %0d", cycles, train_status);
        check("forced tracking time-out", train_done && train_status == 4'd4);
        check("rx_valid low after a tracking time-out", !rx_valid);
        reg_write_word(6'h22, 16'd16384);
        reg_write_word(6'h20, 16'd50);
        retrain(16'h0001);
        $display("  calibration time-out of 50 cycles: %0d cycles, status %0d", cycles, train_status);
        check("forced calibration time-out", train_done && train_status == 4'd2);
        check("rx_valid low after a calibration time-out", !rx_valid);

        // one clock
        $display("  enable: %0d edges checked, %0d 1 GHz loads, %0d clk1g periods", enable_edges,
                 enabled_loads, clk1g_periods);
        check("enable high exactly where clk1g rises", enable_misses == 0 && enable_edges > 10000);
        check("1 GHz registers load only on the enable", stray_loads == 0 && enabled_loads > 10000);
        check("clk1g runs at 1000 ps after reset", clk1g_misses == 0 && clk1g_periods > 10000);

        finish_bench("rx_logic");
    end

endmodule

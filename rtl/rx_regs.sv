// Register block at 1 GHz: control, status, boost, code overrides, read-back and time-outs.
// The DAC codes leave from registers here, in sign and magnitude, one cycle after the loops write them.
module rx_regs #(
    parameter logic [2:0] BOOST_RESET = 3'd2,
    parameter logic [15:0] CAL_TIMEOUT_RESET = 16'd4096,
    parameter logic [15:0] SYNC_TIMEOUT_RESET = 16'd2048,
    parameter logic [15:0] TRACK_TIMEOUT_RESET = 16'd16384,
    parameter logic [15:0] CHECK_WORDS_RESET = 16'd512,
    parameter logic [15:0] CHECK_LIMIT_RESET = 16'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        reg_sel,
    input  logic        reg_write,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        restart,
    output logic        loopback,
    output logic        count_clear,
    output logic [2:0]  boost,
    output logic [15:0] cal_timeout,
    output logic [15:0] sync_timeout,
    output logic [15:0] track_timeout,
    output logic [15:0] check_words,
    output logic [15:0] check_limit,
    output logic [53:0] dac_code,

    input  logic [3:0]  train_status,
    input  logic        train_done,
    input  logic        locked,
    input  logic        rx_valid,
    input  logic [2:0]  align,
    input  logic [2:0]  step,
    input  logic [53:0] trained_codes,
    input  logic [53:0] offset_codes,
    input  logic [31:0] err_count,
    input  logic [15:0] train_cycles
);

    localparam logic [5:0] A_CONTROL     = 6'h00;
    localparam logic [5:0] A_STATUS      = 6'h01;
    localparam logic [5:0] A_BOOST       = 6'h02;
    localparam logic [5:0] A_OVERRIDE    = 6'h03;
    localparam logic [5:0] A_ERR_LOW     = 6'h04;
    localparam logic [5:0] A_ERR_HIGH    = 6'h05;
    localparam logic [5:0] A_CYCLES      = 6'h06;
    localparam logic [5:0] A_CODE_SET    = 6'h08;
    localparam logic [5:0] A_CODE        = 6'h10;
    localparam logic [5:0] A_OFFSET      = 6'h18;
    localparam logic [5:0] A_CAL_TIME    = 6'h20;
    localparam logic [5:0] A_SYNC_TIME   = 6'h21;
    localparam logic [5:0] A_TRACK_TIME  = 6'h22;
    localparam logic [5:0] A_CHECK_WORDS = 6'h23;
    localparam logic [5:0] A_CHECK_LIMIT = 6'h24;

    function automatic logic [8:0] sign_magnitude(input logic [8:0] code);
        logic [7:0] magnitude;
        magnitude = code[8] ? 8'(-code) : code[7:0];
        return {code[8], magnitude};
    endfunction

    logic [5:0] override_enable;
    logic [53:0] override_codes;
    logic write, read;
    assign write = reg_sel && reg_write;
    assign read  = reg_sel && !reg_write;

    // Next state, kept as its own net so that synthesis puts the enable last, right before
    // each register.
    (* keep *) logic restart_next, count_clear_next, loopback_next;
    (* keep *) logic [2:0] boost_next;
    (* keep *) logic [5:0] override_enable_next;
    (* keep *) logic [53:0] override_codes_next, dac_code_next;
    (* keep *) logic [15:0] cal_timeout_next, sync_timeout_next, track_timeout_next;
    (* keep *) logic [15:0] check_words_next, check_limit_next, reg_rdata_next;

    // writable registers
    assign restart_next         = write && reg_addr == A_CONTROL && reg_wdata[0];
    assign count_clear_next     = write && reg_addr == A_CONTROL && reg_wdata[2];
    assign loopback_next        = write && reg_addr == A_CONTROL ? reg_wdata[1] : loopback;
    assign boost_next           = write && reg_addr == A_BOOST ? reg_wdata[2:0] : boost;
    assign override_enable_next = write && reg_addr == A_OVERRIDE ? reg_wdata[5:0] : override_enable;
    assign cal_timeout_next     = write && reg_addr == A_CAL_TIME ? reg_wdata : cal_timeout;
    assign sync_timeout_next    = write && reg_addr == A_SYNC_TIME ? reg_wdata : sync_timeout;
    assign track_timeout_next   = write && reg_addr == A_TRACK_TIME ? reg_wdata : track_timeout;
    assign check_words_next     = write && reg_addr == A_CHECK_WORDS ? reg_wdata : check_words;
    assign check_limit_next     = write && reg_addr == A_CHECK_LIMIT ? reg_wdata : check_limit;

    for (genvar s = 0; s < 6; s++) begin : g_code_set
        assign override_codes_next[9*s +: 9] = write && reg_addr == A_CODE_SET + 6'(s)
                                               ? reg_wdata[8:0] : override_codes[9*s +: 9];
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            restart         <= 1'b0;
            count_clear     <= 1'b0;
            loopback        <= 1'b0;
            boost           <= BOOST_RESET;
            override_enable <= '0;
            override_codes  <= '0;
            cal_timeout     <= CAL_TIMEOUT_RESET;
            sync_timeout    <= SYNC_TIMEOUT_RESET;
            track_timeout   <= TRACK_TIMEOUT_RESET;
            check_words     <= CHECK_WORDS_RESET;
            check_limit     <= CHECK_LIMIT_RESET;
        end else if (enable) begin
            restart         <= restart_next;
            count_clear     <= count_clear_next;
            loopback        <= loopback_next;
            boost           <= boost_next;
            override_enable <= override_enable_next;
            override_codes  <= override_codes_next;
            cal_timeout     <= cal_timeout_next;
            sync_timeout    <= sync_timeout_next;
            track_timeout   <= track_timeout_next;
            check_words     <= check_words_next;
            check_limit     <= check_limit_next;
        end

    // read mux
    logic [53:0] offset_magnitudes;
    for (genvar s = 0; s < 6; s++) begin : g_offset
        assign offset_magnitudes[9*s +: 9] = sign_magnitude(offset_codes[9*s +: 9]);
    end

    logic [15:0] value, err_low, err_high;
    assign {err_high, err_low} = err_count;

    always_comb begin
        value = '0;
        case (reg_addr)
            A_CONTROL:     value = {14'd0, loopback, 1'b0};
            A_STATUS:      value = {3'd0, step, align, rx_valid, locked, train_done, train_status};
            A_BOOST:       value = {13'd0, boost};
            A_OVERRIDE:    value = {10'd0, override_enable};
            A_ERR_LOW:     value = err_low;
            A_ERR_HIGH:    value = err_high;
            A_CYCLES:      value = train_cycles;
            A_CAL_TIME:    value = cal_timeout;
            A_SYNC_TIME:   value = sync_timeout;
            A_TRACK_TIME:  value = track_timeout;
            A_CHECK_WORDS: value = check_words;
            A_CHECK_LIMIT: value = check_limit;
            default: ;
        endcase
        for (int s = 0; s < 6; s++) begin
            if (reg_addr == A_CODE_SET + 6'(s)) value = {7'd0, override_codes[9*s +: 9]};
            if (reg_addr == A_CODE + 6'(s))     value = {7'd0, dac_code[9*s +: 9]};
            if (reg_addr == A_OFFSET + 6'(s))   value = {7'd0, offset_magnitudes[9*s +: 9]};
        end
    end

    // codes to the DAC, and the read data
    logic [53:0] trained_magnitudes;
    for (genvar s = 0; s < 6; s++) begin : g_trained
        assign trained_magnitudes[9*s +: 9] = sign_magnitude(trained_codes[9*s +: 9]);
        assign dac_code_next[9*s +: 9] = override_enable[s] ? override_codes[9*s +: 9]
                                                            : trained_magnitudes[9*s +: 9];
    end

    assign reg_rdata_next = read ? value : reg_rdata;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dac_code  <= '0;
            reg_rdata <= '0;
        end else if (enable) begin
            dac_code  <= dac_code_next;
            reg_rdata <= reg_rdata_next;
        end

endmodule

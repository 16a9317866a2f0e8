// Register block at 1 GHz: control, status, boost, code overrides, read-back and time-outs.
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
    output logic [5:0]  override_enable,
    output logic [53:0] override_codes,
    output logic [15:0] cal_timeout,
    output logic [15:0] sync_timeout,
    output logic [15:0] track_timeout,
    output logic [15:0] check_words,
    output logic [15:0] check_limit,

    input  logic [3:0]  train_status,
    input  logic        train_done,
    input  logic        locked,
    input  logic        rx_valid,
    input  logic [2:0]  align,
    input  logic [2:0]  step,
    input  logic [53:0] dac_code,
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

    logic write, read;
    assign write = reg_sel && reg_write;
    assign read  = reg_sel && !reg_write;

    // writable registers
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
            restart     <= write && reg_addr == A_CONTROL && reg_wdata[0];
            count_clear <= write && reg_addr == A_CONTROL && reg_wdata[2];
            if (write) begin
                case (reg_addr)
                    A_CONTROL:     loopback        <= reg_wdata[1];
                    A_BOOST:       boost           <= reg_wdata[2:0];
                    A_OVERRIDE:    override_enable <= reg_wdata[5:0];
                    A_CAL_TIME:    cal_timeout     <= reg_wdata;
                    A_SYNC_TIME:   sync_timeout    <= reg_wdata;
                    A_TRACK_TIME:  track_timeout   <= reg_wdata;
                    A_CHECK_WORDS: check_words     <= reg_wdata;
                    A_CHECK_LIMIT: check_limit     <= reg_wdata;
                    default: ;
                endcase
                for (int s = 0; s < 6; s++)
                    if (reg_addr == A_CODE_SET + 6'(s))
                        override_codes[9*s +: 9] <= reg_wdata[8:0];
            end
        end

    // read mux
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
            if (reg_addr == A_OFFSET + 6'(s))   value = {7'd0, offset_codes[9*s +: 9]};
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)    reg_rdata <= '0;
        else if (enable && read) reg_rdata <= value;

endmodule

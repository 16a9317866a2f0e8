// Receiver logic of the Jelvar slice.
// Divides clk2g down to clk1g, decodes and aligns the two demux banks, and trains the six slicer
// codes after reset. Training runs offset calibration, checker synchronisation, level tracking and
// a whole-symbol check in that order. The internal blocks are not connected yet in this revision.
module rx_logic (
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic [11:0] da,
    input  logic [11:0] db,
    input  logic        reg_sel,
    input  logic        reg_write,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        clk1g,
    output logic [2:0]  ctle_boost,
    output logic [53:0] dac_code,
    output logic        cal_idle,
    output logic [31:0] rx_word,
    output logic        rx_valid,
    output logic        train_done,
    output logic [3:0]  train_status
);

    // clk2g reset synchroniser
    logic rst2_meta, rst2_n;
    always_ff @(posedge clk2g or negedge rst_n)
        if (!rst_n) {rst2_n, rst2_meta} <= 2'b00;
        else        {rst2_n, rst2_meta} <= {rst2_meta, 1'b1};

    // divide by two
    always_ff @(posedge clk2g or negedge rst2_n)
        if (!rst2_n) clk1g <= 1'b0;
        else         clk1g <= ~clk1g;

    // clk1g reset synchroniser
    logic rst1_meta, rst1_n;
    always_ff @(posedge clk1g or negedge rst_n)
        if (!rst_n) {rst1_n, rst1_meta} <= 2'b00;
        else        {rst1_n, rst1_meta} <= {rst1_meta, 1'b1};

    logic unused;
    assign unused = ^{da, db, reg_sel, reg_write, reg_addr, reg_wdata, rst1_n};

    assign reg_rdata    = 16'd0;
    assign ctle_boost   = 3'd0;
    assign dac_code     = 54'd0;
    assign cal_idle     = 1'b0;
    assign rx_word      = 32'd0;
    assign rx_valid     = 1'b0;
    assign train_done   = 1'b0;
    assign train_status = 4'd0;

endmodule

// Receiver logic of the Jelvar slice.
// We put both demux banks in time order and decode them, and train the six slicer codes after
// reset: offset calibration, checker synchronisation, level tracking and a whole-symbol check.
// Registers can override the codes and the boost and restart training. Every register runs on
// clk2g, and the 1 GHz ones load only on the enable from the divider, which also drives clk1g.
module rx_logic #(
    parameter logic [2:0] BOOST_RESET = 3'd2
) (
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

    // reset, asserted at once and released on clk2g
    logic reset_meta, reset_n;
    always_ff @(posedge clk2g or negedge rst_n)
        if (!rst_n) {reset_n, reset_meta} <= 2'b00;
        else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

    // Divide by two. The 1 GHz registers load on the clk2g edges where clk1g rises, and the
    // paths between them are two-cycle multicycle paths. Each block takes its enable from its own
    // copy of the divider to keep the fanout low, and every copy toggles from reset with the
    // divider, high where clk1g is low. Bits 0 to 5 serve decode, registers, checker, calibration,
    // tracking and sequencer.
    logic divider;
    logic [5:0] enable;
    always_ff @(posedge clk2g or negedge reset_n)
        if (!reset_n) begin
            divider <= 1'b0;
            enable  <= '1;
        end else begin
            divider <= ~divider;
            enable  <= ~enable;
        end

    assign clk1g = divider;

    // decode
    logic slip;
    logic [2:0] align;
    logic b_first;
    logic [31:0] sym_word;
    logic [15:0] low_word, mid_word, up_word;

    rx_decode u_decode (
        .clk2g, .rst_n(reset_n), .enable(enable[0]), .da, .db, .slip,
        .align, .b_first, .sym_word, .low_word, .mid_word, .up_word
    );

    assign rx_word = sym_word;

    // registers
    logic restart, loopback, count_clear;
    logic [15:0] cal_timeout, sync_timeout, track_timeout, check_words, check_limit;
    logic [15:0] train_cycles;
    logic [2:0] step;
    logic locked;
    logic [31:0] err_count;
    logic [53:0] trained_codes, trained_codes_cal;

    rx_regs #(.BOOST_RESET(BOOST_RESET)) u_regs (
        .clk(clk2g), .rst_n(reset_n), .enable(enable[1]),
        .reg_sel, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
        .restart, .loopback, .count_clear, .boost(ctle_boost),
        .cal_timeout, .sync_timeout, .track_timeout, .check_words, .check_limit,
        .train_status, .train_done, .locked, .rx_valid, .align, .step,
        .dac_code, .trained_codes, .offset_codes(trained_codes_cal), .err_count, .train_cycles
    );

    // checker, fed by its own generator in loopback
    logic hunt, checker_restart, counting;
    logic [31:0] gen_word, pred_word, check_word;
    logic [15:0] check_msb;
    logic [4:0] sym_errors;

    always_comb
        for (int i = 0; i < 16; i++)
            check_msb[i] = loopback ? gen_word[2*i + 1] : mid_word[i];
    assign check_word = loopback ? gen_word : sym_word;

    prbs13q u_prbs (
        .clk(clk2g), .rst_n(reset_n), .enable(enable[2]),
        .rx_word(check_word), .rx_msb(check_msb),
        .hunt, .restart(checker_restart), .count_enable(counting), .count_clear,
        .gen_word, .locked, .pred_word, .sym_errors, .err_count
    );

    // valid data only after a passed training
    assign rx_valid = locked && !loopback && train_status == 4'd1;

    // calibration and tracking
    logic cal_start, cal_run, cal_done, use_cal_codes;
    logic [5:0] cal_saturated;
    logic track_load, track_start, track_done, track_saturated;
    logic [2:0] track_slicer;
    logic [53:0] track_codes;

    offset_cal u_cal (
        .clk(clk2g), .rst_n(reset_n), .enable(enable[3]), .start(cal_start), .run(cal_run),
        .low_word, .mid_word, .up_word, .b_first,
        .codes(trained_codes_cal), .done(cal_done), .saturated(cal_saturated)
    );

    thr_adapt u_track (
        .clk(clk2g), .rst_n(reset_n), .enable(enable[4]), .load(track_load), .offsets(trained_codes_cal),
        .start(track_start), .low_word, .mid_word, .up_word, .b_first,
        .pred_word, .codes(track_codes), .done(track_done),
        .saturated(track_saturated), .slicer(track_slicer)
    );

    // sequence
    train_seq u_seq (
        .clk(clk2g), .rst_n(reset_n), .enable(enable[5]), .restart,
        .cal_timeout, .sync_timeout, .track_timeout, .check_words, .check_limit,
        .cal_done, .cal_saturated, .locked,
        .track_done, .track_saturated, .track_slicer, .sym_errors,
        .cal_idle, .cal_start, .cal_run, .use_cal_codes, .hunt, .slip, .checker_restart,
        .track_load, .track_start, .counting, .train_done, .train_status, .step, .train_cycles
    );

    assign trained_codes = use_cal_codes ? trained_codes_cal : track_codes;

endmodule

// =============================================================================
// jacamar_ctrl.sv          control logic of the clock multiplier
// =============================================================================
module jacamar_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div_clk,
    input  logic       wide,
    input  logic       cmp_out,

    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,

    output logic [5:0] band,
    output logic [1:0] n_sel,
    output logic [1:0] pw,
    output logic       ring_en,
    output logic       start,
    output logic       div_rst,
    output logic       inj_en,
    output logic       cp_en,
    output logic       cp_hi,
    output logic       locked,
    output logic       preset,
    output logic       mon_en,
    output logic       swap,
    output logic       cmp_clk,
    output logic [5:0] code
);

    // -------------------------------------------------------------------------
    // Pulse width for each N
    // -------------------------------------------------------------------------
    // One code for each N, the same at every corner: the chip cannot choose
    // a width per corner. Indexed by n_sel (N = 12, 10, 8).
    localparam logic [5:0] PULSE_WIDTH = {2'b00, 2'b00, 2'b00};

    localparam logic [2:0] MODE_LOCKED = 3'd4;

    assign pw = PULSE_WIDTH[{n_sel, 1'b0} +: 2];

    // -------------------------------------------------------------------------
    // Resets and synchronisers
    // -------------------------------------------------------------------------
    logic ref_rst_n;
    logic div_rst_n;
    logic wide_sync;
    logic decision;

    sync u_ref_reset (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
    sync u_div_reset (.clk(div_clk), .rst_n(rst_n), .d(1'b1), .q(div_rst_n));
    sync u_wide      (.clk(ref_clk), .rst_n(ref_rst_n), .d(wide),    .q(wide_sync));
    sync u_cmp       (.clk(ref_clk), .rst_n(ref_rst_n), .d(cmp_out), .q(decision));

    // -------------------------------------------------------------------------
    // Blocks
    // -------------------------------------------------------------------------
    logic       enable;
    logic       override_en;
    logic [5:0] override_band;
    logic       monitor_go;
    logic       written;
    logic       n_changed;

    logic       count_start;
    logic       count_long;
    logic       count_abort;
    logic       count_idle;
    logic       count_done;
    logic       count_timeout;
    logic [7:0] count;
    logic       count_valid;

    logic       window_start;
    logic       window_done;
    logic       lock;
    logic       lost;
    logic [2:0] mode;
    logic       cal_fail;

    logic       monitor_busy;
    logic [6:0] monitor;

    registers u_registers (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .enable, .n_sel, .override_en, .override_band,
        .monitor_go, .written, .n_changed,
        .pw, .band, .mode, .lock, .lost, .cal_fail,
        .count, .count_valid,
        .monitor, .monitor_busy
    );

    freq_counter u_counter (
        .ref_clk, .ref_rst_n, .div_clk, .div_rst_n,
        .start(count_start), .long_window(count_long), .abort(count_abort),
        .idle(count_idle), .done(count_done), .timeout(count_timeout),
        .count
    );

    sequencer u_sequencer (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .enable, .override_en, .override_band, .written, .n_changed,
        .count_start, .count_long, .count_abort,
        .count_idle, .count_done, .count_timeout, .count, .count_valid,
        .wide(wide_sync), .lost, .window_start, .window_done,
        .mode, .cal_fail,
        .band, .ring_en, .start, .div_rst, .preset,
        .cp_en, .cp_hi, .locked, .inj_en
    );

    lock_detect u_lock (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .enable(mode == MODE_LOCKED), .window_start, .window_done,
        .count, .wide(wide_sync),
        .lock, .lost
    );

    sar_readout u_readout (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .go(monitor_go), .decision, .busy(monitor_busy), .result(monitor),
        .mon_en, .swap, .cmp_clk, .code
    );

endmodule

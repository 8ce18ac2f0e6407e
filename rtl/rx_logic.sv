// ============================================================================
// rx_logic.sv    logic of the PAM4 receive slice
// ============================================================================

module rx_logic #(
    parameter int OUTER_STEPS  = 16,
    parameter int SLIP_DWELL   = 8,
    parameter logic [7:0] SETTLE_RESET = 8'd16
) (
    input  logic        wclk,
    input  logic        rst_n,

    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,

    input  logic        slip,
    output logic [2:0]  ctle_code,
    output logic [71:0] thresholds,
    output logic        analog_en,
    output logic        null_en,
    output logic        tx_idle,
    output logic        dll_en,
    output logic        dll_preset,
    output logic        rate,

    input  logic        clk250,
    input  logic [15:0] d,
    output logic [31:0] word,
    output logic        word_valid,
    output logic [15:0] prbs_gen_symbols
);

    // ------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------

    logic control_rst_n, data_rst_n, generator_rst_n;
    logic data_hold;

    reset_sync control_reset   (.clk(wclk),   .arst_n(rst_n),              .rst_n(control_rst_n));
    reset_sync data_reset      (.clk(clk250), .arst_n(rst_n && !data_hold), .rst_n(data_rst_n));
    reset_sync generator_reset (.clk(clk250), .arst_n(rst_n),              .rst_n(generator_rst_n));

    // ------------------------------------------------------------------------
    // Control domain
    // ------------------------------------------------------------------------

    logic       idle, train_start, errors_clear, count_clear, training_clear;
    logic       slip_sync, slip_restart, settling, ready;
    logic       trained, cal_failed, training_busy, locked, locked_sync;
    logic [7:0] settle, cause, slips, margin, errors;
    logic       unlock_seen, observe_parity;
    logic [1:0] observe_phase;
    logic [9:0] ones, cycles;

    rx_registers #(.SETTLE_RESET(SETTLE_RESET)) registers (
        .clk         (wclk),
        .rst_n       (control_rst_n),
        .reg_write   (reg_write),
        .reg_address (reg_address),
        .reg_wdata   (reg_wdata),
        .reg_rdata   (reg_rdata),
        .trained     (trained),
        .cal_failed  (cal_failed),
        .busy        (training_busy || settling),
        .locked      (locked_sync),
        .wake_done   (ready),
        .cause       (cause),
        .slips       (slips),
        .ctle_code   (ctle_code),
        .margin      (margin),
        .errors      (errors),
        .rate        (rate),
        .idle        (idle),
        .settle      (settle),
        .train_start (train_start),
        .errors_clear(errors_clear)
    );

    sync_bit slip_synchroniser (.clk(wclk), .rst_n(control_rst_n), .in(slip), .out(slip_sync));

    slip_counter #(.DWELL(SLIP_DWELL)) slip_count (
        .clk         (wclk),
        .rst_n       (control_rst_n),
        .slip        (slip_sync),
        .loop_running(dll_en && analog_en),
        .restart     (slip_restart),
        .slips       (slips)
    );

    dll_restart dll_control (
        .clk         (wclk),
        .rst_n       (control_rst_n),
        .idle        (idle),
        .slip_restart(slip_restart),
        .settle      (settle),
        .analog_en   (analog_en),
        .dll_en      (dll_en),
        .dll_preset  (dll_preset),
        .data_hold   (data_hold),
        .settling    (settling),
        .ready       (ready)
    );

    training #(.OUTER_STEPS(OUTER_STEPS)) sequencer (
        .clk           (wclk),
        .rst_n         (control_rst_n),
        .start         (train_start),
        .abort         (idle),
        .ready         (ready),
        .slip_restart  (slip_restart),
        .locked        (locked_sync),
        .errors        (errors),
        .unlock_seen   (unlock_seen),
        .ones          (ones),
        .cycles        (cycles),
        .count_clear   (training_clear),
        .observe_phase (observe_phase),
        .observe_parity(observe_parity),
        .ctle_code     (ctle_code),
        .thresholds    (thresholds),
        .null_en       (null_en),
        .tx_idle       (tx_idle),
        .busy          (training_busy),
        .trained       (trained),
        .cal_failed    (cal_failed),
        .cause         (cause),
        .margin        (margin)
    );

    assign count_clear = training_clear || errors_clear;

    // ------------------------------------------------------------------------
    // Data domain
    // ------------------------------------------------------------------------

    logic [15:0] levels, gray;
    logic        checker_error;

    data_capture capture (
        .clk       (clk250),
        .rst_n     (data_rst_n),
        .d         (d),
        .levels    (levels),
        .gray      (gray),
        .word      (word),
        .word_valid(word_valid)
    );

    prbs7_checker prbs_checker (
        .clk   (clk250),
        .rst_n (data_rst_n),
        .gray  (gray),
        .locked(locked),
        .error (checker_error)
    );

    prbs7_generator prbs_generator (
        .clk    (clk250),
        .rst_n  (generator_rst_n),
        .symbols(prbs_gen_symbols)
    );

    // ------------------------------------------------------------------------
    // Crossings
    // ------------------------------------------------------------------------

    sync_bit lock_synchroniser (.clk(wclk), .rst_n(control_rst_n), .in(locked), .out(locked_sync));

    count_crossing crossing (
        .data_clk   (clk250),
        .data_rst_n (data_rst_n),
        .error      (checker_error),
        .unlocked   (!locked),
        .levels     (levels),
        .phase      (observe_phase),
        .parity     (observe_parity),
        .clk        (wclk),
        .rst_n      (control_rst_n),
        .clear      (count_clear),
        .errors     (errors),
        .unlock_seen(unlock_seen),
        .ones       (ones),
        .cycles     (cycles)
    );

endmodule

module bytelane (
    input  logic        clk_ctl,
    input  logic        rst_n,
    input  logic        por_n,
    input  logic        wclk,
    input  logic [63:0] dq_word,
    input  logic [31:0] mon_word,
    output logic [6:0]  dly_code,
    output logic        dly_load,
    output logic [47:0] tap_code,
    output logic [63:0] ref_code,
    output logic        pd,
    output logic        busy,
    output logic        done,
    output logic        fail,
    input  logic [7:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    input  logic        reg_read,
    output logic [15:0] reg_rdata
);

    // controller reset, also asserted by the power-on reset, released on clk_ctl
    logic [1:0] reset_sync, power_sync;
    logic       rst_any_n, rst_ctl_n, por_ctl_n;

    assign rst_any_n = rst_n && por_n;

    always_ff @(posedge clk_ctl or negedge rst_any_n)
        if (!rst_any_n) reset_sync <= 2'b00;
        else            reset_sync <= {reset_sync[0], 1'b1};

    always_ff @(posedge clk_ctl or negedge por_n)
        if (!por_n) power_sync <= 2'b00;
        else        power_sync <= {power_sync[0], 1'b1};

    assign rst_ctl_n = reset_sync[1];
    assign por_ctl_n = power_sync[1];

    // word path per bit
    logic [7:0][15:0] data, expect_bits, errors, words;
    logic [7:0][4:0]  bits_wrong;
    logic [7:0][7:0]  mon;
    logic [7:0]       valid, lost, reseed, checking, word_error;

    logic       measure_reseed, scan_reseed, cmd_clear;
    logic [2:0] scan_dq;

    for (genvar i = 0; i < 8; i++) begin : bits
        rdfifo fifo (
            .wclk      (wclk),
            .rst_n     (rst_any_n),
            .data_in   (dq_word[8 * i +: 8]),
            .mon_in    (mon_word[4 * i +: 4]),
            .clk_ctl   (clk_ctl),
            .rst_ctl_n (rst_ctl_n),
            .data_out  (data[i]),
            .mon_out   (mon[i]),
            .valid     (valid[i]),
            .lost      (lost[i])
        );

        assign reseed[i] = measure_reseed || (scan_reseed && scan_dq == 3'(i));

        prbs7 check (
            .clk             (clk_ctl),
            .rst_n           (rst_ctl_n),
            .valid           (valid[i]),
            .data            (data[i]),
            .reseed          (reseed[i]),
            .clear           (cmd_clear),
            .expect_bits     (expect_bits[i]),
            .checking        (checking[i]),
            .word_error      (word_error[i]),
            .word_bits_wrong (bits_wrong[i]),
            .errors          (errors[i]),
            .words           (words[i])
        );
    end

    // WORDS reads the bit that has checked the fewest
    logic [15:0] words_fewest;

    function automatic logic [15:0] fewest(input logic [7:0][15:0] counts);
        logic [15:0] least;
        least = counts[0];
        for (int i = 1; i < 8; i++)
            if (counts[i] < least) least = counts[i];
        return least;
    endfunction

    assign words_fewest = fewest(words);

    // registers
    logic        cmd_cold, cmd_wake, cmd_sleep, cmd_scan, cmd_abort, write_dly, count_read;
    logic [7:0]  write_tap, write_ref;
    logic [6:0]  dly_stored;
    logic [5:0]  tap_preset;
    logic [7:0]  ref_preset, wake_wait, ui_codes;
    logic [7:0][5:0] tap_stored, tap_now;
    logic [7:0][7:0] ref_stored, ref_now;
    logic [15:0] scan_ref, scan_point, scan_count, status, cycles;

    // spare bits of these registers read back as zero and drive nothing
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] scan_dly, scan_step, scan_cfg;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        store;

    logic        fallback, timeout, scan_busy, scan_ready;
    logic [3:0]  phase;

    assign status = {4'd0, timeout, pd, scan_ready, scan_busy, phase, fallback, fail, done, busy};

    regs registers (
        .clk        (clk_ctl),
        .rst_n      (rst_ctl_n),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_write  (reg_write),
        .reg_read   (reg_read),
        .reg_rdata  (reg_rdata),
        .cmd_cold   (cmd_cold),
        .cmd_wake   (cmd_wake),
        .cmd_sleep  (cmd_sleep),
        .cmd_scan   (cmd_scan),
        .cmd_clear  (cmd_clear),
        .cmd_abort  (cmd_abort),
        .write_dly  (write_dly),
        .write_tap  (write_tap),
        .write_ref  (write_ref),
        .count_read (count_read),
        .dly_stored (dly_stored),
        .tap_preset (tap_preset),
        .ref_preset (ref_preset),
        .wake_wait  (wake_wait),
        .tap_stored (tap_stored),
        .ref_stored (ref_stored),
        .scan_dly   (scan_dly),
        .scan_ref   (scan_ref),
        .scan_step  (scan_step),
        .scan_cfg   (scan_cfg),
        .store      (store),
        .status     (status),
        .dly_code   (dly_code),
        .ui_codes   (ui_codes),
        .tap_code   (tap_now),
        .ref_code   (ref_now),
        .errors     (errors),
        .words      (words_fewest),
        .cycles     (cycles),
        .scan_point (scan_point),
        .scan_count (scan_count)
    );

    // sequencer
    logic       search_full, search_near, search_goto, search_cancel, search_idle, search_finished, search_found;
    logic       search_measure, train_measure, measure_stop, measure_done, measure_timed_out;
    logic [3:0] measure_settle;
    logic [6:0] measure_target;
    logic [7:0] measure_pass, toggled, pinned;
    logic [11:0] measure_bits_wrong;
    logic       load_preset, load_stored, adapt, adapt_start;

    train sequencer (
        .clk               (clk_ctl),
        .rst_n             (rst_ctl_n),
        .cmd_cold          (cmd_cold),
        .cmd_wake          (cmd_wake),
        .cmd_sleep         (cmd_sleep),
        .cmd_abort         (cmd_abort),
        .scan_busy         (scan_busy),
        .wake_wait         (wake_wait),
        .search_full       (search_full),
        .search_near       (search_near),
        .search_goto       (search_goto),
        .search_cancel     (search_cancel),
        .search_idle       (search_idle),
        .search_finished   (search_finished),
        .search_found      (search_found),
        .measure_start     (train_measure),
        .measure_stop      (measure_stop),
        .measure_settle    (measure_settle),
        .measure_target    (measure_target),
        .measure_done      (measure_done),
        .measure_pass      (measure_pass),
        .measure_timed_out (measure_timed_out),
        .words_present     (valid),
        .load_preset       (load_preset),
        .load_stored       (load_stored),
        .store             (store),
        .adapt             (adapt),
        .adapt_start       (adapt_start),
        .toggled           (toggled),
        .pinned            (pinned),
        .pd                (pd),
        .busy              (busy),
        .done              (done),
        .fail              (fail),
        .fallback          (fallback),
        .timeout           (timeout),
        .phase             (phase),
        .cycles            (cycles)
    );

    measure window (
        .clk             (clk_ctl),
        .rst_n           (rst_ctl_n),
        .start           (search_measure || train_measure),
        .stop            (measure_stop),
        .settle          (measure_settle),
        .target          (measure_target),
        .checking        (checking),
        .word_error      (word_error),
        .word_bits_wrong (bits_wrong),
        .lost            (lost),
        .reseed          (measure_reseed),
        .done            (measure_done),
        .pass            (measure_pass),
        .bits_wrong      (measure_bits_wrong),
        .timed_out       (measure_timed_out)
    );

    // strobe code, moved by the search, the scan, the wake-up or a register write
    logic       idle, scan_move, move_request;
    logic [6:0] scan_move_code, move_code;

    assign idle         = !busy && !scan_busy && search_idle;
    assign move_request = search_goto || scan_move || (write_dly && idle);
    assign move_code    = search_goto ? dly_stored : scan_move ? scan_move_code : reg_wdata[6:0];

    dly_search search (
        .clk             (clk_ctl),
        .rst_n           (rst_ctl_n),
        .por_n           (por_ctl_n),
        .cmd_full        (search_full),
        .cmd_near        (search_near),
        .cmd_goto        (move_request),
        .goto_code       (move_code),
        .cancel          (search_cancel),
        .meas_start      (search_measure),
        .meas_done       (measure_done),
        .meas_pass       (&measure_pass),
        .meas_bits_wrong (measure_bits_wrong),
        .dly_code        (dly_code),
        .dly_load        (dly_load),
        .idle            (search_idle),
        .finished        (search_finished),
        .found           (search_found),
        .ui_codes        (ui_codes)
    );

    // margin scan on one bit
    logic       scan_ref_active;
    logic [7:0] scan_ref_code;

    assign scan_dq = scan_cfg[2:0];

    scan margin (
        .clk           (clk_ctl),
        .rst_n         (rst_ctl_n),
        .start         (cmd_scan && idle && !pd),
        .cancel        (cmd_abort),
        .first_dly     (scan_dly[6:0]),
        .last_dly      (scan_dly[14:8]),
        .dly_step_in   (scan_step[3:0]),
        .first_ref     (scan_ref[7:0]),
        .last_ref      (scan_ref[15:8]),
        .ref_step_in   (scan_step[11:8]),
        .log2_count    (scan_cfg[7:4]),
        .dly_code      (dly_code),
        .move_idle     (search_idle),
        .move_finished (search_finished),
        .move_request  (scan_move),
        .move_code     (scan_move_code),
        .reseed        (scan_reseed),
        .valid         (valid[scan_dq]),
        .checking      (checking[scan_dq]),
        .expect_bits   (expect_bits[scan_dq]),
        .mon           (mon[scan_dq]),
        .count_read    (count_read),
        .busy          (scan_busy),
        .ready         (scan_ready),
        .ref_active    (scan_ref_active),
        .ref_code      (scan_ref_code),
        .point         (scan_point),
        .count         (scan_count)
    );

    // tap and reference per bit
    for (genvar i = 0; i < 8; i++) begin : adaptation
        logic       load;
        logic [5:0] load_tap;
        logic [7:0] load_ref;

        assign load     = load_preset || load_stored || (idle && (write_tap[i] || write_ref[i]));
        assign load_tap = load_preset ? tap_preset : load_stored ? tap_stored[i]
                        : write_tap[i] ? reg_wdata[5:0] : tap_now[i];
        assign load_ref = load_preset ? ref_preset : load_stored ? ref_stored[i]
                        : write_ref[i] ? reg_wdata[7:0] : ref_now[i];

        lms loop (
            .clk      (clk_ctl),
            .rst_n    (rst_ctl_n),
            .load     (load),
            .load_tap (load_tap),
            .load_ref (load_ref),
            .adapt    (adapt),
            .start    (adapt_start),
            .valid    (valid[i]),
            .data     (data[i]),
            .mon      (mon[i]),
            .tap      (tap_now[i]),
            .ref_code (ref_now[i]),
            .toggled  (toggled[i]),
            .pinned   (pinned[i])
        );

        assign tap_code[6 * i +: 6] = tap_now[i];
        assign ref_code[8 * i +: 8] = scan_ref_active && scan_dq == 3'(i) ? scan_ref_code : ref_now[i];
    end

endmodule

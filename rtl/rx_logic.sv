// Lane logic top

module rx_logic (
    input  logic        rst_n,
    input  logic        ck1g5,
    input  logic [7:0]  d,
    input  logic        err,
    input  logic        agcdec,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic        ckw,
    output logic        ckdet,
    output logic [5:0]  agc,
    output logic [5:0]  tap,
    output logic [4:0]  elev,
    output logic        done,
    output logic        fail
);

    localparam logic [2:0] DONE = 3'd5;
    localparam logic [2:0] FAIL = 3'd6;

    logic        rstw_n;
    logic [15:0] word;
    logic [1:0]  err_word;

    logic        start;
    logic        count_clear;
    logic        agc_track;
    logic        agc_override;
    logic        tap_override;
    logic        elev_override;
    logic [5:0]  agc_code;
    logic [5:0]  tap_code;
    logic [4:0]  elev_code;
    logic [5:0]  lock_band;
    logic [15:0] agc_timeout;
    logic [15:0] tap_timeout;
    logic [15:0] prbs_timeout;
    logic [11:0] prbs_words;
    logic [15:0] err_limit;

    logic        agc_clear;
    logic        agc_run;
    logic        agc_tracking;
    logic        agc_load_locked;
    logic [5:0]  agc_live;
    logic [15:0] agc_decisions;
    logic        agc_checked;
    logic        agc_locked;
    logic [5:0]  agc_locked_code;
    logic        agc_railed_high;
    logic        agc_railed_low;
    logic        agc_fast;

    logic        lms_clear;
    logic        lms_run;
    logic [5:0]  tap_live;
    logic [4:0]  elev_live;
    logic        lms_settled;
    logic        tap_pinned;
    logic        elev_pinned;

    logic        prbs_clear;
    logic        prbs_seeded;
    logic        prbs_window_done;
    logic        prbs_ones_ok;
    logic [15:0] prbs_errors;
    logic [15:0] prbs_ones;
    logic [15:0] prbs_words_checked;

    logic [2:0]  state;
    logic [1:0]  fail_step;
    logic [2:0]  fail_reason;
    logic        agc_floor;
    logic [15:0] status;

    rx_deser deser (
        .rst_n    (rst_n),
        .ck1g5    (ck1g5),
        .d        (d),
        .err      (err),
        .ckw      (ckw),
        .rstw_n   (rstw_n),
        .word     (word),
        .err_word (err_word)
    );

    agc_integrator integrator (
        .ckw         (ckw),
        .rst_n       (rstw_n),
        .clear       (agc_clear),
        .run         (agc_run),
        .track       (agc_tracking),
        .force_code  (agc_override),
        .load_locked (agc_load_locked),
        .init_code   (agc_code),
        .lock_band   (lock_band),
        .agcdec      (agcdec),
        .ckdet       (ckdet),
        .code        (agc_live),
        .decisions   (agc_decisions),
        .checked     (agc_checked),
        .locked      (agc_locked),
        .locked_code (agc_locked_code),
        .railed_high (agc_railed_high),
        .railed_low  (agc_railed_low),
        .fast        (agc_fast)
    );

    lms_tap lms (
        .ckw         (ckw),
        .rst_n       (rstw_n),
        .clear       (lms_clear),
        .run         (lms_run),
        .tap_force   (tap_override),
        .elev_force  (elev_override),
        .tap_init    (tap_code),
        .elev_init   (elev_code),
        .word        (word),
        .err_word    (err_word),
        .tap         (tap_live),
        .elev        (elev_live),
        .settled     (lms_settled),
        .tap_pinned  (tap_pinned),
        .elev_pinned (elev_pinned)
    );

    prbs7_check prbs (
        .ckw          (ckw),
        .rst_n        (rstw_n),
        .clear        (prbs_clear),
        .clear_counts (count_clear),
        .word         (word),
        .window_words (prbs_words),
        .seeded       (prbs_seeded),
        .window_done  (prbs_window_done),
        .ones_ok      (prbs_ones_ok),
        .errors       (prbs_errors),
        .ones         (prbs_ones),
        .words        (prbs_words_checked)
    );

    train_seq sequencer (
        .ckw              (ckw),
        .rst_n            (rstw_n),
        .start            (start),
        .agc_track        (agc_track),
        .agc_force        (agc_override),
        .agc_timeout      (agc_timeout),
        .tap_timeout      (tap_timeout),
        .prbs_timeout     (prbs_timeout),
        .err_limit        (err_limit),
        .agc_checked      (agc_checked),
        .agc_locked       (agc_locked),
        .agc_railed_high  (agc_railed_high),
        .agc_railed_low   (agc_railed_low),
        .agc_decisions    (agc_decisions),
        .lms_settled      (lms_settled),
        .prbs_window_done (prbs_window_done),
        .prbs_ones_ok     (prbs_ones_ok),
        .prbs_errors      (prbs_errors),
        .agc_clear        (agc_clear),
        .agc_run          (agc_run),
        .agc_tracking     (agc_tracking),
        .agc_load_locked  (agc_load_locked),
        .lms_clear        (lms_clear),
        .lms_run          (lms_run),
        .prbs_clear       (prbs_clear),
        .state            (state),
        .fail_step        (fail_step),
        .fail_reason      (fail_reason),
        .agc_floor        (agc_floor)
    );

    assign status = {prbs_seeded, elev_pinned, tap_pinned, lms_settled, agc_floor, agc_locked,
                     fail_reason, fail_step, state == FAIL, state == DONE, state};

    rx_regs regs (
        .ckw             (ckw),
        .rst_n           (rstw_n),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_write       (reg_write),
        .reg_rdata       (reg_rdata),
        .start           (start),
        .count_clear     (count_clear),
        .agc_track       (agc_track),
        .agc_override    (agc_override),
        .tap_override    (tap_override),
        .elev_override   (elev_override),
        .agc_code        (agc_code),
        .tap_code        (tap_code),
        .elev_code       (elev_code),
        .lock_band       (lock_band),
        .agc_timeout     (agc_timeout),
        .tap_timeout     (tap_timeout),
        .prbs_timeout    (prbs_timeout),
        .prbs_words      (prbs_words),
        .err_limit       (err_limit),
        .status          (status),
        .err_count       (prbs_errors),
        .ones_count      (prbs_ones),
        .word_count      (prbs_words_checked),
        .decisions       (agc_decisions),
        .agc_live        (agc_live),
        .agc_fast        (agc_fast),
        .agc_locked_code (agc_locked_code),
        .tap_live        (tap_live),
        .elev_live       (elev_live)
    );

    // Register the lane's codes and flags
    // The DACs and the host see clean edges, with one clock of latency.
    always_ff @(posedge ckw or negedge rstw_n)
        if (!rstw_n) begin
            agc  <= 6'd32;
            tap  <= 6'd0;
            elev <= 5'd16;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            agc  <= agc_live;
            tap  <= tap_live;
            elev <= elev_live;
            done <= state == DONE;
            fail <= state == FAIL;
        end

endmodule

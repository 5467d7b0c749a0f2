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
    output logic [5:0]  trim_even,
    output logic [5:0]  trim_odd,
    output logic        done,
    output logic        fail
);

    localparam logic [3:0] DONE = 4'd7;
    localparam logic [3:0] FAIL = 4'd8;

    logic        rstw_n;
    logic [15:0] word;
    logic [1:0]  err_word;

    logic        start;
    logic        count_clear;
    logic        agc_track;
    logic        agc_override;
    logic        tap_override;
    logic        elev_override;
    logic        trim_override;
    logic [5:0]  agc_code;
    logic [5:0]  tap_code;
    logic [4:0]  elev_code;
    logic [5:0]  trim_even_code;
    logic [5:0]  trim_odd_code;
    logic [3:0]  cal_window;
    logic [3:0]  cal_settle;
    logic [15:0] wait_timeout;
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
    logic        agc_decision;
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

    logic        cal_clear;
    logic        cal_run;
    logic        cal_done;
    logic [5:0]  trim_even_live;
    logic [5:0]  trim_odd_live;
    logic        railed_even;
    logic        railed_odd;
    logic        agc_hold;
    logic [5:0]  agc_hold_code;
    logic        tap_zero;

    logic [3:0]  state;
    logic [2:0]  fail_step;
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
        .decision    (agc_decision),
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

    offset_cal calibration (
        .ckw         (ckw),
        .rst_n       (rstw_n),
        .clear       (cal_clear),
        .run         (cal_run),
        .force_code  (trim_override),
        .even_init   (trim_even_code),
        .odd_init    (trim_odd_code),
        .window      (cal_window),
        .settle      (cal_settle),
        .word        (word),
        .trim_even   (trim_even_live),
        .trim_odd    (trim_odd_live),
        .vote        (),
        .done        (cal_done),
        .railed_even (railed_even),
        .railed_odd  (railed_odd)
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
        .trim_force       (trim_override),
        .wait_timeout     (wait_timeout),
        .cal_done         (cal_done),
        .agc_checked      (agc_checked),
        .agc_decision     (agc_decision),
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
        .cal_clear        (cal_clear),
        .cal_run          (cal_run),
        .agc_hold         (agc_hold),
        .agc_hold_code    (agc_hold_code),
        .tap_zero         (tap_zero),
        .state            (state),
        .fail_step        (fail_step),
        .fail_reason      (fail_reason),
        .agc_floor        (agc_floor)
    );

    assign status = {prbs_seeded, lms_settled, agc_floor, agc_locked, fail_reason, fail_step,
                     state == FAIL, state == DONE, state};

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
        .trim_override   (trim_override),
        .agc_code        (agc_code),
        .tap_code        (tap_code),
        .elev_code       (elev_code),
        .trim_even_code  (trim_even_code),
        .trim_odd_code   (trim_odd_code),
        .cal_window      (cal_window),
        .cal_settle      (cal_settle),
        .wait_timeout    (wait_timeout),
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
        .tap_pinned      (tap_pinned),
        .elev_live       (elev_live),
        .elev_pinned     (elev_pinned),
        .trim_even_live  (trim_even_live),
        .trim_odd_live   (trim_odd_live),
        .railed_even     (railed_even),
        .railed_odd      (railed_odd),
        .cal_done        (cal_done)
    );

    // Register the lane's codes and flags
    // The DACs and the host see clean edges, with one clock of latency.
    // The sequencer's hold and tap zero override every loop and register.
    always_ff @(posedge ckw or negedge rstw_n)
        if (!rstw_n) begin
            agc       <= 6'd32;
            tap       <= 6'd0;
            elev      <= 5'd16;
            trim_even <= 6'd0;
            trim_odd  <= 6'd0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            agc       <= agc_hold ? agc_hold_code : agc_live;
            tap       <= tap_zero ? 6'd0 : tap_live;
            elev      <= elev_live;
            trim_even <= trim_even_live;
            trim_odd  <= trim_odd_live;
            done      <= state == DONE;
            fail      <= state == FAIL;
        end

endmodule

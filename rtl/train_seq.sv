// Training sequencer

module train_seq (
    input  logic        ckw,
    input  logic        rst_n,
    input  logic        start,
    input  logic        agc_track,
    input  logic        agc_force,
    input  logic [15:0] agc_timeout,
    input  logic [15:0] tap_timeout,
    input  logic [15:0] prbs_timeout,
    input  logic [15:0] err_limit,
    input  logic        trim_force,
    input  logic [15:0] wait_timeout,
    input  logic        cal_done,
    input  logic        agc_checked,
    input  logic        agc_decision,
    input  logic        agc_locked,
    input  logic        agc_railed_high,
    input  logic        agc_railed_low,
    input  logic [15:0] agc_decisions,
    input  logic        lms_settled,
    input  logic        prbs_window_done,
    input  logic        prbs_ones_ok,
    input  logic [15:0] prbs_errors,
    output logic        agc_clear,
    output logic        agc_run,
    output logic        agc_tracking,
    output logic        agc_load_locked,
    output logic        lms_clear,
    output logic        lms_run,
    output logic        prbs_clear,
    output logic        cal_clear,
    output logic        cal_run,
    output logic        agc_hold,
    output logic [5:0]  agc_hold_code,
    output logic        tap_zero,
    output logic [3:0]  state,
    output logic [2:0]  fail_step,
    output logic [2:0]  fail_reason,
    output logic        agc_floor
);

    localparam logic [3:0] IDLE   = 4'd0;
    localparam logic [3:0] RESET  = 4'd1;
    localparam logic [3:0] OFFSET = 4'd2;
    localparam logic [3:0] WAIT   = 4'd3;
    localparam logic [3:0] AGC    = 4'd4;
    localparam logic [3:0] TAP    = 4'd5;
    localparam logic [3:0] PRBS   = 4'd6;
    localparam logic [3:0] DONE   = 4'd7;
    localparam logic [3:0] FAIL   = 4'd8;

    localparam logic [2:0] STEP_OFFSET = 3'd1;
    localparam logic [2:0] STEP_WAIT   = 3'd2;
    localparam logic [2:0] STEP_AGC    = 3'd3;
    localparam logic [2:0] STEP_TAP    = 3'd4;
    localparam logic [2:0] STEP_PRBS   = 3'd5;

    localparam logic [2:0] TIMEOUT = 3'd1;
    localparam logic [2:0] RAILED  = 3'd2;
    localparam logic [2:0] ERRORS  = 3'd3;
    localparam logic [2:0] ONES    = 3'd4;
    localparam logic [2:0] ACTIVE  = 3'd5;

    // Decisions at code 63 that must all be "too small" before the search
    localparam logic [4:0] QUIET_CHECKS = 5'd16;
    localparam logic [4:0] SEARCH = QUIET_CHECKS + 5'd1;

    logic [16:0] elapsed;
    logic [4:0]  checks;
    logic        signal;
    logic        held_fail;
    logic        integrating;

    assign signal = agc_checked && agc_decision;

    // Offset step
    // The decision after the quiet check only lets the VGAs and the detector
    // settle at code 32 before the search starts.
    assign cal_clear = state == RESET;
    assign cal_run   = state == OFFSET && checks == SEARCH && !trim_force;
    assign tap_zero  = state == OFFSET && checks >= QUIET_CHECKS && !trim_force;

    // AGC code held through OFFSET and WAIT, and in a FAIL from either
    assign held_fail = state == FAIL && (fail_step == STEP_OFFSET || fail_step == STEP_WAIT);
    assign agc_hold  = state == OFFSET || state == WAIT || held_fail;
    assign agc_hold_code = tap_zero ? 6'd32 : 6'd63;

    // Loop controls
    // The integrator clears again as WAIT ends, so that the AGC step counts
    // only its own decisions.
    assign agc_clear  = state == RESET || state == WAIT && signal;
    assign lms_clear  = state == RESET;
    assign prbs_clear = state == IDLE || state == RESET || (state == TAP && lms_settled);
    assign lms_run    = state == TAP;
    assign agc_tracking = state == DONE && agc_track;
    assign agc_run    = state == AGC || agc_tracking;
    assign agc_load_locked = state == AGC && !agc_force && agc_checked
                          && !agc_railed_high && !agc_railed_low && agc_locked;

    // Follow the integrator's floor
    // The flag drops in RESET, the clock before the integrator clears its
    // rail, so that it drops with the start as the other flags do. OFFSET and
    // WAIT do not run the integrator, so it shows nothing there.
    assign integrating = state == AGC || state == TAP || state == PRBS || state == DONE
                      || state == FAIL && !held_fail;
    assign agc_floor = agc_railed_low && !agc_force && integrating;

    // Step through training
    // The AGC step judges its flags only on the clock after a decision, when
    // the lock, rail and count all describe the same decision.
    always_ff @(posedge ckw or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            fail_step   <= '0;
            fail_reason <= '0;
            elapsed     <= '0;
            checks      <= '0;
        end else if (start) begin
            state       <= RESET;
            fail_step   <= '0;
            fail_reason <= '0;
            elapsed     <= '0;
            checks      <= '0;
        end else begin
            case (state)
                RESET:
                    state <= OFFSET;
                OFFSET:
                    if (trim_force) begin
                        state <= WAIT;
                    end else if (checks < QUIET_CHECKS && signal) begin
                        state       <= FAIL;
                        fail_step   <= STEP_OFFSET;
                        fail_reason <= ACTIVE;
                    end else if (checks == SEARCH && cal_done) begin
                        state <= WAIT;
                    end
                WAIT:
                    if (signal) begin
                        state <= AGC;
                    end else if (elapsed >= 17'(wait_timeout)) begin
                        state       <= FAIL;
                        fail_step   <= STEP_WAIT;
                        fail_reason <= TIMEOUT;
                    end
                AGC:
                    if (agc_force) begin
                        state <= TAP;
                    end else if (agc_checked) begin
                        if (agc_railed_high) begin
                            state       <= FAIL;
                            fail_step   <= STEP_AGC;
                            fail_reason <= RAILED;
                        end else if (agc_railed_low) begin
                            state <= TAP;
                        end else if (agc_locked) begin
                            state <= TAP;
                        end else if (agc_decisions >= agc_timeout) begin
                            state       <= FAIL;
                            fail_step   <= STEP_AGC;
                            fail_reason <= TIMEOUT;
                        end
                    end
                TAP:
                    if (lms_settled) begin
                        state <= PRBS;
                    end else if (elapsed >= 17'(tap_timeout)) begin
                        state       <= FAIL;
                        fail_step   <= STEP_TAP;
                        fail_reason <= TIMEOUT;
                    end
                PRBS:
                    if (prbs_window_done) begin
                        if (prbs_errors > err_limit) begin
                            state       <= FAIL;
                            fail_step   <= STEP_PRBS;
                            fail_reason <= ERRORS;
                        end else if (!prbs_ones_ok) begin
                            state       <= FAIL;
                            fail_step   <= STEP_PRBS;
                            fail_reason <= ONES;
                        end else begin
                            state <= DONE;
                        end
                    end else if (elapsed >= 17'(prbs_timeout)) begin
                        state       <= FAIL;
                        fail_step   <= STEP_PRBS;
                        fail_reason <= TIMEOUT;
                    end
                default:
                    state <= state;
            endcase

            // Count decisions in OFFSET
            if (state == RESET)
                checks <= '0;
            else if (state == OFFSET && agc_checked && checks != SEARCH)
                checks <= checks + 5'd1;

            // Count decisions in WAIT, err samples in TAP and words in PRBS
            if (state == WAIT && agc_checked && elapsed != 17'h1ffff)
                elapsed <= elapsed + 17'd1;
            else if (state == AGC || state == TAP && lms_settled)
                elapsed <= '0;
            else if (state == TAP && elapsed < 17'h1fffe)
                elapsed <= elapsed + 17'd2;
            else if (state == PRBS && elapsed != 17'h1ffff)
                elapsed <= elapsed + 17'd1;
        end

endmodule

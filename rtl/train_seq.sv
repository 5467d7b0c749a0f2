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
    input  logic        agc_checked,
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
    output logic [2:0]  state,
    output logic [1:0]  fail_step,
    output logic [2:0]  fail_reason,
    output logic        agc_floor
);

    localparam logic [2:0] IDLE  = 3'd0;
    localparam logic [2:0] RESET = 3'd1;
    localparam logic [2:0] AGC   = 3'd2;
    localparam logic [2:0] TAP   = 3'd3;
    localparam logic [2:0] PRBS  = 3'd4;
    localparam logic [2:0] DONE  = 3'd5;
    localparam logic [2:0] FAIL  = 3'd6;

    localparam logic [1:0] STEP_AGC  = 2'd1;
    localparam logic [1:0] STEP_TAP  = 2'd2;
    localparam logic [1:0] STEP_PRBS = 2'd3;

    localparam logic [2:0] TIMEOUT = 3'd1;
    localparam logic [2:0] RAILED  = 3'd2;
    localparam logic [2:0] ERRORS  = 3'd3;
    localparam logic [2:0] ONES    = 3'd4;

    logic [16:0] elapsed;

    // Loop controls
    assign agc_clear  = state == RESET;
    assign lms_clear  = state == RESET;
    assign prbs_clear = state == IDLE || state == RESET || (state == TAP && lms_settled);
    assign lms_run    = state == TAP;
    assign agc_tracking = state == DONE && agc_track;
    assign agc_run    = state == AGC || agc_tracking;
    assign agc_load_locked = state == AGC && !agc_force && agc_checked
                          && !agc_railed_high && !agc_railed_low && agc_locked;

    // Follow the integrator's floor
    // The flag drops in RESET, the clock before the integrator clears its
    // rail, so that it drops with the start as the other flags do.
    assign agc_floor = agc_railed_low && !agc_force && state != RESET;

    // Step through training
    // The AGC step judges its flags only on the clock after a decision, when
    // the lock, rail and count all describe the same decision.
    always_ff @(posedge ckw or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            fail_step   <= '0;
            fail_reason <= '0;
            elapsed     <= '0;
        end else if (start) begin
            state       <= RESET;
            fail_step   <= '0;
            fail_reason <= '0;
            elapsed     <= '0;
        end else begin
            case (state)
                RESET:
                    state <= AGC;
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

            // Count err samples in TAP and words in PRBS
            if (state == AGC || state == TAP && lms_settled)
                elapsed <= '0;
            else if (state == TAP && elapsed < 17'h1fffe)
                elapsed <= elapsed + 17'd2;
            else if (state == PRBS && elapsed != 17'h1ffff)
                elapsed <= elapsed + 17'd1;
        end

endmodule

// AGC integrator and detector strobe

module agc_integrator (
    input  logic        ckw,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        run,
    input  logic        track,
    input  logic        force_code,
    input  logic        load_locked,
    input  logic [5:0]  init_code,
    input  logic [5:0]  lock_band,
    input  logic        agcdec,
    output logic        ckdet,
    output logic [5:0]  code,
    output logic [15:0] decisions,
    output logic        checked,
    output logic        decision,
    output logic        locked,
    output logic [5:0]  locked_code,
    output logic        railed_high,
    output logic        railed_low,
    output logic        fast
);

    localparam int PERIOD = 25;
    localparam int HIGH = 12;
    localparam int SAMPLE = 8;
    localparam int DEPTH = 16;
    localparam int RUN = 4;
    localparam logic [5:0] RESET_CODE = 6'd32;

    logic [4:0]  phase;
    logic [1:0]  sync;
    logic        armed;
    logic        take;
    logic        up;
    logic        pending;
    logic        pending_acquire;
    logic [5:0]  next_code;
    logic [5:0]  history [DEPTH];
    logic [15:0] too_large;

    logic        averaging;
    logic [3:0]  averaged;

    logic signed [1:0] votes;
    logic        run_up;
    logic [2:0]  run_length;
    logic signed [1:0] next_votes;
    logic        next_run_up;
    logic [2:0]  next_run_length;
    logic        next_fast;

    logic [5:0]  high_tree [2*DEPTH-1];
    logic [5:0]  low_tree  [2*DEPTH-1];
    logic [9:0]  sum_tree  [2*DEPTH-1];

    function automatic logic [5:0] stepped(input logic [5:0] value, input logic rise);
        if (rise)
            return (value == 6'd63) ? value : value + 1'b1;
        return (value == 6'd0) ? value : value - 1'b1;
    endfunction

    // Strobe of 12 high and 13 low word clocks
    always_ff @(posedge ckw or negedge rst_n)
        if (!rst_n) begin
            phase <= 5'(PERIOD - 1);
            ckdet <= 1'b0;
        end else begin
            phase <= (phase == PERIOD - 1) ? '0 : phase + 1'b1;
            ckdet <= (phase == PERIOD - 1) || (phase < HIGH - 1);
        end

    // Synchronise the comparator decision
    always_ff @(posedge ckw or negedge rst_n)
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], agcdec};

    // Decide 8 word clocks after the strobe rises
    assign take = armed && (phase == SAMPLE - 1);
    assign up = !sync[1];

    // Step the code
    // Acquisition steps one code a decision. Tracking steps on two net votes,
    // and on every decision after RUN vote steps the same way, until a
    // decision the other way returns it to the votes.
    always_comb begin
        next_code       = code;
        next_votes      = votes;
        next_run_up     = run_up;
        next_run_length = run_length;
        next_fast       = fast;
        if (force_code) begin
            next_code = init_code;
        end else if (take && run && track) begin
            if (fast) begin
                if (up == run_up) begin
                    next_code = stepped(code, up);
                end else begin
                    next_fast       = 1'b0;
                    next_run_length = '0;
                end
            end else if (votes == (up ? 2'sd1 : -2'sd1)) begin
                next_code       = stepped(code, up);
                next_votes      = '0;
                next_run_up     = up;
                next_run_length = (run_length != '0 && up == run_up) ? run_length + 1'b1 : 3'd1;
                next_fast       = next_run_length == RUN;
            end else begin
                next_votes = votes + (up ? 2'sd1 : -2'sd1);
            end
        end else if (take && run) begin
            next_code = stepped(code, up);
        end
    end

    // Integrate and keep the last 16 codes and decisions
    // Decisions are armed only from the first strobe after a clear, because
    // the strobe that a clear interrupts saw the previous code.
    always_ff @(posedge ckw or negedge rst_n)
        if (!rst_n) begin
            code            <= RESET_CODE;
            armed           <= 1'b0;
            pending         <= 1'b0;
            pending_acquire <= 1'b0;
            decisions       <= '0;
            too_large       <= '0;
            for (int i = 0; i < DEPTH; i++)
                history[i] <= RESET_CODE;
        end else if (clear) begin
            code            <= init_code;
            armed           <= 1'b0;
            pending         <= 1'b0;
            pending_acquire <= 1'b0;
            decisions       <= '0;
            too_large       <= '0;
            for (int i = 0; i < DEPTH; i++)
                history[i] <= init_code;
        end else begin
            if (phase == PERIOD - 1)
                armed <= 1'b1;
            pending         <= take;
            pending_acquire <= take && run && !track;
            if (load_locked && !force_code && !take)
                code <= locked_code;
            else
                code <= next_code;
            if (take) begin
                for (int i = DEPTH - 1; i > 0; i--)
                    history[i] <= history[i-1];
                history[0] <= next_code;
                too_large  <= {too_large[DEPTH-2:0], sync[1]};
                if (decisions != 16'hffff)
                    decisions <= decisions + 1'b1;
            end
        end

    // Keep the tracking votes, cleared outside tracking
    always_ff @(posedge ckw or negedge rst_n)
        if (!rst_n) begin
            votes      <= '0;
            run_up     <= 1'b0;
            run_length <= '0;
            fast       <= 1'b0;
        end else if (clear || !track || force_code) begin
            votes      <= '0;
            run_up     <= 1'b0;
            run_length <= '0;
            fast       <= 1'b0;
        end else begin
            votes      <= next_votes;
            run_up     <= next_run_up;
            run_length <= next_run_length;
            fast       <= next_fast;
        end

    // Latest decision, 1 for too large, valid with checked
    assign decision = too_large[0];

    // Spread and rounded mean of the history, as balanced trees
    always_comb begin
        for (int i = 0; i < DEPTH; i++) begin
            high_tree[DEPTH-1+i] = history[i];
            low_tree[DEPTH-1+i]  = history[i];
            sum_tree[DEPTH-1+i]  = 10'(history[i]);
        end
        for (int i = DEPTH - 2; i >= 0; i--) begin
            high_tree[i] = (high_tree[2*i+1] > high_tree[2*i+2]) ? high_tree[2*i+1]
                                                                 : high_tree[2*i+2];
            low_tree[i]  = (low_tree[2*i+1] < low_tree[2*i+2]) ? low_tree[2*i+1]
                                                               : low_tree[2*i+2];
            sum_tree[i]  = sum_tree[2*i+1] + sum_tree[2*i+2];
        end
    end

    // Judge the step one clock after it
    // A window within the lock band starts 16 more acquisition steps, and the
    // lock takes the rounded mean of those, so the approach does not bias it.
    always_ff @(posedge ckw or negedge rst_n)
        if (!rst_n) begin
            checked     <= 1'b0;
            locked      <= 1'b0;
            locked_code <= RESET_CODE;
            averaging   <= 1'b0;
            averaged    <= '0;
            railed_high <= 1'b0;
            railed_low  <= 1'b0;
        end else if (clear) begin
            checked     <= 1'b0;
            locked      <= 1'b0;
            locked_code <= init_code;
            averaging   <= 1'b0;
            averaged    <= '0;
            railed_high <= 1'b0;
            railed_low  <= 1'b0;
        end else begin
            checked <= pending;
            if (pending) begin
                railed_high <= (decisions >= DEPTH) && (code == 6'd63) && (too_large == '0);
                railed_low  <= (decisions >= DEPTH) && (code == 6'd0) && (&too_large);
            end
            if (pending_acquire && !locked) begin
                if (averaging) begin
                    averaged <= averaged + 1'b1;
                    if (averaged == 4'(DEPTH - 1)) begin
                        locked      <= 1'b1;
                        locked_code <= 6'((sum_tree[0] + 10'd8) >> 4);
                    end
                end else if (decisions >= DEPTH && high_tree[0] - low_tree[0] <= lock_band) begin
                    averaging <= 1'b1;
                end
            end
        end

endmodule

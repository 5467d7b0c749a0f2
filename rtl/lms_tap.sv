// Sign-sign LMS of the DFE tap and the error level

module lms_tap (
    input  logic        ckw,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        run,
    input  logic        tap_force,
    input  logic        elev_force,
    input  logic [5:0]  tap_init,
    input  logic [4:0]  elev_init,
    input  logic [15:0] word,
    input  logic [1:0]  err_word,
    output logic [5:0]  tap,
    output logic [4:0]  elev,
    output logic        settled,
    output logic        tap_pinned,
    output logic        elev_pinned
);

    localparam int VOTES = 4;
    localparam int REVERSALS = 4;
    localparam int PINS = 4;
    localparam logic signed [6:0] TAP_RESET = 7'sd0;
    localparam logic signed [6:0] ELEV_RESET = 7'sd16;

    // One integrating loop: its value, vote counter, last step and history
    typedef struct packed {
        logic signed [6:0] value;
        logic signed [3:0] votes;
        logic              went_up;
        logic              went_down;
        logic [2:0]        reversals;
        logic [2:0]        pins;
    } loop_t;

    loop_t tap_loop;
    loop_t elev_loop;
    loop_t tap_mid;
    loop_t elev_mid;
    loop_t tap_next;
    loop_t elev_next;
    logic  last_bit;

    // Add one vote and step the value at four
    // A step that the rail blocks counts as a pin, so that a loop held at
    // its rail by the data still settles.
    function automatic loop_t vote(input loop_t loop, input logic up,
                                   input logic signed [6:0] low, input logic signed [6:0] high);
        loop_t next = loop;
        logic signed [3:0] count = loop.votes + (up ? 4'sd1 : -4'sd1);
        next.votes = count;
        if (count == VOTES || count == -VOTES) begin
            next.votes = '0;
            if (count > 0 && loop.value < high || count < 0 && loop.value > low) begin
                next.value = (count > 0) ? loop.value + 7'sd1 : loop.value - 7'sd1;
                if ((count > 0 && loop.went_down || count < 0 && loop.went_up)
                    && loop.reversals != 3'd7)
                    next.reversals = loop.reversals + 3'd1;
                next.went_up   = count > 0;
                next.went_down = count < 0;
                next.pins      = '0;
            end else if (loop.pins != 3'd7) begin
                next.pins = loop.pins + 3'd1;
            end
        end
        return next;
    endfunction

    function automatic loop_t start(input logic signed [6:0] value);
        loop_t loop = '0;
        loop.value = value;
        return loop;
    endfunction

    function automatic logic signed [6:0] tap_value(input logic [5:0] code);
        return code[5] ? -$signed({2'b00, code[4:0]}) : $signed({2'b00, code[4:0]});
    endfunction

    // Vote on both samples of the word in time order
    // A sample counts only where its paired bit is 1. The tap votes up when
    // the error sample equals the bit before the paired bit.
    always_comb begin
        tap_mid  = tap_loop;
        elev_mid = elev_loop;
        if (run && word[0]) begin
            tap_mid  = vote(tap_loop, err_word[0] == last_bit, -7'sd31, 7'sd31);
            elev_mid = vote(elev_loop, err_word[0], 7'sd0, 7'sd31);
        end
        tap_next  = tap_mid;
        elev_next = elev_mid;
        if (run && word[8]) begin
            tap_next  = vote(tap_mid, err_word[1] == word[7], -7'sd31, 7'sd31);
            elev_next = vote(elev_mid, err_word[1], 7'sd0, 7'sd31);
        end
        if (tap_force)
            tap_next = start(tap_value(tap_init));
        if (elev_force)
            elev_next = start($signed({2'b00, elev_init}));
    end

    always_ff @(posedge ckw or negedge rst_n)
        if (!rst_n) begin
            tap_loop  <= start(TAP_RESET);
            elev_loop <= start(ELEV_RESET);
            last_bit  <= 1'b0;
        end else begin
            last_bit <= word[15];
            if (clear) begin
                tap_loop  <= start(tap_value(tap_init));
                elev_loop <= start($signed({2'b00, elev_init}));
            end else begin
                tap_loop  <= tap_next;
                elev_loop <= elev_next;
            end
        end

    // Sign and magnitude for the summer
    assign tap = {tap_loop.value < 0,
                  tap_loop.value < 0 ? 5'(-tap_loop.value) : 5'(tap_loop.value)};
    assign elev = 5'(elev_loop.value);

    assign tap_pinned  = tap_loop.pins >= PINS;
    assign elev_pinned = elev_loop.pins >= PINS;
    assign settled = (tap_force || tap_loop.reversals >= REVERSALS || tap_pinned)
                  && (elev_force || elev_loop.reversals >= REVERSALS || elev_pinned);

endmodule

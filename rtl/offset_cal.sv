// Slicer offset calibration

module offset_cal (
    input  logic        ckw,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        run,
    input  logic        force_code,
    input  logic [5:0]  even_init,
    input  logic [5:0]  odd_init,
    input  logic [3:0]  window,
    input  logic [3:0]  settle,
    input  logic [15:0] word,
    output logic [5:0]  trim_even,
    output logic [5:0]  trim_odd,
    output logic        vote,
    output logic        done,
    output logic        railed_even,
    output logic        railed_odd
);

    localparam int STEPS = 6;

    // One phase's search: sign, magnitude and the bit on trial
    typedef struct packed {
        logic       negative;
        logic [4:0] magnitude;
        logic [4:0] trial;
        logic       railed;
    } search_t;

    search_t even;
    search_t odd;
    logic [2:0] step;
    logic [3:0] skipped;
    logic [3:0] taken;
    logic [6:0] even_ones;
    logic [6:0] odd_ones;
    logic       searching;
    logic [3:0] words;
    logic       even_high;
    logic       odd_high;

    function automatic logic [6:0] ones_of(input logic [15:0] bits, input logic odd_phase);
        logic [6:0] count = '0;
        for (int i = 0; i < 8; i++)
            count += 7'(bits[2*i + (odd_phase ? 1 : 0)]);
        return count;
    endfunction

    // Decide one step from the majority
    // A decision of 1 at a quiet input puts the threshold below zero, so the
    // code must fall. The first step takes the sign at code 0, and each later
    // step keeps its trial bit while the decision still asks for more trim.
    function automatic search_t decide(input search_t phase, input logic high,
                                       input logic [2:0] index);
        search_t next = phase;
        if (index == 3'd0) begin
            next.negative = high;
            next.trial    = 5'b10000;
        end else begin
            if (high == phase.negative)
                next.magnitude = phase.magnitude | phase.trial;
            next.trial = phase.trial >> 1;
            if (index == 3'(STEPS - 1))
                next.railed = (next.magnitude == 5'd31);
        end
        return next;
    endfunction

    function automatic search_t start();
        search_t phase = '0;
        return phase;
    endfunction

    assign words     = (window == 4'd0) ? 4'd1 : window;
    assign searching = run && !done && !force_code;
    assign vote      = searching && skipped == settle;
    assign even_high = 7'(even_ones + ones_of(word, 1'b0)) > 7'(4 * words);
    assign odd_high  = 7'(odd_ones + ones_of(word, 1'b1)) > 7'(4 * words);

    // Step through the search
    always_ff @(posedge ckw or negedge rst_n)
        if (!rst_n) begin
            even      <= start();
            odd       <= start();
            step      <= '0;
            skipped   <= '0;
            taken     <= '0;
            even_ones <= '0;
            odd_ones  <= '0;
            done      <= 1'b0;
        end else if (clear) begin
            even      <= start();
            odd       <= start();
            step      <= '0;
            skipped   <= '0;
            taken     <= '0;
            even_ones <= '0;
            odd_ones  <= '0;
            done      <= 1'b0;
        end else if (searching) begin
            if (!vote) begin
                skipped <= skipped + 1'b1;
            end else if (taken + 1'b1 < words) begin
                taken     <= taken + 1'b1;
                even_ones <= even_ones + ones_of(word, 1'b0);
                odd_ones  <= odd_ones + ones_of(word, 1'b1);
            end else begin
                even      <= decide(even, even_high, step);
                odd       <= decide(odd, odd_high, step);
                step      <= step + 1'b1;
                skipped   <= '0;
                taken     <= '0;
                even_ones <= '0;
                odd_ones  <= '0;
                done      <= step == 3'(STEPS - 1);
            end
        end

    // Codes under trial, the result once done, or the override
    // The trial bit is clear once the search is done.
    function automatic logic [5:0] code_of(input search_t phase);
        logic [4:0] magnitude = phase.magnitude | phase.trial;
        return {phase.negative && magnitude != '0, magnitude};
    endfunction

    assign trim_even = force_code ? even_init : code_of(even);
    assign trim_odd  = force_code ? odd_init : code_of(odd);

    assign railed_even = even.railed && done && !force_code;
    assign railed_odd  = odd.railed && done && !force_code;

endmodule

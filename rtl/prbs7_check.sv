// Self-synchronising PRBS7 checker

module prbs7_check (
    input  logic        ckw,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        clear_counts,
    input  logic [15:0] word,
    input  logic [11:0] window_words,
    output logic        seeded,
    output logic        window_done,
    output logic        ones_ok,
    output logic [15:0] errors,
    output logic [15:0] ones,
    output logic [15:0] words
);

    logic [6:0]  history;
    logic [22:0] stream;
    logic [15:0] mismatch;
    logic [4:0]  mismatch_count;
    logic [4:0]  ones_count;
    logic [11:0] window_count;
    logic [11:0] window_length;
    logic [16:0] error_sum;
    logic [20:0] ones_scaled_low;
    logic [20:0] ones_scaled_high;
    logic [20:0] window_scaled_low;
    logic [20:0] window_scaled_high;

    // Predict each bit from the two received bits 7 and 6 before it
    assign stream = {word, history};
    assign mismatch = word ^ stream[15:0] ^ stream[16:1];
    assign mismatch_count = 5'($countones(mismatch));
    assign ones_count = 5'($countones(word));

    assign window_length = (window_words == '0) ? 12'd1 : window_words;
    assign error_sum = {1'b0, errors} + 17'(mismatch_count);

    // Seed from the first word, then count
    always_ff @(posedge ckw or negedge rst_n)
        if (!rst_n) begin
            seeded       <= 1'b0;
            history      <= '0;
            window_done  <= 1'b0;
            window_count <= '0;
            errors       <= '0;
            ones         <= '0;
            words        <= '0;
        end else if (clear) begin
            seeded       <= 1'b0;
            history      <= '0;
            window_done  <= 1'b0;
            window_count <= '0;
            errors       <= '0;
            ones         <= '0;
            words        <= '0;
        end else begin
            history <= word[15:9];
            seeded  <= 1'b1;
            if (clear_counts) begin
                errors <= '0;
                words  <= '0;
            end else if (seeded) begin
                errors <= error_sum[16] ? 16'hffff : error_sum[15:0];
                if (words != 16'hffff)
                    words <= words + 1'b1;
            end
            if (seeded && !window_done) begin
                ones         <= ones + 16'(ones_count);
                window_count <= window_count + 1'b1;
                if (window_count + 1'b1 == window_length)
                    window_done <= 1'b1;
            end
        end

    // Ones within 45% to 56% of the window's bits
    assign ones_scaled_low    = 21'(ones) * 21'd20;
    assign ones_scaled_high   = 21'(ones) * 21'd25;
    assign window_scaled_low  = 21'(window_length) * 21'd144;
    assign window_scaled_high = 21'(window_length) * 21'd224;
    assign ones_ok = (ones_scaled_low >= window_scaled_low)
                  && (ones_scaled_high <= window_scaled_high);

endmodule

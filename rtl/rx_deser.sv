// Byte to word stage

module rx_deser (
    input  logic        rst_n,
    input  logic        ck1g5,
    input  logic [7:0]  d,
    input  logic        err,
    output logic        ckw,
    output logic        rstw_n,
    output logic [15:0] word,
    output logic [1:0]  err_word
);

    logic [1:0] reset_sync;
    logic [7:0] byte_early;
    logic [7:0] byte_late;
    logic       err_early;
    logic       err_late;
    logic       err_carry;

    // Release reset on ck1g5
    always_ff @(posedge ck1g5 or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign rstw_n = reset_sync[1];

    // Divide by two
    always_ff @(posedge ck1g5 or negedge rstw_n)
        if (!rstw_n)
            ckw <= 1'b0;
        else
            ckw <= ~ckw;

    // Capture bytes
    always_ff @(negedge ck1g5 or negedge rstw_n)
        if (!rstw_n) begin
            byte_early <= '0;
            byte_late  <= '0;
            err_early  <= 1'b0;
            err_late   <= 1'b0;
        end else begin
            byte_early <= byte_late;
            byte_late  <= d;
            err_early  <= err_late;
            err_late   <= err;
        end

    // Pair bytes into words
    // The err that comes with a byte belongs to the next byte's d0, so the
    // err of the word's first bit arrived with the previous word.
    always_ff @(posedge ckw or negedge rstw_n)
        if (!rstw_n) begin
            word      <= '0;
            err_word  <= '0;
            err_carry <= 1'b0;
        end else begin
            word      <= {byte_late, byte_early};
            err_word  <= {err_early, err_carry};
            err_carry <= err_late;
        end

endmodule

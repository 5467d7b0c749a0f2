// Offset calibration replayed on transistor decisions

`timescale 1ps/1ps

module offset_replay;

    parameter int PAIRS = 1;
    localparam int WORD_PS = 1280;
    localparam int MAX_WORDS = 4096;

    logic              ckw = 1'b0;
    logic              rst_n = 1'b0;
    logic              clear = 1'b0;
    logic              run = 1'b0;
    logic [3:0]        window;
    logic [3:0]        settle;
    logic [15:0]       word [PAIRS];
    logic [5:0]        trim_even [PAIRS];
    logic [5:0]        trim_odd [PAIRS];
    logic [PAIRS-1:0]  vote;
    logic [PAIRS-1:0]  done;
    logic [PAIRS-1:0]  railed_even;
    logic [PAIRS-1:0]  railed_odd;

    logic [15:0]       stored [MAX_WORDS][PAIRS];
    int                count;
    int                taken;
    string             words_path;
    string             codes_path;

    for (genvar pair = 0; pair < PAIRS; pair++) begin : cal
        offset_cal dut (
            .ckw         (ckw),
            .rst_n       (rst_n),
            .clear       (clear),
            .run         (run),
            .force_code  (1'b0),
            .even_init   (6'd0),
            .odd_init    (6'd0),
            .window      (window),
            .settle      (settle),
            .word        (word[pair]),
            .trim_even   (trim_even[pair]),
            .trim_odd    (trim_odd[pair]),
            .vote        (vote[pair]),
            .done        (done[pair]),
            .railed_even (railed_even[pair]),
            .railed_odd  (railed_odd[pair])
        );
    end

    always #(WORD_PS / 2) ckw = ~ckw;

    // Read the vote words of the steps run so far
    // Each line holds one word for every pair, in pair order.
    task automatic read_words();
        int file;
        int found;
        logic [15:0] value;
        count = 0;
        if (words_path == "")
            return;
        file = $fopen(words_path, "r");
        if (file == 0) begin
            $display("offset_replay: cannot open %s", words_path);
            $fatal(1);
        end
        while (count < MAX_WORDS) begin
            // Icarus returns 0 or -1 at the end, after trailing white space
            found = $fscanf(file, " %h", value);
            if (found != 1 && $feof(file))
                break;
            for (int pair = 0; pair < PAIRS && found == 1; pair++) begin
                stored[count][pair] = value;
                if (pair + 1 < PAIRS)
                    found = $fscanf(file, " %h", value);
            end
            if (found != 1) begin
                $display("offset_replay: %s is not a list of %0d words a line", words_path, PAIRS);
                $fatal(1);
            end
            count++;
        end
        $fclose(file);
    endtask

    // Write every pair's codes, and whether the search needs another word
    task automatic write_codes(input string status);
        int file;
        file = $fopen(codes_path, "w");
        if (file == 0) begin
            $display("offset_replay: cannot write %s", codes_path);
            $fatal(1);
        end
        $fdisplay(file, "status %s words %0d", status, taken);
        for (int pair = 0; pair < PAIRS; pair++)
            $fdisplay(file, "pair %0d %0d %0d %0d %0d %0d", pair, trim_even[pair], trim_odd[pair],
                      railed_even[pair], railed_odd[pair], done[pair]);
        $fclose(file);
    endtask

    initial begin
        int value;
        if (!$value$plusargs("codes=%s", codes_path)) begin
            $display("offset_replay: give +codes=FILE");
            $fatal(1);
        end
        if (!$value$plusargs("words=%s", words_path))
            words_path = "";
        window = $value$plusargs("window=%d", value) ? 4'(value) : 4'd1;
        settle = $value$plusargs("settle=%d", value) ? 4'(value) : 4'd0;
        read_words();
        taken = 0;
        for (int pair = 0; pair < PAIRS; pair++)
            word[pair] = '0;

        // Reset, then one clear before the search runs
        repeat (4) @(negedge ckw);
        rst_n = 1'b1;
        @(negedge ckw);
        clear = 1'b1;
        @(negedge ckw);
        clear = 1'b0;
        run = 1'b1;

        // Feed stored words where a vote is due, until one is missing
        // The words change on the falling edge, so each settles before the
        // rising edge that takes it.
        for (int edge_count = 0; edge_count < MAX_WORDS; edge_count++) begin
            #1;
            if (&done) begin
                write_codes("done");
                $finish;
            end
            if (vote != '0 && vote != '1) begin
                $display("offset_replay: the pairs do not vote on the same word");
                $fatal(1);
            end
            if (vote[0]) begin
                if (taken == count) begin
                    write_codes("vote");
                    $finish;
                end
                for (int pair = 0; pair < PAIRS; pair++)
                    word[pair] = stored[taken][pair];
                taken++;
            end else begin
                for (int pair = 0; pair < PAIRS; pair++)
                    word[pair] = '0;
            end
            @(negedge ckw);
        end
        $display("offset_replay: no end after %0d words", MAX_WORDS);
        $fatal(1);
    end

endmodule

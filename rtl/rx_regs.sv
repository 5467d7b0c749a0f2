// Lane register file

module rx_regs (
    input  logic        ckw,
    input  logic        rst_n,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic        start,
    output logic        count_clear,
    output logic        agc_track,
    output logic        agc_override,
    output logic        tap_override,
    output logic        elev_override,
    output logic        trim_override,
    output logic [5:0]  agc_code,
    output logic [5:0]  tap_code,
    output logic [4:0]  elev_code,
    output logic [5:0]  trim_even_code,
    output logic [5:0]  trim_odd_code,
    output logic [3:0]  cal_window,
    output logic [3:0]  cal_settle,
    output logic [15:0] wait_timeout,
    output logic [5:0]  lock_band,
    output logic [15:0] agc_timeout,
    output logic [15:0] tap_timeout,
    output logic [15:0] prbs_timeout,
    output logic [11:0] prbs_words,
    output logic [15:0] err_limit,
    input  logic [15:0] status,
    input  logic [15:0] err_count,
    input  logic [15:0] ones_count,
    input  logic [15:0] word_count,
    input  logic [15:0] decisions,
    input  logic [5:0]  agc_live,
    input  logic        agc_fast,
    input  logic [5:0]  agc_locked_code,
    input  logic [5:0]  tap_live,
    input  logic        tap_pinned,
    input  logic [4:0]  elev_live,
    input  logic        elev_pinned,
    input  logic [5:0]  trim_even_live,
    input  logic [5:0]  trim_odd_live,
    input  logic        railed_even,
    input  logic        railed_odd,
    input  logic        cal_done
);

    localparam logic [4:0] CTRL         = 5'h00;
    localparam logic [4:0] AGC_CODE     = 5'h01;
    localparam logic [4:0] TAP_CODE     = 5'h02;
    localparam logic [4:0] ELEV_CODE    = 5'h03;
    localparam logic [4:0] LOCK_BAND    = 5'h04;
    localparam logic [4:0] AGC_TIMEOUT  = 5'h05;
    localparam logic [4:0] TAP_TIMEOUT  = 5'h06;
    localparam logic [4:0] PRBS_TIMEOUT = 5'h07;
    localparam logic [4:0] PRBS_WORDS   = 5'h08;
    localparam logic [4:0] ERR_LIMIT    = 5'h09;
    localparam logic [4:0] TRIM_CODE    = 5'h0a;
    localparam logic [4:0] OFFSET_CAL   = 5'h0b;
    localparam logic [4:0] WAIT_TIMEOUT = 5'h0c;
    localparam logic [4:0] STATUS       = 5'h10;
    localparam logic [4:0] ERR_COUNT    = 5'h11;
    localparam logic [4:0] ONES_COUNT   = 5'h12;
    localparam logic [4:0] WORD_COUNT   = 5'h13;
    localparam logic [4:0] DECISIONS    = 5'h14;
    localparam logic [4:0] AGC_STATUS   = 5'h15;
    localparam logic [4:0] LMS_STATUS   = 5'h16;
    localparam logic [4:0] TRIM_STATUS  = 5'h17;

    // Write
    // Start and the counter clear are pulses of one clock and read as 0.
    always_ff @(posedge ckw or negedge rst_n)
        if (!rst_n) begin
            start          <= 1'b0;
            count_clear    <= 1'b0;
            agc_track      <= 1'b1;
            agc_override   <= 1'b0;
            tap_override   <= 1'b0;
            elev_override  <= 1'b0;
            trim_override  <= 1'b0;
            agc_code       <= 6'd32;
            tap_code       <= 6'd0;
            elev_code      <= 5'd16;
            trim_even_code <= 6'd0;
            trim_odd_code  <= 6'd0;
            cal_window     <= 4'd15;
            cal_settle     <= 4'd8;
            wait_timeout   <= 16'd1024;
            lock_band      <= 6'd4;
            agc_timeout    <= 16'd256;
            tap_timeout    <= 16'd8192;
            prbs_timeout   <= 16'd2048;
            prbs_words     <= 12'd1024;
            err_limit      <= 16'd0;
        end else begin
            start       <= reg_write && reg_addr == CTRL && reg_wdata[0];
            count_clear <= reg_write && reg_addr == CTRL && reg_wdata[5];
            if (reg_write)
                case (reg_addr)
                    CTRL: begin
                        agc_track     <= reg_wdata[1];
                        agc_override  <= reg_wdata[2];
                        tap_override  <= reg_wdata[3];
                        elev_override <= reg_wdata[4];
                        trim_override <= reg_wdata[6];
                    end
                    AGC_CODE:     agc_code     <= reg_wdata[5:0];
                    TAP_CODE:     tap_code     <= reg_wdata[5:0];
                    ELEV_CODE:    elev_code    <= reg_wdata[4:0];
                    LOCK_BAND:    lock_band    <= reg_wdata[5:0];
                    AGC_TIMEOUT:  agc_timeout  <= reg_wdata;
                    TAP_TIMEOUT:  tap_timeout  <= reg_wdata;
                    PRBS_TIMEOUT: prbs_timeout <= reg_wdata;
                    PRBS_WORDS:   prbs_words   <= reg_wdata[11:0];
                    ERR_LIMIT:    err_limit    <= reg_wdata;
                    TRIM_CODE: begin
                        trim_even_code <= reg_wdata[5:0];
                        trim_odd_code  <= reg_wdata[13:8];
                    end
                    OFFSET_CAL: begin
                        cal_window <= reg_wdata[3:0];
                        cal_settle <= reg_wdata[7:4];
                    end
                    WAIT_TIMEOUT: wait_timeout <= reg_wdata;
                    default: ;
                endcase
        end

    // Read, one clock after the address
    always_ff @(posedge ckw or negedge rst_n)
        if (!rst_n)
            reg_rdata <= '0;
        else
            case (reg_addr)
                CTRL:         reg_rdata <= {9'd0, trim_override, 1'b0, elev_override, tap_override,
                                            agc_override, agc_track, 1'b0};
                AGC_CODE:     reg_rdata <= {10'd0, agc_code};
                TAP_CODE:     reg_rdata <= {10'd0, tap_code};
                ELEV_CODE:    reg_rdata <= {11'd0, elev_code};
                LOCK_BAND:    reg_rdata <= {10'd0, lock_band};
                AGC_TIMEOUT:  reg_rdata <= agc_timeout;
                TAP_TIMEOUT:  reg_rdata <= tap_timeout;
                PRBS_TIMEOUT: reg_rdata <= prbs_timeout;
                PRBS_WORDS:   reg_rdata <= {4'd0, prbs_words};
                ERR_LIMIT:    reg_rdata <= err_limit;
                TRIM_CODE:    reg_rdata <= {2'd0, trim_odd_code, 2'd0, trim_even_code};
                OFFSET_CAL:   reg_rdata <= {8'd0, cal_settle, cal_window};
                WAIT_TIMEOUT: reg_rdata <= wait_timeout;
                STATUS:       reg_rdata <= status;
                ERR_COUNT:    reg_rdata <= err_count;
                ONES_COUNT:   reg_rdata <= ones_count;
                WORD_COUNT:   reg_rdata <= word_count;
                DECISIONS:    reg_rdata <= decisions;
                AGC_STATUS:   reg_rdata <= {2'd0, agc_locked_code, 1'b0, agc_fast, agc_live};
                LMS_STATUS:   reg_rdata <= {2'd0, elev_pinned, elev_live, 1'b0, tap_pinned, tap_live};
                TRIM_STATUS:  reg_rdata <= {cal_done, railed_odd, trim_odd_live, 1'b0, railed_even,
                                            trim_even_live};
                default:      reg_rdata <= '0;
            endcase

endmodule

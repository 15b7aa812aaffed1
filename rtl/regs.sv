// APB register block on pclk with every lane code, its override and the status.
module regs (
    input  logic         pclk,
    input  logic         rst_n,

    // APB
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,

    // CONTROL
    output logic         run,
    output logic         restart,           // one pclk cycle
    output logic         clear_toggle,      // toggles on each clear of the error count
    output logic         pattern,           // dout from the PRBS7 generator
    output logic [3:0]   trim,
    output logic [2:0]   ctle,
    output logic         trim_override,
    output logic         ctle_override,
    output logic         cal_override,
    output logic         cal_value,
    output logic         pi_override,
    output logic [5:0]   pi_value,
    output logic [7:0]   threshold_override,
    output logic [63:0]  threshold_value,
    output logic [7:0]   offset_override,
    output logic [55:0]  offset_value,
    output logic [23:0]  bias_wait,
    output logic [23:0]  step_timeout,
    output logic [15:0]  clock_timeout,
    output logic [7:0]   settle_words,
    output logic [3:0]   average_log2,
    output logic [7:0]   level_init,
    output logic [15:0]  track_words,
    output logic [15:0]  measure_words,
    output logic [2:0]   cdr_words,
    output logic [2:0]   lock_span,
    output logic [7:0]   lock_periods,
    output logic [5:0]   vote_threshold,
    output logic [3:0]   fast_log2,

    // STATUS
    input  logic [3:0]   state,
    input  logic [3:0]   fault_code,
    input  logic         clock_alive,
    input  logic         locked,
    input  logic         aligned,
    input  logic [1:0]   position,
    input  logic         prbs_sync,
    input  logic [7:0]   cal_fault,
    input  logic [31:0]  error_count,
    input  logic [5:0]   pi_code,
    input  logic [63:0]  threshold,
    input  logic [55:0]  offset,
    input  logic [95:0]  level
);

    // ADDRESSES
    localparam logic [7:0] ADDRESS_CONTROL       = 8'h00;
    localparam logic [7:0] ADDRESS_STATUS        = 8'h04;
    localparam logic [7:0] ADDRESS_ERRORS        = 8'h08;
    localparam logic [7:0] ADDRESS_LANE          = 8'h0C;
    localparam logic [7:0] ADDRESS_PI            = 8'h10;
    localparam logic [7:0] ADDRESS_BIAS_WAIT     = 8'h14;
    localparam logic [7:0] ADDRESS_STEP_TIMEOUT  = 8'h18;
    localparam logic [7:0] ADDRESS_CLOCK_TIMEOUT = 8'h1C;
    localparam logic [7:0] ADDRESS_CAL           = 8'h20;
    localparam logic [7:0] ADDRESS_WORDS         = 8'h24;
    localparam logic [7:0] ADDRESS_CDR           = 8'h28;
    localparam logic [7:0] ADDRESS_SLICER_SET    = 8'h40;   // + 4 k
    localparam logic [7:0] ADDRESS_SLICER        = 8'h60;   // + 4 k, read only

    logic write;
    logic [2:0] slicer;

    assign write = psel && penable && pwrite;
    assign slicer = paddr[4:2];
    assign pready = 1'b1;

    // WRITE
    always_ff @(posedge pclk or negedge rst_n)
        if (!rst_n) begin
            run <= 1'b1;
            restart <= 1'b0;
            clear_toggle <= 1'b0;
            pattern <= 1'b0;
            trim <= '0;
            ctle <= '0;
            trim_override <= 1'b0;
            ctle_override <= 1'b0;
            cal_override <= 1'b0;
            cal_value <= 1'b0;
            pi_override <= 1'b0;
            pi_value <= '0;
            threshold_override <= '0;
            threshold_value <= '0;
            offset_override <= '0;
            offset_value <= '0;
            bias_wait <= 24'd1024;
            step_timeout <= 24'h10_0000;
            clock_timeout <= 16'd1024;
            settle_words <= 8'd16;
            average_log2 <= 4'd4;
            level_init <= 8'd48;
            track_words <= 16'd2048;
            measure_words <= 16'd2048;
            cdr_words <= 3'd3;
            lock_span <= 3'd3;
            lock_periods <= 8'd255;
            vote_threshold <= 6'd8;
            fast_log2 <= 4'd10;
        end else begin
            restart <= 1'b0;
            if (write)
                case (paddr)
                    ADDRESS_CONTROL: begin
                        run <= pwdata[0];
                        restart <= pwdata[1];
                        if (pwdata[2]) clear_toggle <= ~clear_toggle;
                        pattern <= pwdata[3];
                    end
                    ADDRESS_LANE: begin
                        trim <= pwdata[3:0];
                        ctle <= pwdata[6:4];
                        trim_override <= pwdata[8];
                        ctle_override <= pwdata[9];
                        cal_override <= pwdata[12];
                        cal_value <= pwdata[13];
                    end
                    ADDRESS_PI: begin
                        pi_value <= pwdata[5:0];
                        pi_override <= pwdata[8];
                    end
                    ADDRESS_BIAS_WAIT: bias_wait <= pwdata[23:0];
                    ADDRESS_STEP_TIMEOUT: step_timeout <= pwdata[23:0];
                    ADDRESS_CLOCK_TIMEOUT: clock_timeout <= pwdata[15:0];
                    ADDRESS_CAL: begin
                        settle_words <= pwdata[7:0];
                        average_log2 <= pwdata[11:8];
                        level_init <= pwdata[23:16];
                    end
                    ADDRESS_WORDS: begin
                        track_words <= pwdata[15:0];
                        measure_words <= pwdata[31:16];
                    end
                    ADDRESS_CDR: begin
                        cdr_words <= pwdata[2:0];
                        lock_span <= pwdata[6:4];
                        lock_periods <= pwdata[15:8];
                        vote_threshold <= pwdata[21:16];
                        fast_log2 <= pwdata[27:24];
                    end
                    default:
                        if (paddr[7:5] == ADDRESS_SLICER_SET[7:5] && paddr[1:0] == 2'd0) begin
                            threshold_value[8 * slicer +: 8] <= pwdata[7:0];
                            offset_value[7 * slicer +: 7] <= pwdata[14:8];
                            threshold_override[slicer] <= pwdata[16];
                            offset_override[slicer] <= pwdata[17];
                        end
                endcase
        end

    // READ
    always_comb begin
        prdata = '0;
        case (paddr)
            ADDRESS_CONTROL: prdata[3:0] = {pattern, 2'b00, run};
            ADDRESS_STATUS: begin
                prdata[3:0] = state;
                prdata[7:4] = fault_code;
                prdata[8] = clock_alive;
                prdata[9] = locked;
                prdata[10] = aligned;
                prdata[11] = prbs_sync;
                prdata[13:12] = position;
                prdata[23:16] = cal_fault;
            end
            ADDRESS_ERRORS: prdata = error_count;
            ADDRESS_LANE: begin
                prdata[3:0] = trim;
                prdata[6:4] = ctle;
                prdata[8] = trim_override;
                prdata[9] = ctle_override;
                prdata[12] = cal_override;
                prdata[13] = cal_value;
            end
            ADDRESS_PI: begin
                prdata[5:0] = pi_value;
                prdata[8] = pi_override;
                prdata[21:16] = pi_code;
            end
            ADDRESS_BIAS_WAIT: prdata[23:0] = bias_wait;
            ADDRESS_STEP_TIMEOUT: prdata[23:0] = step_timeout;
            ADDRESS_CLOCK_TIMEOUT: prdata[15:0] = clock_timeout;
            ADDRESS_CAL: begin
                prdata[7:0] = settle_words;
                prdata[11:8] = average_log2;
                prdata[23:16] = level_init;
            end
            ADDRESS_WORDS: prdata = {measure_words, track_words};
            ADDRESS_CDR: begin
                prdata[2:0] = cdr_words;
                prdata[6:4] = lock_span;
                prdata[15:8] = lock_periods;
                prdata[21:16] = vote_threshold;
                prdata[27:24] = fast_log2;
            end
            default:
                if (paddr[1:0] == 2'd0 && paddr[7:5] == ADDRESS_SLICER_SET[7:5]) begin
                    prdata[7:0] = threshold_value[8 * slicer +: 8];
                    prdata[14:8] = offset_value[7 * slicer +: 7];
                    prdata[16] = threshold_override[slicer];
                    prdata[17] = offset_override[slicer];
                end else if (paddr[1:0] == 2'd0 && paddr[7:5] == ADDRESS_SLICER[7:5]) begin
                    prdata[7:0] = threshold[8 * slicer +: 8];
                    prdata[14:8] = offset[7 * slicer +: 7];
                    prdata[27:16] = level[12 * slicer +: 12];
                end
        endcase
    end

endmodule

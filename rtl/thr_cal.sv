// Offset null, outer-level tracking and threshold placement for the eight slicers.
module thr_cal
    import rx_pkg::*;
(
    input  logic         clk250,
    input  logic         rst_n,

    // captured word
    input  logic [63:0]  msb,
    input  logic [63:0]  lsb,
    input  logic [7:0]   error_a,
    input  logic [7:0]   error_b,

    // command
    input  logic [2:0]   command,
    input  logic         start,             // one cycle when command is new
    output logic         done,

    // settings
    input  logic [7:0]   settle_words,
    input  logic [3:0]   average_log2,      // words a search step averages, as a power of 2
    input  logic [15:0]  track_words,
    input  logic [15:0]  measure_words,
    input  logic [7:0]   level_init,        // outer level at the start of tracking, DAC steps

    // overrides
    input  logic         cal_override,
    input  logic         cal_value,
    input  logic [7:0]   threshold_override,
    input  logic [63:0]  threshold_value,   // 8 bits a slicer, two's complement
    input  logic [7:0]   offset_override,
    input  logic [55:0]  offset_value,      // 7 bits a slicer, two's complement

    // lane codes, slicers a1 a2 a3 ae b1 b2 b3 be
    output logic         cal,
    output logic [63:0]  threshold,
    output logic [55:0]  offset,

    // status
    output logic [7:0]   fault,             // no trim code nulls the slicer
    output logic [1:0]   cdr_banks,         // bank B, bank A: error slicer at the outer level
    output logic [95:0]  level              // 12 bits a slicer, 1/16 DAC step
);

    localparam int FRACTION = 4;               // level bits below one DAC step
    localparam logic [11:0] LEVEL_MAX = 12'd2032;  // 127 steps
    localparam logic [11:0] TWO_THIRDS = 12'd683;  // 2/3 in units of 1/1024

    localparam logic [3:0] PHASE_HOLD          = 4'd0;
    localparam logic [3:0] PHASE_SEARCH_SET    = 4'd1;
    localparam logic [3:0] PHASE_SEARCH_SETTLE = 4'd2;
    localparam logic [3:0] PHASE_SEARCH_COUNT  = 4'd3;
    localparam logic [3:0] PHASE_SEARCH_DECIDE = 4'd4;
    localparam logic [3:0] PHASE_TRACK         = 4'd5;
    localparam logic [3:0] PHASE_RETRACK       = 4'd6;
    localparam logic [3:0] PHASE_UPPER         = 4'd7;
    localparam logic [3:0] PHASE_UPPER_DIVIDE  = 4'd8;
    localparam logic [3:0] PHASE_LOWER         = 4'd9;
    localparam logic [3:0] PHASE_LOWER_DIVIDE  = 4'd10;

    // slicer numbers
    localparam int LOWER = 0, MIDDLE = 1, UPPER = 2, ERROR = 3;

    logic [3:0]  phase;
    logic        pass;              // 0: a1 a2 ae b1 b2 be, 1: a3 b3
    logic [2:0]  bit_index;
    logic [15:0] word_count;
    logic        bank;              // bank being measured after lock, 0 = A

    logic [6:0]  search [8];        // offset binary, code = search - 64
    logic signed [6:0] offset_code [8];
    logic [15:0] ones [8];

    logic signed [11:0] error_level [2];
    logic signed [11:0] own_upper [2];   // a3, b3 in their own DAC steps
    logic signed [11:0] own_lower [2];   // a1, b1, negative
    logic [11:0] gain_upper [2];         // 2/3 of own level over error level, 1/1024
    logic [11:0] gain_lower [2];

    // WORD STATISTICS
    function automatic logic [5:0] count_ones(input logic [63:0] bits, input logic odd);
        logic [5:0] total;
        total = '0;
        for (int symbol = 0; symbol < 64; symbol += 2) total += {5'd0, bits[symbol + odd]};
        return total;
    endfunction

    function automatic logic [3:0] count_error(input logic [7:0] bits);
        logic [3:0] total;
        total = '0;
        for (int group = 0; group < 8; group++) total += {3'd0, bits[group]};
        return total;
    endfunction

    logic [5:0] word_ones [8];

    always_comb begin
        word_ones[0] = count_ones(lsb, 1'b1);
        word_ones[1] = count_ones(msb, 1'b1);
        word_ones[2] = count_ones(lsb, 1'b1);
        word_ones[3] = {2'd0, count_error(error_a)};
        word_ones[4] = count_ones(lsb, 1'b0);
        word_ones[5] = count_ones(msb, 1'b0);
        word_ones[6] = count_ones(lsb, 1'b0);
        word_ones[7] = {2'd0, count_error(error_b)};
    end

    // votes at the error bits' symbols, 1/16 step each
    //   error:  +3 symbols, error bit high raises the error slicer
    //   upper:  error slicer standing in at 2/3, MSB and error high mark a +3 symbol, and the
    //           outer data slicer reads not-LSB there because t1 reads one
    //   lower:  error slicer standing in at -2/3, MSB and error low mark a -3 symbol, and the
    //           outer data slicer reads LSB there because t3 reads zero
    logic signed [4:0] error_votes [2];
    logic signed [4:0] upper_votes [2];
    logic signed [4:0] lower_votes [2];

    logic [7:0] vote_error [2];
    logic [7:0] vote_msb [2];
    logic [7:0] vote_lsb [2];

    always_comb
        for (int group = 0; group < 8; group++) begin
            vote_error[0][group] = error_a[group];
            vote_msb[0][group] = msb[8 * group + 5];
            vote_lsb[0][group] = lsb[8 * group + 5];
            vote_error[1][group] = error_b[group];
            vote_msb[1][group] = msb[8 * group + 4];
            vote_lsb[1][group] = lsb[8 * group + 4];
        end

    always_comb
        for (int side = 0; side < 2; side++) begin
            error_votes[side] = '0;
            upper_votes[side] = '0;
            lower_votes[side] = '0;
            for (int group = 0; group < 8; group++) begin
                if (vote_msb[side][group] && !vote_lsb[side][group])
                    error_votes[side] += vote_error[side][group] ? 5'sd1 : -5'sd1;
                if (vote_msb[side][group] && vote_error[side][group])
                    upper_votes[side] += !vote_lsb[side][group] ? 5'sd1 : -5'sd1;
                if (!vote_msb[side][group] && !vote_error[side][group])
                    lower_votes[side] += vote_lsb[side][group] ? 5'sd1 : -5'sd1;
            end
        end

    function automatic logic signed [11:0] clamp_level(input logic signed [12:0] value,
                                                       input logic negative);
        if (negative) begin
            if (value > 0) return '0;
            if (value < -$signed({1'b0, LEVEL_MAX})) return -$signed(LEVEL_MAX);
        end else begin
            if (value < 0) return '0;
            if (value > $signed({1'b0, LEVEL_MAX})) return $signed(LEVEL_MAX);
        end
        return value[11:0];
    endfunction

    // THRESHOLD ARITHMETIC
    function automatic logic signed [7:0] round_level(input logic signed [11:0] value);
        logic signed [12:0] rounded;
        rounded = ($signed({value[11], value}) + 13'sd8) >>> FRACTION;
        if (rounded > 13'sd127) return 8'sd127;
        if (rounded < -13'sd127) return -8'sd127;
        return rounded[7:0];
    endfunction

    function automatic logic signed [7:0] scaled(input logic signed [11:0] value,
                                                 input logic [11:0] gain);
        logic [23:0] product;
        product = $unsigned(value) * gain;
        return round_level(12'(product >> 10));
    endfunction

    // DIVIDER
    // gain = |own| x 683 / error level, restoring, one quotient bit a cycle
    logic [4:0]  divide_count;
    logic [20:0] quotient;
    logic [11:0] remainder;
    logic [11:0] divisor;
    logic [12:0] trial;
    logic        dividing;

    logic [11:0] divide_magnitude;
    logic [11:0] divide_gain;

    assign trial = {remainder, quotient[20]} - {1'b0, divisor};
    assign divide_magnitude = phase == PHASE_UPPER_DIVIDE ? own_upper[bank] : -own_lower[bank];

    // an error level under one step leaves the gain at 2/3
    assign divide_gain = divisor < 12'd16 ? TWO_THIRDS
                       : quotient > 21'd4095 ? 12'd4095 : quotient[11:0];

    // PHASE SEQUENCE
    logic [15:0] average_words;
    logic [15:0] half_data;
    logic [15:0] half_error;
    logic [7:0]  searched;
    logic [6:0]  trial_bit;

    // at most 1024 words, so the ones of a data slicer fit 16 bits
    logic [3:0]  average_shift;

    assign average_shift = average_log2 > 4'd10 ? 4'd10 : average_log2;
    assign average_words = 16'd1 << average_shift;
    assign half_data = 16'd16 << average_shift;
    assign half_error = 16'd4 << average_shift;
    assign searched = pass ? 8'b0100_0100 : 8'b1011_1011;
    assign trial_bit = 7'd1 << bit_index;

    // more ones than zeros: the trim is still below the offset
    logic [6:0] kept [8];

    always_comb
        for (int k = 0; k < 8; k++)
            kept[k] = ones[k] > ((k % 4 == ERROR) ? half_error : half_data)
                    ? search[k] | trial_bit : search[k];

    function automatic logic signed [6:0] trim_code(input logic [6:0] value);
        return value == 7'd0 ? -7'sd63 : $signed(value - 7'd64);
    endfunction

    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n) begin
            phase <= PHASE_HOLD;
            done <= 1'b0;
            pass <= 1'b0;
            bit_index <= 3'd6;
            word_count <= '0;
            bank <= 1'b0;
            fault <= '0;
            for (int k = 0; k < 8; k++) begin
                search[k] <= 7'd64;
                offset_code[k] <= '0;
                ones[k] <= '0;
            end
            for (int side = 0; side < 2; side++) begin
                error_level[side] <= '0;
                own_upper[side] <= '0;
                own_lower[side] <= '0;
                gain_upper[side] <= TWO_THIRDS;
                gain_lower[side] <= TWO_THIRDS;
            end
            divide_count <= '0;
            quotient <= '0;
            remainder <= '0;
            divisor <= '0;
            dividing <= 1'b0;
        end else begin
            // tracking of the error slicers runs in every phase after the offsets, but not
            // in a bank whose error slicer stands in for a data slicer
            if (phase >= PHASE_TRACK)
                for (int side = 0; side < 2; side++)
                    if (!(phase >= PHASE_UPPER && bank == side[0]))
                        error_level[side] <= clamp_level(
                            {error_level[side][11], error_level[side]}
                            + {{8{error_votes[side][4]}}, error_votes[side]}, 1'b0);

            if (start) begin
                done <= 1'b0;
                word_count <= '0;
                case (command)
                    COMMAND_OFFSET: begin
                        phase <= PHASE_SEARCH_SET;
                        pass <= 1'b0;
                        bit_index <= 3'd6;
                        fault <= '0;
                        for (int k = 0; k < 8; k++) begin
                            search[k] <= '0;
                            offset_code[k] <= '0;
                        end
                    end
                    COMMAND_TRACK: begin
                        phase <= PHASE_TRACK;
                        for (int side = 0; side < 2; side++) begin
                            error_level[side] <= {level_init, 4'd0};
                            gain_upper[side] <= TWO_THIRDS;
                            gain_lower[side] <= TWO_THIRDS;
                        end
                    end
                    COMMAND_MEASURE: begin
                        phase <= PHASE_RETRACK;
                        bank <= 1'b0;
                    end
                    COMMAND_LOCK, COMMAND_ALIGN, COMMAND_MISSION: begin
                        phase <= PHASE_TRACK;
                        done <= 1'b1;
                    end
                    default: begin
                        phase <= PHASE_HOLD;
                        done <= 1'b1;
                    end
                endcase
            end else begin
                case (phase)
                    // OFFSET SEARCH
                    PHASE_SEARCH_SET: begin
                        for (int k = 0; k < 8; k++)
                            if (searched[k]) offset_code[k] <= trim_code(search[k] | trial_bit);
                        word_count <= '0;
                        phase <= PHASE_SEARCH_SETTLE;
                    end
                    PHASE_SEARCH_SETTLE: begin
                        word_count <= word_count + 16'd1;
                        if (word_count + 16'd1 >= {8'd0, settle_words}) begin
                            word_count <= '0;
                            for (int k = 0; k < 8; k++) ones[k] <= '0;
                            phase <= PHASE_SEARCH_COUNT;
                        end
                    end
                    PHASE_SEARCH_COUNT: begin
                        for (int k = 0; k < 8; k++) ones[k] <= ones[k] + {10'd0, word_ones[k]};
                        word_count <= word_count + 16'd1;
                        if (word_count + 16'd1 >= average_words) phase <= PHASE_SEARCH_DECIDE;
                    end
                    PHASE_SEARCH_DECIDE: begin
                        for (int k = 0; k < 8; k++)
                            if (searched[k]) begin
                                search[k] <= kept[k];
                                if (bit_index == 3'd0) begin
                                    offset_code[k] <= trim_code(kept[k]);
                                    fault[k] <= kept[k] == 7'd0 || kept[k] == 7'd127;
                                end
                            end
                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 3'd1;
                            phase <= PHASE_SEARCH_SET;
                        end else if (!pass) begin
                            pass <= 1'b1;
                            bit_index <= 3'd6;
                            phase <= PHASE_SEARCH_SET;
                        end else begin
                            pass <= 1'b0;
                            phase <= PHASE_HOLD;
                            done <= 1'b1;
                        end
                    end

                    // PRE-LOCK TRACKING
                    PHASE_TRACK: begin
                        if (!done) begin
                            word_count <= word_count + 16'd1;
                            if (word_count + 16'd1 >= track_words) done <= 1'b1;
                        end
                    end

                    // Both error levels track at the lock point before a bank is measured,
                    // because a lock step can end before they have left the levels of the
                    // start phase, and each stored ratio divides by its bank's error level.
                    PHASE_RETRACK: begin
                        word_count <= word_count + 16'd1;
                        if (word_count + 16'd1 >= track_words) begin
                            word_count <= '0;
                            own_upper[0] <= error_level[0];
                            phase <= PHASE_UPPER;
                        end
                    end

                    // OWN LEVELS AFTER LOCK, ONE BANK AT A TIME
                    PHASE_UPPER: begin
                        own_upper[bank] <= clamp_level(
                            {own_upper[bank][11], own_upper[bank]}
                            + {{8{upper_votes[bank][4]}}, upper_votes[bank]}, 1'b0);
                        word_count <= word_count + 16'd1;
                        if (word_count + 16'd1 >= measure_words) begin
                            word_count <= '0;
                            phase <= PHASE_UPPER_DIVIDE;
                        end
                    end
                    PHASE_LOWER: begin
                        own_lower[bank] <= clamp_level(
                            {own_lower[bank][11], own_lower[bank]}
                            + {{8{lower_votes[bank][4]}}, lower_votes[bank]}, 1'b1);
                        word_count <= word_count + 16'd1;
                        if (word_count + 16'd1 >= measure_words) begin
                            word_count <= '0;
                            phase <= PHASE_LOWER_DIVIDE;
                        end
                    end
                    PHASE_UPPER_DIVIDE, PHASE_LOWER_DIVIDE: begin
                        if (!dividing) begin
                            quotient <= 21'(divide_magnitude * TWO_THIRDS);
                            remainder <= '0;
                            divisor <= error_level[bank];
                            divide_count <= 5'd21;
                            dividing <= 1'b1;
                        end else if (divide_count != 5'd0) begin
                            divide_count <= divide_count - 5'd1;
                            if (!trial[12]) begin
                                remainder <= trial[11:0];
                                quotient <= {quotient[19:0], 1'b1};
                            end else begin
                                remainder <= {remainder[10:0], quotient[20]};
                                quotient <= {quotient[19:0], 1'b0};
                            end
                        end else begin
                            dividing <= 1'b0;
                            if (phase == PHASE_UPPER_DIVIDE) begin
                                gain_upper[bank] <= divide_gain;
                                own_lower[bank] <= -error_level[bank];
                                phase <= PHASE_LOWER;
                            end else begin
                                gain_lower[bank] <= divide_gain;
                                if (!bank) begin
                                    bank <= 1'b1;
                                    own_upper[1] <= error_level[1];
                                    phase <= PHASE_UPPER;
                                end else begin
                                    bank <= 1'b0;
                                    phase <= PHASE_TRACK;
                                    done <= 1'b1;
                                end
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end

    // CODES
    logic measuring;
    logic searching;
    logic upper_phase;
    logic lower_phase;
    logic signed [7:0] stand_in [2];
    logic signed [7:0] computed [8];

    assign measuring = phase >= PHASE_UPPER;
    assign searching = phase >= PHASE_SEARCH_SET && phase <= PHASE_SEARCH_DECIDE;
    assign upper_phase = phase == PHASE_UPPER || phase == PHASE_UPPER_DIVIDE;
    assign lower_phase = phase == PHASE_LOWER || phase == PHASE_LOWER_DIVIDE;

    always_comb
        for (int side = 0; side < 2; side++) begin
            stand_in[side] = scaled(error_level[side], TWO_THIRDS);
            computed[4 * side + MIDDLE] = '0;
            if (searching) begin
                // the outer slicer not searched is parked at its highest code, so that
                // LSB = t1 xor t3 shows the other one alone
                computed[4 * side + LOWER] = pass ? 8'sd127 : 8'sd0;
                computed[4 * side + UPPER] = pass ? 8'sd0 : 8'sd127;
                computed[4 * side + ERROR] = '0;
            end else if (measuring && bank == side[0] && upper_phase) begin
                computed[4 * side + LOWER] = -scaled(error_level[side], gain_lower[side]);
                computed[4 * side + UPPER] = round_level(own_upper[side]);
                computed[4 * side + ERROR] = stand_in[side];
            end else if (measuring && bank == side[0] && lower_phase) begin
                computed[4 * side + LOWER] = round_level(own_lower[side]);
                computed[4 * side + UPPER] = scaled(error_level[side], gain_upper[side]);
                computed[4 * side + ERROR] = -stand_in[side];
            end else begin
                computed[4 * side + LOWER] = -scaled(error_level[side], gain_lower[side]);
                computed[4 * side + UPPER] = scaled(error_level[side], gain_upper[side]);
                computed[4 * side + ERROR] = round_level(error_level[side]);
            end
        end

    function automatic logic signed [7:0] limit_threshold(input logic [7:0] value);
        return value == 8'h80 ? -8'sd127 : $signed(value);
    endfunction

    function automatic logic signed [6:0] limit_offset(input logic [6:0] value);
        return value == 7'h40 ? -7'sd63 : $signed(value);
    endfunction

    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n) begin
            cal <= 1'b0;
            threshold <= '0;
            offset <= '0;
        end else begin
            cal <= cal_override ? cal_value : searching;
            for (int k = 0; k < 8; k++) begin
                threshold[8 * k +: 8] <= threshold_override[k]
                    ? limit_threshold(threshold_value[8 * k +: 8]) : computed[k];
                offset[7 * k +: 7] <= offset_override[k]
                    ? limit_offset(offset_value[7 * k +: 7]) : offset_code[k];
            end
        end

    // STATUS
    assign cdr_banks = {!(measuring && bank), !(measuring && !bank)};

    always_comb
        for (int side = 0; side < 2; side++) begin
            level[48 * side +: 12] = own_lower[side];
            level[48 * side + 12 +: 12] = '0;
            level[48 * side + 24 +: 12] = own_upper[side];
            level[48 * side + 36 +: 12] = error_level[side];
        end

endmodule

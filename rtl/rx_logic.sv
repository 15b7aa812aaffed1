// Receiver logic: capture, 1:2, alignment, PRBS7, calibration, CDR, sequencer and registers.
module rx_logic
    import rx_pkg::*;
(
    input  logic         rst_n,

    // HOST
    input  logic         pclk,
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,

    // WORDS
    input  logic         clk250,
    input  logic [143:0] din,
    output logic [255:0] dout,
    output logic         word_clk,

    // LANE CODES
    output logic [3:0]   trim,                  // t0 .. t3
    output logic         cal,
    output logic [2:0]   ctle,                  // eq0 .. eq2
    output logic [5:0]   pi_code,
    output logic [15:0]  pi_weights,            // w0 .. w15
    output logic         pi_qi,
    output logic         pi_qq,
    output logic [55:0]  threshold_magnitude,   // th0 .. th6 of a1 a2 a3 ae b1 b2 b3 be
    output logic [7:0]   threshold_sign,        // ths
    output logic [47:0]  offset_magnitude,      // of0 .. of5
    output logic [7:0]   offset_sign            // ofs
);

    // RESETS
    logic host_rst_n;
    logic word_rst_n;

    reset_sync host_reset (.clk(pclk), .rst_n(rst_n), .rst_sync_n(host_rst_n));
    reset_sync word_reset (.clk(clk250), .rst_n(rst_n), .rst_sync_n(word_rst_n));

    // REGISTERS
    logic        run, restart, clear_toggle, pattern;
    logic [3:0]  trim_value;
    logic [2:0]  ctle_value;
    logic        trim_override, ctle_override, cal_override, cal_value, pi_override;
    logic [5:0]  pi_value;
    logic [7:0]  threshold_override, offset_override;
    logic [63:0] threshold_value;
    logic [55:0] offset_value;
    logic [23:0] bias_wait, step_timeout;
    logic [15:0] clock_timeout;
    logic [7:0]  settle_words, level_init, lock_periods;
    logic [5:0]  vote_threshold;
    logic [3:0]  fast_log2;
    logic [3:0]  average_log2;
    logic [15:0] track_words, measure_words;
    logic [2:0]  cdr_words, lock_span;

    logic [3:0]  state, fault_code;
    logic        clock_alive;
    logic [2:0]  command;
    logic [3:0]  command_id;

    // status as seen on pclk
    logic [3:0]  host_done_id;
    logic [7:0]  host_cal_fault;
    logic [63:0] host_threshold;
    logic [55:0] host_offset;
    logic [95:0] host_level;
    logic [5:0]  host_pi_code;
    logic        host_locked, host_aligned, host_prbs_sync;
    logic [1:0]  host_position;
    logic [31:0] host_errors;

    regs registers (
        .pclk(pclk), .rst_n(host_rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready),
        .run(run), .restart(restart), .clear_toggle(clear_toggle), .pattern(pattern),
        .trim(trim_value), .ctle(ctle_value), .trim_override(trim_override),
        .ctle_override(ctle_override), .cal_override(cal_override), .cal_value(cal_value),
        .pi_override(pi_override), .pi_value(pi_value),
        .threshold_override(threshold_override), .threshold_value(threshold_value),
        .offset_override(offset_override), .offset_value(offset_value),
        .bias_wait(bias_wait), .step_timeout(step_timeout), .clock_timeout(clock_timeout),
        .settle_words(settle_words), .average_log2(average_log2), .level_init(level_init),
        .track_words(track_words), .measure_words(measure_words),
        .cdr_words(cdr_words), .lock_span(lock_span), .lock_periods(lock_periods),
        .vote_threshold(vote_threshold), .fast_log2(fast_log2),
        .state(state), .fault_code(fault_code), .clock_alive(clock_alive),
        .locked(host_locked), .aligned(host_aligned), .position(host_position),
        .prbs_sync(host_prbs_sync), .cal_fault(host_cal_fault), .error_count(host_errors),
        .pi_code(host_pi_code), .threshold(host_threshold), .offset(host_offset),
        .level(host_level)
    );

    // SEQUENCER
    logic heartbeat;
    logic heartbeat_sync;

    sync_bit heartbeat_synchroniser (
        .clk(pclk), .rst_n(host_rst_n), .in(heartbeat), .out(heartbeat_sync)
    );

    sequencer steps (
        .pclk(pclk), .rst_n(host_rst_n),
        .run(run), .restart(restart), .bias_wait(bias_wait), .step_timeout(step_timeout),
        .clock_timeout(clock_timeout), .heartbeat(heartbeat_sync), .done_id(host_done_id),
        .cal_fault(host_cal_fault),
        .state(state), .fault_code(fault_code), .command(command), .command_id(command_id),
        .clock_alive(clock_alive)
    );

    // PCLK TO WORD DOMAIN
    localparam int CONTROL_WIDTH = 3 + 4 + 4 + 3 + 5 + 6 + 8 + 64 + 8 + 56 + 8 + 4 + 16 + 16
                                 + 8 + 3 + 3 + 8 + 6 + 4 + 1 + 1;

    logic [CONTROL_WIDTH-1:0] control_host, control_word;

    assign control_host = {
        command, command_id, trim_value, ctle_value,
        trim_override, ctle_override, cal_override, cal_value, pi_override, pi_value,
        threshold_override, threshold_value, offset_override, offset_value,
        settle_words, average_log2, track_words, measure_words, level_init,
        cdr_words, lock_span, lock_periods, vote_threshold, fast_log2, pattern, clear_toggle
    };

    cdc_bus #(.WIDTH(CONTROL_WIDTH)) control_crossing (
        .source_clk(pclk), .source_rst_n(host_rst_n), .source_data(control_host),
        .destination_clk(clk250), .destination_rst_n(word_rst_n),
        .destination_data(control_word)
    );

    logic [2:0]  word_command;
    logic [3:0]  word_command_id;
    logic [3:0]  word_trim;
    logic [2:0]  word_ctle;
    logic        word_trim_override, word_ctle_override, word_cal_override, word_cal_value;
    logic        word_pi_override;
    logic [5:0]  word_pi_value;
    logic [7:0]  word_threshold_override, word_offset_override;
    logic [63:0] word_threshold_value;
    logic [55:0] word_offset_value;
    logic [7:0]  word_settle_words, word_level_init, word_lock_periods;
    logic [5:0]  word_vote_threshold;
    logic [3:0]  word_fast_log2;
    logic [3:0]  word_average_log2;
    logic [15:0] word_track_words, word_measure_words;
    logic [2:0]  word_cdr_words, word_lock_span;
    logic        word_pattern, word_clear_toggle;

    assign {
        word_command, word_command_id, word_trim, word_ctle,
        word_trim_override, word_ctle_override, word_cal_override, word_cal_value,
        word_pi_override, word_pi_value,
        word_threshold_override, word_threshold_value, word_offset_override, word_offset_value,
        word_settle_words, word_average_log2, word_track_words, word_measure_words,
        word_level_init, word_cdr_words, word_lock_span, word_lock_periods, word_vote_threshold, word_fast_log2,
        word_pattern, word_clear_toggle
    } = control_word;

    // CAPTURE
    logic [63:0] msb, lsb;
    logic [7:0]  error_a, error_b;

    capture words (
        .clk250(clk250), .rst_n(word_rst_n), .din(din),
        .msb(msb), .lsb(lsb), .error_a(error_a), .error_b(error_b)
    );

    // COMMANDS IN THE WORD DOMAIN
    logic [3:0] active_id;
    logic [2:0] active_command;
    logic       start;
    logic       started;
    logic [3:0] done_id;
    logic       cal_done, cdr_locked, aligned;
    logic       clear_last;
    logic       clear_errors;
    logic       loaded;
    logic [3:0] loaded_trim;
    logic [2:0] loaded_ctle;

    assign start = word_command_id != active_id;

    always_ff @(posedge clk250 or negedge word_rst_n)
        if (!word_rst_n) begin
            active_id <= '0;
            active_command <= COMMAND_IDLE;
            started <= 1'b0;
            done_id <= '0;
            clear_last <= 1'b0;
            loaded <= 1'b0;
            loaded_trim <= '0;
            loaded_ctle <= '0;
        end else begin
            clear_last <= word_clear_toggle;
            started <= start;
            if (start) begin
                active_id <= word_command_id;
                active_command <= word_command;
                if (word_command == COMMAND_LOAD) begin
                    loaded <= 1'b1;
                    loaded_trim <= word_trim;
                    loaded_ctle <= word_ctle;
                end
                if (word_command == COMMAND_IDLE) loaded <= 1'b0;
            end else if (!started && done_id != active_id) begin
                // wait a cycle after the start, so that the blocks' done flags are fresh
                case (active_command)
                    COMMAND_OFFSET, COMMAND_TRACK, COMMAND_MEASURE:
                        if (cal_done) done_id <= active_id;
                    COMMAND_LOCK: if (cdr_locked) done_id <= active_id;
                    COMMAND_ALIGN: if (aligned) done_id <= active_id;
                    default: done_id <= active_id;
                endcase
            end
        end

    assign clear_errors = (word_clear_toggle != clear_last)
                        || (start && word_command == COMMAND_MISSION);

    // heartbeat for the watchdog on pclk, a toggle every 32 words
    logic [5:0] beat;

    always_ff @(posedge clk250 or negedge word_rst_n)
        if (!word_rst_n) beat <= '0;
        else beat <= beat + 6'd1;

    assign heartbeat = beat[5];

    // CALIBRATION
    logic [63:0] threshold_code;
    logic [55:0] offset_code;
    logic [7:0]  cal_fault;
    logic [1:0]  cdr_banks;
    logic [95:0] level;

    thr_cal calibration (
        .clk250(clk250), .rst_n(word_rst_n),
        .msb(msb), .lsb(lsb), .error_a(error_a), .error_b(error_b),
        .command(word_command), .start(start), .done(cal_done),
        .settle_words(word_settle_words), .average_log2(word_average_log2),
        .track_words(word_track_words), .measure_words(word_measure_words),
        .level_init(word_level_init),
        .cal_override(word_cal_override), .cal_value(word_cal_value),
        .threshold_override(word_threshold_override), .threshold_value(word_threshold_value),
        .offset_override(word_offset_override), .offset_value(word_offset_value),
        .cal(cal), .threshold(threshold_code), .offset(offset_code),
        .fault(cal_fault), .cdr_banks(cdr_banks), .level(level)
    );

    // CDR
    logic cdr_enable;

    assign cdr_enable = active_command == COMMAND_LOCK || active_command == COMMAND_MEASURE
                     || active_command == COMMAND_ALIGN || active_command == COMMAND_MISSION;

    mm_cdr cdr (
        .clk250(clk250), .rst_n(word_rst_n),
        .msb(msb), .lsb(lsb), .error_a(error_a), .error_b(error_b),
        .enable(cdr_enable), .banks(cdr_banks), .words_per_step(word_cdr_words),
        .vote_threshold(word_vote_threshold), .fast_log2(word_fast_log2),
        .lock_span(word_lock_span), .lock_periods(word_lock_periods),
        .override(word_pi_override), .override_code(word_pi_value),
        .code(pi_code), .weights(pi_weights), .quadrant_i(pi_qi), .quadrant_q(pi_qq),
        .locked(cdr_locked)
    );

    // STATIC CODES
    always_ff @(posedge clk250 or negedge word_rst_n)
        if (!word_rst_n) begin
            trim <= '0;
            ctle <= '0;
        end else begin
            trim <= word_trim_override ? word_trim : loaded ? loaded_trim : 4'd0;
            ctle <= word_ctle_override ? word_ctle : loaded ? loaded_ctle : 3'd0;
        end

    // A high sign pin makes the slicer sink its DAC current from inn, which raises the
    // threshold, so the pin is high for a positive code and low for 0.
    function automatic logic [6:0] magnitude(input logic signed [7:0] value);
        return value < 0 ? 7'(-value) : value[6:0];
    endfunction

    function automatic logic positive(input logic signed [7:0] value);
        return value > 0;
    endfunction

    always_comb
        for (int k = 0; k < 8; k++) begin
            threshold_sign[k] = positive(threshold_code[8 * k +: 8]);
            threshold_magnitude[7 * k +: 7] = magnitude(threshold_code[8 * k +: 8]);
            offset_sign[k] = positive({offset_code[7 * k + 6], offset_code[7 * k +: 7]});
            offset_magnitude[6 * k +: 6] = 6'(magnitude({offset_code[7 * k + 6],
                                                         offset_code[7 * k +: 7]}));
        end

    // 1:2, ALIGNMENT AND PRBS7
    logic [255:0] data;
    logic [31:0]  errors;
    logic         data_valid;
    logic [255:0] aligned_data;
    logic         aligned_valid;
    logic [1:0]   position;
    logic [255:0] pattern_word;
    logic         prbs_sync;
    logic [31:0]  error_count;

    demux2 halves (
        .clk250(clk250), .rst_n(word_rst_n),
        .msb(msb), .lsb(lsb), .error_a(error_a), .error_b(error_b),
        .data(data), .errors(errors), .valid(data_valid)
    );

    aligner alignment (
        .clk250(clk250), .rst_n(word_rst_n), .data(data), .valid(data_valid),
        .request(active_command == COMMAND_ALIGN || active_command == COMMAND_MISSION),
        .aligned_data(aligned_data), .aligned_valid(aligned_valid), .aligned(aligned),
        .position(position)
    );

    prbs7 pattern_check (
        .clk250(clk250), .rst_n(word_rst_n), .valid(aligned_valid), .pattern(pattern_word),
        .data(aligned_data), .clear(clear_errors), .sync(prbs_sync), .errors(error_count)
    );

    // OUTPUT WORD
    // word_clk falls with each new word and rises half a word later, in the middle of it
    always_ff @(posedge clk250 or negedge word_rst_n)
        if (!word_rst_n) begin
            dout <= '0;
            word_clk <= 1'b0;
        end else begin
            word_clk <= !aligned_valid;
            if (aligned_valid) dout <= word_pattern ? pattern_word : aligned_data;
        end

    // WORD DOMAIN TO PCLK
    localparam int STATUS_WIDTH = 4 + 8 + 64 + 56 + 96 + 6 + 1 + 1 + 2 + 1 + 32;

    logic [STATUS_WIDTH-1:0] status_word, status_host;

    assign status_word = {
        done_id, cal_fault, threshold_code, offset_code, level, pi_code,
        cdr_locked, aligned, position, prbs_sync, error_count
    };

    cdc_bus #(.WIDTH(STATUS_WIDTH)) status_crossing (
        .source_clk(clk250), .source_rst_n(word_rst_n), .source_data(status_word),
        .destination_clk(pclk), .destination_rst_n(host_rst_n),
        .destination_data(status_host)
    );

    assign {
        host_done_id, host_cal_fault, host_threshold, host_offset, host_level, host_pi_code,
        host_locked, host_aligned, host_position, host_prbs_sync, host_errors
    } = status_host;

endmodule

// Unit testbench of thr_cal on behavioural slicers: offset search, range faults and levels.
`timescale 1ns / 1ps
module thr_cal_tb
    import rx_pkg::*;
;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic [63:0]  msb = '0, lsb = '0;
    logic [7:0]   error_a = '0, error_b = '0;
    logic [2:0]   command = COMMAND_IDLE;
    logic         start = 1'b0;
    logic         done;
    logic         cal;
    logic [63:0]  threshold;
    logic [55:0]  offset;
    logic [7:0]   fault;
    logic [1:0]   cdr_banks;
    logic [95:0]  level;

    int failures = 0;

    thr_cal dut (
        .clk250(clk), .rst_n(rst_n), .msb(msb), .lsb(lsb), .error_a(error_a),
        .error_b(error_b), .command(command), .start(start), .done(done),
        .settle_words(8'd2), .average_log2(4'd4), .track_words(16'd3000),
        .measure_words(16'd3000), .level_init(8'd40),
        .cal_override(1'b0), .cal_value(1'b0), .threshold_override('0),
        .threshold_value('0), .offset_override('0), .offset_value('0),
        .cal(cal), .threshold(threshold), .offset(offset), .fault(fault),
        .cdr_banks(cdr_banks), .level(level)
    );

    always #2 clk = ~clk;

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    // BEHAVIOURAL LANE
    // slicer k reads one when its input exceeds 2 mV x gain x threshold + 0.5 mV x trim less
    // its own offset; with cal the input is shorted
    real slicer_offset [8];
    real dac_gain [8];
    real outer_mv = 120.0;
    real noise_mv = 0.5;
    logic [31:0] seed = 32'h1234_5678;

    function automatic real uniform();
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return seed / 4294967296.0;
    endfunction

    function automatic real gaussian();
        return (uniform() + uniform() + uniform() + uniform() - 2.0) * 1.7320508;
    endfunction

    function automatic real threshold_mv(input int k);
        return 2.0 * dac_gain[k] * $signed(threshold[8 * k +: 8])
             + 0.5 * $signed(offset[7 * k +: 7]) - slicer_offset[k];
    endfunction

    real input_mv;
    logic [3:0] reads;
    int symbol_level;

    always @(negedge clk) begin
        for (int symbol = 0; symbol < 64; symbol++) begin
            symbol_level = 2 * $signed({1'b0, uniform() * 4 > 3.999 ? 2'd3 : 2'(int'($floor(uniform() * 4)))}) - 3;
            input_mv = cal ? 0.0 : outer_mv * symbol_level / 3.0;
            input_mv += noise_mv * gaussian();
            for (int slicer = 0; slicer < 4; slicer++)
                reads[slicer] = input_mv > threshold_mv(4 * (symbol % 2 == 1 ? 0 : 1) + slicer);
            msb[symbol] <= reads[1];
            lsb[symbol] <= reads[0] ^ reads[2];
            if (symbol % 8 == 5) error_a[symbol / 8] <= reads[3];
            if (symbol % 8 == 4) error_b[symbol / 8] <= reads[3];
        end
    end

    task automatic run(input logic [2:0] next_command, input int words);
        command = next_command;
        start = 1'b1;
        @(posedge clk);
        #0.5;
        start = 1'b0;
        for (int count = 0; count < words && !done; count++) @(posedge clk);
        #0.5;
        check(done, $sformatf("command %0d not done in %0d words", next_command, words));
    endtask

    task automatic reset_lane();
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #0.5 rst_n = 1'b1;
        @(posedge clk);
        #0.5;
    endtask

    string names [8] = '{"a1", "a2", "a3", "ae", "b1", "b2", "b3", "be"};

    initial begin
        int code;
        real error_mv;
        real expected;

        // OFFSETS OF BOTH SIGNS, t1 AND t3 OPPOSED
        slicer_offset = '{7.3, -4.1, -9.6, 2.2, -12.4, 0.3, 20.0, -15.0};
        dac_gain = '{1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0};
        noise_mv = 0.5;
        reset_lane();
        run(COMMAND_OFFSET, 5000);
        for (int k = 0; k < 8; k++) begin
            code = $signed(offset[7 * k +: 7]);
            $display("%s offset %6.2f mV code %3d", names[k], slicer_offset[k], code);
            check(code - 2.0 * slicer_offset[k] <= 1.0 && 2.0 * slicer_offset[k] - code <= 1.0,
                  $sformatf("%s: code %0d for %0.2f mV", names[k], code, slicer_offset[k]));
        end
        check(fault == '0, $sformatf("fault %b with every offset in range", fault));
        check(!cal, "cal left on");

        // OFFSETS BEYOND THE 31.5 mV TRIM
        slicer_offset = '{3.0, 40.0, -2.0, 1.0, -1.0, 5.0, -6.0, -35.0};
        reset_lane();
        run(COMMAND_OFFSET, 5000);
        $display("fault = %b", fault);
        check(fault == 8'b1000_0010, $sformatf("fault %b, expected a2 and be", fault));
        check($signed(offset[7 * 1 +: 7]) == 63 && $signed(offset[7 * 7 +: 7]) == -63,
              "rail codes for the slicers out of range");

        // LEVELS WITH DAC GAINS APART, THEN A GAIN DRIFT
        slicer_offset = '{1.2, -0.8, 2.5, -1.9, 0.4, 1.1, -2.2, 0.9};
        dac_gain = '{1.0, 1.0, 1.05, 0.95, 0.98, 1.0, 0.97, 1.03};
        noise_mv = 1.0;
        outer_mv = 120.0;
        reset_lane();
        run(COMMAND_OFFSET, 5000);
        run(COMMAND_TRACK, 4000);
        run(COMMAND_MEASURE, 17000);
        check(cdr_banks == 2'b11, "a bank left out of the CDR after the measurement");
        for (int k = 0; k < 8; k++) begin
            expected = (k % 4 == 0) ? -outer_mv * 2 / 3 : (k % 4 == 1) ? 0.0
                     : (k % 4 == 2) ? outer_mv * 2 / 3 : outer_mv;
            error_mv = threshold_mv(k) - expected;
            $display("%s threshold %4d, %7.2f mV against %7.2f", names[k],
                     $signed(threshold[8 * k +: 8]), threshold_mv(k), expected);
            check(error_mv <= 2.0 && error_mv >= -2.0,
                  $sformatf("%s: threshold off by %0.2f mV", names[k], error_mv));
        end

        outer_mv = 100.0;
        run(COMMAND_MISSION, 10);
        repeat (6000) @(posedge clk);
        #0.5;
        for (int k = 0; k < 8; k++) begin
            expected = (k % 4 == 0) ? -outer_mv * 2 / 3 : (k % 4 == 1) ? 0.0
                     : (k % 4 == 2) ? outer_mv * 2 / 3 : outer_mv;
            error_mv = threshold_mv(k) - expected;
            $display("%s after the drift %4d, %7.2f mV against %7.2f", names[k],
                     $signed(threshold[8 * k +: 8]), threshold_mv(k), expected);
            check(error_mv <= 2.0 && error_mv >= -2.0,
                  $sformatf("%s after the drift: threshold off by %0.2f mV", names[k],
                            error_mv));
        end

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "thr_cal_tb failed");
        $finish;
    end

endmodule

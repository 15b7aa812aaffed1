// Unit testbench of mm_cdr through capture: votes, threshold, N, the latency D, lock and decode.
`timescale 1ns / 1ps
module mm_cdr_tb;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic [143:0] din = '0;
    logic         enable = 1'b0;
    logic [1:0]   banks = 2'b11;
    logic [2:0]   words_per_step = 3'd3;
    logic [5:0]   vote_threshold = 6'd1;
    logic [7:0]   lock_periods = 8'd16;
    logic         override = 1'b0;
    logic [5:0]   override_code = '0;

    logic [63:0]  msb, lsb;
    logic [7:0]   error_a, error_b;
    logic [5:0]   code;
    logic [15:0]  weights;
    logic         quadrant_i, quadrant_q;
    logic         locked;

    int failures = 0;

    capture words (.clk250(clk), .rst_n(rst_n), .din(din), .msb(msb), .lsb(lsb),
                   .error_a(error_a), .error_b(error_b));
    mm_cdr dut (.clk250(clk), .rst_n(rst_n), .msb(msb), .lsb(lsb), .error_a(error_a),
                .error_b(error_b), .enable(enable), .banks(banks),
                .words_per_step(words_per_step), .vote_threshold(vote_threshold), .fast_log2(4'd0),
                .lock_span(3'd3), .lock_periods(lock_periods),
                .override(override), .override_code(override_code), .code(code),
                .weights(weights), .quadrant_i(quadrant_i), .quadrant_q(quadrant_q),
                .locked(locked));

    always #2 clk = ~clk;

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    // LANE WORDS
    // A +3 symbol at each error bit's index with unequal neighbours gives one vote a group:
    // error high with d(k-1) high votes +1 (early). Bank A's error bits sit at 8 j + 5 and
    // bank B's at 8 j + 4, so one word carries the votes of one bank only.
    function automatic logic [143:0] vote_word(input int votes, input logic bank_b);
        logic [63:0] word_msb;
        logic [63:0] word_lsb;
        logic [7:0] bits_a;
        logic [7:0] bits_b;
        logic [143:0] word;
        word_msb = '0;
        word_lsb = '0;
        bits_a = '0;
        bits_b = '0;
        for (int group = 0; group < 8; group++) begin
            if (group < (votes < 0 ? -votes : votes)) begin
                if (!bank_b) begin
                    // symbol 8 j + 4 at +1, so that bank B's error bit has no vote
                    word_msb[8 * group + 4] = 1'b1;
                    word_lsb[8 * group + 4] = 1'b1;
                    word_msb[8 * group + 5] = 1'b1;
                    bits_a[group] = votes > 0;
                end else begin
                    word_msb[8 * group + 3] = 1'b1;
                    word_msb[8 * group + 4] = 1'b1;
                    bits_b[group] = votes > 0;
                end
            end
        end
        for (int phase = 0; phase < 8; phase++)
            for (int group = 0; group < 8; group++) begin
                word[8 * phase + group] = word_msb[8 * group + phase];
                word[64 + 8 * phase + group] = word_lsb[8 * group + phase];
            end
        word[135:128] = bits_a;
        word[143:136] = bits_b;
        return word;
    endfunction

    // The bench's lane: the word of step n is sampled with the code of step n and reaches
    // din in step n + 1, changing at the falling edge as the 1:8 outputs do.
    int step = 0;
    int sampled_code [0:4095];
    logic [143:0] pending = '0;
    int lane_mode = 0;       // 0 votes from `level`, 1 from a target, 2 one impulse, 3 random,
                             // 4 in turn
    int level = 0;
    logic level_bank_b = 1'b0;
    real target = 0.0;
    int impulse_step = -1;

    int votes;
    real distance;

    always @(negedge clk) begin
        din <= pending;
        sampled_code[step % 4096] = code;
        case (lane_mode)
            0: votes = level;
            1: begin
                // early when the code is below the target, the shortest way round
                distance = target - code;
                if (distance > 32.0) distance -= 64.0;
                if (distance < -32.0) distance += 64.0;
                votes = distance > 0.0 ? 4 : -4;
            end
            2: votes = step == impulse_step ? 8 : 0;
            3: votes = $urandom % 2 ? 8 : -8;
            default: votes = step % 2 ? 4 : -4;
        endcase
        pending = vote_word(votes, level_bank_b);
        step++;
    end

    task automatic restart(input logic [5:0] start_code);
        enable = 1'b0;
        override = 1'b1;
        override_code = start_code;
        repeat (4) @(posedge clk);
        override = 1'b0;
        enable = 1'b1;
    endtask

    // steps between code changes while every word votes the same way
    task automatic step_period(input int votes, input logic [2:0] setting, input int expected,
                               input int direction, input string label);
        int changes;
        int first;
        int last;
        int previous;
        logic [5:0] old_code;
        words_per_step = setting;
        level = votes;
        restart(6'd20);
        changes = 0;
        first = -1;
        previous = -1;
        old_code = code;
        for (int cycle = 0; cycle < 60; cycle++) begin
            @(posedge clk);
            #0.5;
            if (code != old_code) begin
                check(code == old_code + 6'(direction),
                      $sformatf("%s: code %0d after %0d", label, code, old_code));
                if (previous >= 0)
                    check(cycle - previous == expected,
                          $sformatf("%s: %0d words between steps, expected %0d", label,
                                    cycle - previous, expected));
                previous = cycle;
                changes++;
                old_code = code;
            end
        end
        check(changes >= 60 / expected - 2,
              $sformatf("%s: %0d steps in 60 words", label, changes));
    endtask

    initial begin
        int first_change;
        int latency_min;
        int latency_max;
        int moved;
        int low;
        int high;
        logic [15:0] units;
        int relative;
        int quadrant;
        int units_on;

        #10 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // DIRECTION AND N
        lane_mode = 0;
        step_period(8, 3'd3, 3, 1, "early, N = 3");
        step_period(-8, 3'd3, 3, -1, "late, N = 3");
        step_period(8, 3'd4, 4, 1, "early, N = 4");
        step_period(3, 3'd1, 3, 1, "N = 1 held at 3");
        step_period(-3, 3'd7, 4, -1, "N = 7 held at 4");
        level_bank_b = 1'b1;
        step_period(8, 3'd3, 3, 1, "bank B early");

        // a bank left out casts no vote
        banks = 2'b01;
        level = 8;
        restart(6'd20);
        repeat (30) @(posedge clk);
        #0.5;
        check(code == 6'd20, $sformatf("bank B votes counted with bank B off: code %0d", code));
        banks = 2'b11;
        level_bank_b = 1'b0;

        // THRESHOLD
        // three votes a word against a threshold of 8: the D words after a step are not
        // counted and the sum is kept while the code holds, so it moves on the third counted
        // word, every 5 words
        vote_threshold = 6'd8;
        step_period(3, 3'd3, 5, 1, "3 votes a word, threshold 8");
        step_period(-3, 3'd4, 5, -1, "3 votes a word, threshold 8, N = 4");
        step_period(8, 3'd3, 3, 1, "8 votes a word, threshold 8");
        vote_threshold = 6'd0;
        step_period(1, 3'd3, 3, 1, "threshold 0 taken as 1");

        // votes that cancel hold the code
        vote_threshold = 6'd8;
        lane_mode = 4;
        restart(6'd20);
        repeat (60) @(posedge clk);
        #0.5;
        check(code == 6'd20, $sformatf("votes of +4 and -4 in turn moved the code to %0d", code));
        lane_mode = 0;

        // LATENCY
        // one word of votes at step t0 while the code holds; the first word sampled with the
        // code it moved is t0 + D + 1, whatever the word's place in the period
        words_per_step = 3'd4;
        level = 0;
        latency_min = 1000;
        latency_max = 0;
        moved = 0;
        for (int phase = 0; phase < 4; phase++) begin
            restart(6'd30);
            repeat (10 + phase) @(posedge clk);
            lane_mode = 2;
            impulse_step = step + 2;
            first_change = -1;
            for (int cycle = 0; cycle < 20; cycle++) begin
                @(negedge clk);
                #0.5;
                if (first_change < 0 && sampled_code[(step - 1) % 4096] != 30)
                    first_change = step - 1;
            end
            lane_mode = 0;
            if (first_change > 0) begin
                moved++;
                if (first_change - impulse_step < latency_min)
                    latency_min = first_change - impulse_step;
                if (first_change - impulse_step > latency_max)
                    latency_max = first_change - impulse_step;
            end
        end
        $display("latency_words = %0d to %0d, counted words %0d of 4", latency_min - 1,
                 latency_max - 1, moved);
        check(latency_min - 1 == 2 && latency_max - 1 == 2,
              $sformatf("D = %0d to %0d, stated 2", latency_min - 1, latency_max - 1));
        check(moved == 4, $sformatf("%0d of 4 words counted while the code holds", moved));

        // CLOSED LOOP: LIMIT CYCLE AND LOCK, AWAY FROM AND ACROSS THE WRAP
        for (int trial = 0; trial < 3; trial++) begin
            target = trial == 0 ? 40.5 : trial == 1 ? 63.5 : 0.4;
            lane_mode = 1;
            restart(trial == 0 ? 6'd20 : 6'd50);
            repeat (200) @(posedge clk);
            low = 100;
            high = -100;
            for (int cycle = 0; cycle < 120; cycle++) begin
                @(posedge clk);
                #0.5;
                relative = code - int'(target);
                if (relative > 32) relative -= 64;
                if (relative < -32) relative += 64;
                if (relative < low) low = relative;
                if (relative > high) high = relative;
            end
            $display("target %0.1f: code from %0d to %0d around %0d, locked %b", target, low,
                     high, int'(target), locked);
            check(high - low <= 2, $sformatf("target %0.1f: limit cycle over %0d steps",
                                              target, high - low));
            check(locked, $sformatf("target %0.1f: not locked", target));
        end
        lane_mode = 0;

        // NO LOCK ON A WALKING CODE
        // a steady ramp, then a random walk of one step every 4 words (N = 4 here)
        lock_periods = 8'd64;
        level = 8;
        restart(6'd10);
        repeat (600) @(posedge clk);
        #0.5;
        check(!locked, "locked on a code that ramps");
        lane_mode = 3;
        restart(6'd10);
        repeat (1200) @(posedge clk);
        #0.5;
        check(!locked, "locked on a code that walks at random");
        lane_mode = 0;
        level = 0;
        restart(6'd10);
        repeat (65 * 4 + 8) @(posedge clk);
        #0.5;
        check(locked, "no lock on a code that holds");
        lock_periods = 8'd16;

        // DECODE OF EVERY CODE
        enable = 1'b0;
        override = 1'b1;
        for (int value = 0; value < 64; value++) begin
            quadrant = value / 16;
            units_on = (quadrant % 2 == 0) ? value % 16 : 16 - value % 16;
            override_code = 6'(value);
            repeat (2) @(posedge clk);
            #0.5;
            for (int unit = 0; unit < 16; unit++) units[unit] = unit < units_on;
            check(code == 6'(value) && weights == units
                  && quadrant_i == (quadrant == 1 || quadrant == 2)
                  && quadrant_q == (quadrant >= 2),
                  $sformatf("decode of %0d: w %b qi %b qq %b", value, weights, quadrant_i,
                            quadrant_q));
        end
        override = 1'b0;

        // WRAP AS AN ORDINARY STEP
        lane_mode = 0;
        words_per_step = 3'd3;
        step_period(8, 3'd3, 3, 1, "early through 63");
        restart(6'd62);
        repeat (12) @(posedge clk);
        #0.5;
        check(code == 6'd1 || code == 6'd2, $sformatf("from 62 up: code %0d after 12 words",
                                                      code));

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "mm_cdr_tb failed");
        $finish;
    end

endmodule

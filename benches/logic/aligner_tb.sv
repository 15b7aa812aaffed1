// Unit testbench of the aligner: each start position found from the marker, then held.
`timescale 1ns / 1ps
module aligner_tb;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic [143:0] din = '0;
    logic         request = 1'b0;

    logic [63:0]  msb, lsb;
    logic [7:0]   error_a, error_b;
    logic [255:0] data;
    logic [31:0]  errors;
    logic         valid;
    logic [255:0] aligned_data;
    logic         aligned_valid;
    logic         aligned;
    logic [1:0]   position;

    int failures = 0;
    longint offset;
    longint step;
    logic [3:0] seen = '0;

    capture words (.clk250(clk), .rst_n(rst_n), .din(din), .msb(msb), .lsb(lsb),
                   .error_a(error_a), .error_b(error_b));
    demux2 halves (.clk250(clk), .rst_n(rst_n), .msb(msb), .lsb(lsb), .error_a(error_a),
                   .error_b(error_b), .data(data), .errors(errors), .valid(valid));
    aligner dut (.clk250(clk), .rst_n(rst_n), .data(data), .valid(valid), .request(request),
                 .aligned_data(aligned_data), .aligned_valid(aligned_valid),
                 .aligned(aligned), .position(position));

    always #2 clk = ~clk;

    // PATTERN
    // symbol n carries bits 2 n (MSB) and 2 n + 1 of PRBS7 seeded 0x7F, so the marker, the
    // symbol after the run of seven ones, is every symbol n = 0 mod 127
    logic [126:0] period;

    initial begin
        logic [6:0] state;
        state = 7'h7F;
        for (int index = 0; index < 127; index++) begin
            period[index] = state[6] ^ state[5];
            state = {state[5:0], period[index]};
        end
    end

    function automatic logic bit_of(input longint index);
        return period[((index % 127) + 127) % 127];
    endfunction

    function automatic logic [1:0] symbol_of(input longint index);
        return {bit_of(2 * index), bit_of(2 * index + 1)};
    endfunction

    // the lane's word: 64 symbols from `first`, with din numbered as in the interface
    function automatic logic [143:0] lane_word(input longint first);
        logic [143:0] word;
        word = '0;
        for (int phase = 0; phase < 8; phase++)
            for (int group = 0; group < 8; group++) begin
                word[8 * phase + group] = bit_of(2 * (first + 8 * group + phase));
                word[64 + 8 * phase + group] = bit_of(2 * (first + 8 * group + phase) + 1);
            end
        for (int group = 0; group < 8; group++) begin
            word[128 + group] = 1'b1;   // error bits play no part here
            word[136 + group] = 1'b0;
        end
        return word;
    endfunction

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    // The pattern repeats every 127 symbols, so a word is placed among the lane words of
    // the last few steps only: which lane word s has the word start at offset + 64 s + shift.
    function automatic longint lane_step(input logic [255:0] word, input int shift,
                                         input longint last);
        longint found;
        logic match;
        found = -1;
        for (longint candidate = last - 40; candidate <= last; candidate++)
            if (found < 0 && candidate >= 0) begin
                match = 1'b1;
                for (int symbol = 0; symbol < 128; symbol++)
                    if ({word[2 * symbol], word[2 * symbol + 1]}
                        != symbol_of(offset + 64 * candidate + shift + symbol))
                        match = 1'b0;
                if (match) found = candidate;
            end
        return found;
    endfunction

    // returns with the new word on the port, just after the edge that loaded it
    task automatic wait_word(input logic aligned_side);
        @(posedge clk);
        #0.5;
        while (aligned_side ? !aligned_valid : !valid) begin
            @(posedge clk);
            #0.5;
        end
    endtask

    // the lane word of step n goes out at the falling edge

    always @(negedge clk) begin
        din <= lane_word(offset + 64 * step);
        step <= step + 1;
    end

    initial begin
        int expected;
        longint searched_first;
        longint found_first;
        longint output_first;
        longint searched_step;
        longint output_step;
        int found_symbol;
        logic [1:0] held;

        for (int start_case = 0; start_case < 16; start_case++) begin
            // start offsets that cover every odd phase of the lane word and both halves of
            // the 1:2
            offset = 1000 + 9 * start_case;
            step = 0;
            request = 1'b0;
            rst_n = 1'b0;
            repeat (3) @(posedge clk);
            #0.5 rst_n = 1'b1;
            repeat (8) @(posedge clk);

            // the first word searched is the one on the data at the first valid edge with the
            // request high
            wait_word(1'b0);
            request = 1'b1;
            searched_step = lane_step(data, 0, step);
            searched_first = offset + 64 * searched_step;
            check(searched_step >= 0,
                  $sformatf("case %0d: word not on a lane word of the stream", start_case));

            // the marker to take: the first odd symbol with n = 0 mod 127 from that word on
            found_symbol = -1;
            found_first = searched_first;
            while (found_symbol < 0) begin
                for (int symbol = 1; symbol < 128; symbol += 2)
                    if (found_symbol < 0 && ((found_first + symbol) % 127) == 0)
                        found_symbol = symbol;
                if (found_symbol < 0) found_first += 128;
            end
            expected = (found_symbol % 8 - 1) / 2;
            seen[expected] = 1'b1;

            repeat (2 * (found_first - searched_first) / 128 + 4) @(posedge clk);
            #0.5;
            check(aligned, $sformatf("case %0d: not aligned", start_case));
            check(position == expected[1:0],
                  $sformatf("case %0d: position %0d, expected %0d", start_case, position,
                            expected));

            // held over twelve words, in which markers pass on other phases
            held = position;
            for (int count = 0; count < 12; count++) wait_word(1'b1);
            check(aligned && position == held,
                  $sformatf("case %0d: position moved from %0d to %0d", start_case, held,
                            position));

            // the output runs 2 position + 1 symbols into the words of the 1:2, so the taken
            // marker's symbol sits at 0 mod 8 of every output word, and words follow on
            output_step = lane_step(aligned_data, 2 * position + 1, step);
            output_first = offset + 64 * output_step + 2 * position + 1;
            check(output_step >= 0,
                  $sformatf("case %0d: output word not in the stream", start_case));
            check(((output_first - found_first - found_symbol) % 8 + 8) % 8 == 0,
                  $sformatf("case %0d: output starts %0d symbols from the marker", start_case,
                            output_first - found_first - found_symbol));
            wait_word(1'b1);
            check(lane_step(aligned_data, 2 * position + 1, step) == output_step + 2,
                  $sformatf("case %0d: next output word does not follow on", start_case));

            // dropping the request forgets the alignment
            request = 1'b0;
            repeat (2) @(posedge clk);
            #0.5;
            check(!aligned, $sformatf("case %0d: alignment kept without request", start_case));
        end

        for (int k = 0; k < 4; k++)
            check(seen[k], $sformatf("position %0d never taken", k));

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "aligner_tb failed");
        $finish;
    end

endmodule

// Unit testbench of prbs7: generator against the serial rule, checker sync and error counts.
`timescale 1ns / 1ps
module prbs7_tb;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         valid = 1'b0;
    logic         clear = 1'b0;
    logic [255:0] data = '0;
    logic [255:0] pattern;
    logic         sync;
    logic [31:0]  errors;

    int failures = 0;

    prbs7 dut (.clk250(clk), .rst_n(rst_n), .valid(valid), .pattern(pattern), .data(data),
               .clear(clear), .sync(sync), .errors(errors));

    always #2 clk = ~clk;

    // SERIAL REFERENCE
    // bit i of the pattern seeded 0x7F, any i, from the doc's rule
    logic [126:0] period;

    initial begin
        logic [6:0] state;
        state = 7'h7F;
        for (int index = 0; index < 127; index++) begin
            period[index] = state[6] ^ state[5];
            state = {state[5:0], period[index]};
        end
    end

    function automatic logic reference(input longint index);
        return period[((index % 127) + 127) % 127];
    endfunction

    function automatic logic [255:0] reference_word(input longint first);
        logic [255:0] bits;
        for (int index = 0; index < 256; index++) bits[index] = reference(first + index);
        return bits;
    endfunction

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    task automatic send(input logic [255:0] word);
        data = word;
        valid = 1'b1;
        @(posedge clk);
        #0.5;
        valid = 1'b0;
        @(posedge clk);
        #0.5;
    endtask

    initial begin
        logic [255:0] word;
        longint first_bit;
        logic [31:0] counted;

        #10 rst_n = 1'b1;
        @(posedge clk);
        #0.5;

        // GENERATOR
        check(pattern[21:0] == 22'b0101000011000001000000,
              $sformatf("first bits %b", pattern[21:0]));
        for (int count = 0; count < 4; count++) begin
            check(pattern == reference_word(256 * count),
                  $sformatf("generator word %0d", count));
            send(pattern);
        end

        // CHECKER ON THE PATTERN FROM AN ODD START
        first_bit = 37;
        for (int count = 0; count < 3; count++) send(reference_word(first_bit + 256 * count));
        check(sync, "no sync after three clean words");
        check(errors == 0, $sformatf("%0d errors on a clean pattern", errors));
        for (int count = 3; count < 12; count++) send(reference_word(first_bit + 256 * count));
        check(sync && errors == 0, $sformatf("clean run: sync %b errors %0d", sync, errors));

        // ONE FLIPPED BIT, COUNTED ONCE, IN THE MIDDLE AND IN THE LAST SEVEN
        counted = errors;
        word = reference_word(first_bit + 256 * 12);
        word[100] = ~word[100];
        send(word);
        send(reference_word(first_bit + 256 * 13));
        check(errors == counted + 1, $sformatf("flip at 100 counted %0d", errors - counted));

        counted = errors;
        word = reference_word(first_bit + 256 * 14);
        word[253] = ~word[253];
        send(word);
        send(reference_word(first_bit + 256 * 15));
        send(reference_word(first_bit + 256 * 16));
        check(errors == counted + 1, $sformatf("flip at 253 counted %0d", errors - counted));

        counted = errors;
        word = reference_word(first_bit + 256 * 17);
        word[3] = ~word[3];
        word[200] = ~word[200];
        send(word);
        check(errors == counted + 2, $sformatf("two flips counted %0d", errors - counted));
        check(sync, "sync lost on two flips");

        // CLEAR
        clear = 1'b1;
        @(posedge clk);
        #0.5;
        clear = 1'b0;
        check(errors == 0, "clear");

        // GARBAGE DROPS THE SYNC, A NEW START REGAINS IT
        send({8{32'hDEAD_BEEF}});
        check(!sync, "sync kept on garbage");
        check(errors == 0, $sformatf("garbage counted %0d", errors));
        first_bit = 1000;
        for (int count = 0; count < 4; count++) send(reference_word(first_bit + 256 * count));
        check(sync && errors == 0, $sformatf("resync: sync %b errors %0d", sync, errors));

        // ZEROS DO NOT SYNC
        for (int count = 0; count < 3; count++) send('0);
        check(!sync, "sync on an all-zero stream");

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "prbs7_tb failed");
        $finish;
    end

endmodule

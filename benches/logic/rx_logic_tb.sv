// Top-level testbench of rx_logic: sequencer faults read over APB through the crossings.
`timescale 1ns / 1ps
module rx_logic_tb;

    // rst_n falls at 1 ns, so the asynchronous resets see an edge without a clock
    logic         rst_n = 1'b1;
    logic         pclk = 1'b0;
    logic         clk250 = 1'b0;
    logic         psel = 1'b0;
    logic         penable = 1'b0;
    logic         pwrite = 1'b0;
    logic [7:0]   paddr = '0;
    logic [31:0]  pwdata = '0;
    logic [143:0] din = '0;

    logic [31:0]  prdata;
    logic         pready;
    logic [255:0] dout;
    logic         word_clk;
    logic [3:0]   trim;
    logic         cal;
    logic [2:0]   ctle;
    logic [5:0]   pi_code;
    logic [15:0]  pi_weights;
    logic         pi_qi;
    logic         pi_qq;
    logic [55:0]  threshold_magnitude;
    logic [7:0]   threshold_sign;
    logic [47:0]  offset_magnitude;
    logic [7:0]   offset_sign;

    int failures = 0;
    logic word_clock_running = 1'b0;

    rx_logic dut (.*);

    initial #1 rst_n = 1'b0;

    always #5 pclk = ~pclk;
    always #2 if (word_clock_running) clk250 = ~clk250;

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    task automatic apb_write(input logic [7:0] address, input logic [31:0] value);
        @(posedge pclk);
        #1 psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = value;
        @(posedge pclk);
        #1 penable = 1'b1;
        @(posedge pclk);
        #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] value);
        @(posedge pclk);
        #1 psel = 1'b1; paddr = address;
        @(posedge pclk);
        #1 penable = 1'b1;
        #1 value = prdata;
        @(posedge pclk);
        #1 psel = 1'b0; penable = 1'b0;
    endtask

    initial begin
        logic [31:0] status;
        logic [31:0] value;

        // WORD CLOCK HELD AFTER RESET
        #50 rst_n = 1'b1;
        apb_write(8'h00, 32'h0);             // stop while the timings are set
        apb_write(8'h14, 32'd64);            // bias wait
        apb_write(8'h18, 32'd2000);          // step time-out
        apb_write(8'h1C, 32'd200);           // clock time-out
        apb_write(8'h20, 32'h0030_0202);     // settle 2 words, average 4 words
        apb_read(8'h14, value);
        check(value == 32'd64, $sformatf("BIAS_WAIT reads %0d", value));
        apb_write(8'h00, 32'h1);
        repeat (2400) @(posedge pclk);
        apb_read(8'h04, status);
        $display("held word clock: state %0d fault %0d alive %b", status[3:0], status[7:4],
                 status[8]);
        check(status[3:0] == 4'd15 && status[7:4] == 4'd1 && !status[8],
              $sformatf("held word clock: status %h", status));
        check(pready, "pready low");

        // WORD CLOCK RUNNING, EVERY SLICER READING ZERO
        // no trim nulls a slicer that never reads one, so the offset step ends in fault 5
        word_clock_running = 1'b1;
        apb_write(8'h00, 32'h3);             // restart
        repeat (3000) @(posedge pclk);
        apb_read(8'h04, status);
        $display("zero words: state %0d fault %0d alive %b cal faults %b", status[3:0],
                 status[7:4], status[8], status[23:16]);
        check(status[3:0] == 4'd15 && status[7:4] == 4'd5 && status[8]
              && status[23:16] == 8'hFF, $sformatf("zero words: status %h", status));
        apb_read(8'h60, value);
        check($signed(value[14:8]) == -63, $sformatf("a1 offset %0d", $signed(value[14:8])));
        check(trim == 4'd0 && cal == 1'b0, "trim or cal wrong after the fault");

        // OVERRIDES REACH THE PINS
        apb_write(8'h0C, 32'h0000_035A);     // trim 10, CTLE 5, both overridden
        apb_write(8'h10, 32'h0000_0115);     // pi 21, overridden
        apb_write(8'h48, 32'h0003_7DF6);     // a3: threshold -10, offset -3
        apb_write(8'h40, 32'h0003_050C);     // a1: threshold +12, offset +5
        apb_write(8'h44, 32'h0001_0000);     // a2: threshold 0
        repeat (40) @(posedge pclk);
        check(trim == 4'd10 && ctle == 3'd5, $sformatf("trim %0d ctle %0d", trim, ctle));
        check(pi_code == 6'd21 && pi_weights == 16'h07FF && pi_qi && !pi_qq,
              $sformatf("pi %0d w %h qi %b qq %b", pi_code, pi_weights, pi_qi, pi_qq));
        check(!threshold_sign[2] && threshold_magnitude[14 +: 7] == 7'd10
              && !offset_sign[2] && offset_magnitude[12 +: 6] == 6'd3,
              "a3 override not on its pins");
        check(threshold_sign[0] && threshold_magnitude[0 +: 7] == 7'd12
              && offset_sign[0] && offset_magnitude[0 +: 6] == 6'd5,
              "a1 override not on its pins");
        check(!threshold_sign[1] && threshold_magnitude[7 +: 7] == 7'd0,
              "a2 at code 0 not sent with its sign low");
        apb_read(8'h10, value);
        check(value[21:16] == 6'd21, $sformatf("PI reads code %0d", value[21:16]));

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "rx_logic_tb failed");
        $finish;
    end

endmodule

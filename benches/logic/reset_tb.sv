// Reset test: counts the output bits of rx_logic that are unknown around reset.
`timescale 1ns / 1ps
module reset_tb;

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

    rx_logic dut (.*);

    initial #1 rst_n = 1'b0;

    always #5 pclk = ~pclk;
    always #2 clk250 = ~clk250;

    // every output in one vector
    localparam int OUTPUT_BITS = 32 + 1 + 256 + 1 + 4 + 1 + 3 + 6 + 16 + 1 + 1 + 56 + 8 + 48 + 8;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;

    assign outputs = {prdata, pready, dout, word_clk, trim, cal, ctle, pi_code, pi_weights,
                      pi_qi, pi_qq, threshold_magnitude, threshold_sign, offset_magnitude,
                      offset_sign};

    task automatic mark_unknown;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if ($isunknown(outputs[index])) unknown[index] = 1'b1;
    endtask

    initial begin
        int count;
        unknown = '0;

        // in reset with both clocks running
        #100;
        mark_unknown();

        // released, then long enough for the synchronisers and the first words
        rst_n = 1'b1;
        repeat (8) @(posedge pclk);
        mark_unknown();
        repeat (200) @(posedge clk250);
        mark_unknown();

        count = 0;
        for (int index = 0; index < OUTPUT_BITS; index++) count += unknown[index];
        $display("output_bits = %0d", OUTPUT_BITS);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule

// Pairs two captured words into one 128-symbol word at half the rate.
module demux2 (
    input  logic         clk250,
    input  logic         rst_n,

    input  logic [63:0]  msb,
    input  logic [63:0]  lsb,
    input  logic [7:0]   error_a,
    input  logic [7:0]   error_b,

    output logic [255:0] data,    // bit 2 k MSB and 2 k + 1 LSB of symbol k
    output logic [31:0]  errors,  // error_a of both halves, then error_b
    output logic         valid    // one cycle in two, with a new word
);

    logic phase;
    logic [127:0] first_data;
    logic [7:0] first_error_a;
    logic [7:0] first_error_b;
    logic [127:0] interleaved;

    always_comb
        for (int symbol = 0; symbol < 64; symbol++) begin
            interleaved[2 * symbol] = msb[symbol];
            interleaved[2 * symbol + 1] = lsb[symbol];
        end

    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n) begin
            phase <= 1'b0;
            first_data <= '0;
            first_error_a <= '0;
            first_error_b <= '0;
            data <= '0;
            errors <= '0;
            valid <= 1'b0;
        end else begin
            phase <= ~phase;
            valid <= phase;
            if (!phase) begin
                first_data <= interleaved;
                first_error_a <= error_a;
                first_error_b <= error_b;
            end else begin
                data <= {interleaved, first_data};
                errors <= {error_b, first_error_b, error_a, first_error_a};
            end
        end

endmodule

// Takes the 144 bits of the 1:8s on the rising edge of clk250 and sorts them by symbol.
module capture (
    input  logic         clk250,
    input  logic         rst_n,
    input  logic [143:0] din,

    output logic [63:0]  msb,      // symbol k of the word, bank A on odd k
    output logic [63:0]  lsb,
    output logic [7:0]   error_a,  // symbol 8 j + 5
    output logic [7:0]   error_b   // symbol 8 j + 4
);

    // The 1:8 outputs change after the falling edge and hold until the next one, so the
    // rising edge sits half a word period from either change.
    logic [143:0] word;

    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n) word <= '0;
        else word <= din;

    // din[8 s + j] is q<j> of stream s, which carries phase s of group j
    always_comb
        for (int phase = 0; phase < 8; phase++)
            for (int group = 0; group < 8; group++) begin
                msb[8 * group + phase] = word[8 * phase + group];
                lsb[8 * group + phase] = word[64 + 8 * phase + group];
            end

    assign error_a = word[135:128];
    assign error_b = word[143:136];

endmodule

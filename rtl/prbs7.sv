// PRBS7 (x^7 + x^6 + 1) generator and self-synchronising checker, 256 bits a word.
module prbs7 (
    input  logic         clk250,
    input  logic         rst_n,
    input  logic         valid,

    // GENERATOR
    output logic [255:0] pattern,

    // CHECKER
    input  logic [255:0] data,
    input  logic         clear,
    output logic         sync,
    output logic [31:0]  errors   // bit errors counted while in sync, saturating
);

    // Bit 0 of a word is sent first, and each bit is the one seven back xor the one six back.
    // The history holds the last seven bits with the newest in bit 0, as the transmitter's
    // register does, so a seed of 0x7F starts the pattern 0000001000001100001010.
    localparam logic [6:0] SEED = 7'h7F;
    localparam logic [8:0] LOSS = 9'd32;   // errors in one word that drop the sync

    // Each bit of the word is the xor of the history bits in its mask, so no bit waits for a
    // chain of the bits before it.
    function automatic logic [255:0] expand(input logic [6:0] history);
        logic [6:0] masks [0:262];
        logic [255:0] bits;
        for (int k = 0; k < 7; k++) masks[k] = 7'b1 << (6 - k);
        for (int k = 7; k < 263; k++) masks[k] = masks[k - 7] ^ masks[k - 6];
        for (int index = 0; index < 256; index++) bits[index] = ^(history & masks[index + 7]);
        return bits;
    endfunction

    function automatic logic [6:0] last_seven(input logic [255:0] bits);
        logic [6:0] history;
        for (int k = 0; k < 7; k++) history[k] = bits[255 - k];
        return history;
    endfunction

    function automatic logic [8:0] count_ones(input logic [255:0] bits);
        logic [8:0] total;
        total = '0;
        for (int index = 0; index < 256; index++) total += {8'd0, bits[index]};
        return total;
    endfunction

    // GENERATOR
    logic [6:0] generator_history;

    assign pattern = expand(generator_history);

    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n) generator_history <= SEED;
        else if (valid) generator_history <= last_seven(pattern);

    // CHECKER
    // In sync, the expected word comes from the checker's own history, so a flipped bit is
    // counted once and does not spread. Out of sync, the history is loaded from the data and
    // sync returns after a whole word without error.
    logic [6:0] checker_history;
    logic [255:0] expected;
    logic [8:0] word_errors;
    logic [32:0] sum;

    assign expected = expand(checker_history);
    assign word_errors = count_ones(data ^ expected);
    assign sum = {1'b0, errors} + {24'd0, word_errors};

    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n) begin
            checker_history <= '0;
            sync <= 1'b0;
            errors <= '0;
        end else begin
            if (valid) begin
                if (sync && word_errors <= LOSS) checker_history <= last_seven(expected);
                else checker_history <= last_seven(data);

                if (sync) sync <= word_errors <= LOSS;
                else sync <= word_errors == 0 && checker_history != 7'd0;
            end

            if (clear) errors <= '0;
            else if (valid && sync && word_errors <= LOSS)
                errors <= sum[32] ? 32'hFFFF_FFFF : sum[31:0];
        end

endmodule

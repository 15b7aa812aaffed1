// Word alignment on the PRBS7 marker, found once on request and then held.
module aligner (
    input  logic         clk250,
    input  logic         rst_n,

    input  logic [255:0] data,
    input  logic         valid,
    input  logic         request,   // held high from lock on; low forgets the alignment

    output logic [255:0] aligned_data,
    output logic         aligned_valid,
    output logic         aligned,
    output logic [1:0]   position   // symbol 0 sits at word phase 2 position + 1
);

    logic [255:0] previous;
    logic [511:0] window;
    logic         found;
    logic [1:0]   found_position;

    assign window = {data, previous};

    // MARKER
    // The pattern passes the register state 0x7F once a period, as 0 1111111 0. The marker
    // symbol follows that run and must be a bank A symbol (odd phase), so it can only land
    // on one of the four start positions that the dividers allow.
    always_comb begin
        found = 1'b0;
        found_position = 2'd0;
        for (int symbol = 129; symbol < 256; symbol += 2)
            if (!found && window[2 * symbol - 8] == 1'b0 && &window[2 * symbol - 7 +: 7]
                && window[2 * symbol] == 1'b0) begin
                found = 1'b1;
                found_position = symbol[2:1];
            end
    end

    // SEARCH AND HOLD
    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n) begin
            aligned <= 1'b0;
            position <= 2'd0;
        end else if (!request) begin
            aligned <= 1'b0;
        end else if (valid && !aligned && found) begin
            aligned <= 1'b1;
            position <= found_position;
        end

    // WORD
    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n) begin
            previous <= '0;
            aligned_data <= '0;
            aligned_valid <= 1'b0;
        end else begin
            aligned_valid <= valid;
            if (valid) begin
                previous <= data;
                aligned_data <= window[4 * position + 2 +: 256];
            end
        end

endmodule

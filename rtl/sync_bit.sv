// Two-flop synchroniser for one level or toggle.
module sync_bit #(
    parameter logic RESET = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic in,
    output logic out
);

    logic stage;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            stage <= RESET;
            out <= RESET;
        end else begin
            stage <= in;
            out <= stage;
        end

endmodule

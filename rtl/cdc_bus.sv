// Toggle handshake that copies a word from one clock domain into another, over and over.
module cdc_bus #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [WIDTH-1:0] source_data,

    input  logic             destination_clk,
    input  logic             destination_rst_n,
    output logic [WIDTH-1:0] destination_data
);

    logic [WIDTH-1:0] held;
    logic request;
    logic acknowledge;
    logic acknowledge_sync;
    logic request_sync;

    // SOURCE
    // held stays still from the request toggle until the acknowledge returns, so the
    // destination may take it without a synchroniser of its own
    always_ff @(posedge source_clk or negedge source_rst_n)
        if (!source_rst_n) begin
            held <= RESET;
            request <= 1'b0;
        end else if (request == acknowledge_sync) begin
            held <= source_data;
            request <= ~request;
        end

    sync_bit acknowledge_synchroniser (
        .clk(source_clk), .rst_n(source_rst_n), .in(acknowledge), .out(acknowledge_sync)
    );

    // DESTINATION
    sync_bit request_synchroniser (
        .clk(destination_clk), .rst_n(destination_rst_n), .in(request), .out(request_sync)
    );

    always_ff @(posedge destination_clk or negedge destination_rst_n)
        if (!destination_rst_n) begin
            destination_data <= RESET;
            acknowledge <= 1'b0;
        end else begin
            if (request_sync != acknowledge) begin
                destination_data <= held;
                acknowledge <= request_sync;
            end
        end

endmodule

// Deliberate latch for the synthesis check: q holds while enable is low.
module held_enable (
    input  logic enable,
    input  logic d,
    output logic q
);

    always @*
        if (enable) q = d;

endmodule

// Two-bit latch with an enable, written as always_latch

module latch_enable (
    input  logic       enable,
    input  logic [1:0] d,
    output logic [1:0] q
);

    // transparent while enable is high
    always_latch
        if (enable)
            q <= d;

endmodule

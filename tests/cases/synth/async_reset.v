// Flip-flop with an active-low asynchronous reset

module async_reset (
    input  wire clk,
    input  wire reset_n,
    input  wire d,
    output reg  q
);

    // clear on reset, else capture d
    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            q <= 1'b0;
        else
            q <= d;

endmodule

// Shift register and counter for flip-flop mapping

module regs (
    input  wire       clk,
    input  wire       serial_in,
    output wire [7:0] shift,
    output wire [3:0] count
);

    reg [7:0] shift_q;
    reg [3:0] count_q;

    // shift in from the low end
    always @(posedge clk)
        shift_q <= {shift_q[6:0], serial_in};

    // count clock edges, wrapping at 15
    always @(posedge clk)
        count_q <= count_q + 4'd1;

    assign shift = shift_q;
    assign count = count_q;

endmodule

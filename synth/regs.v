// Shift register, counter and snapshot latch for register mapping

module regs (
    input  wire       clk,
    input  wire       serial_in,
    input  wire       load,
    output wire [7:0] shift,
    output wire [3:0] count,
    output wire [3:0] snapshot
);

    reg [7:0] shift_q;
    reg [3:0] count_q;
    reg [3:0] snapshot_q;

    // shift in from the low end
    always @(posedge clk)
        shift_q <= {shift_q[6:0], serial_in};

    // count clock edges, wrapping at 15
    always @(posedge clk)
        count_q <= count_q + 4'd1;

    // follow the low nibble while load is high, hold it otherwise
    always @*
        if (load)
            snapshot_q = shift_q[3:0];

    assign shift = shift_q;
    assign count = count_q;
    assign snapshot = snapshot_q;

endmodule

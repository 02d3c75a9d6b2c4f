// Shift register, counter, cleared register, enabled register and snapshot latch for register mapping

module regs (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       serial_in,
    input  wire       load,
    input  wire       take,
    output wire [7:0] shift,
    output wire [3:0] count,
    output wire [3:0] upper,
    output wire [3:0] held,
    output wire [3:0] snapshot
);

    reg [7:0] shift_q;
    reg [3:0] count_q;
    reg [3:0] upper_q;
    reg [3:0] held_q;
    reg [3:0] snapshot_q;

    // shift in from the low end
    always @(posedge clk)
        shift_q <= {shift_q[6:0], serial_in};

    // count clock edges, wrapping at 15
    always @(posedge clk)
        count_q <= count_q + 4'd1;

    // clear at once while rst_n is low, else take the high nibble
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            upper_q <= 4'd0;
        else
            upper_q <= shift_q[7:4];

    // take the count while take is high, keep it otherwise
    always @(posedge clk)
        if (take)
            held_q <= count_q;

    // follow the low nibble while load is high, hold it otherwise
    always @*
        if (load)
            snapshot_q = shift_q[3:0];

    assign shift = shift_q;
    assign count = count_q;
    assign upper = upper_q;
    assign held = held_q;
    assign snapshot = snapshot_q;

endmodule

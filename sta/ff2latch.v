// Flop-to-latch path

module ff2latch (clk, gate, d, q);
  input clk;
  input gate;
  input d;
  output q;

  wire path;

  sky130_fd_sc_hd__dfxbp_1 launch (.CLK(clk), .D(d), .Q(path), .Q_N());
  sky130_fd_sc_hd__dlxtp_1 capture (.D(path), .GATE(gate), .Q(q));
endmodule

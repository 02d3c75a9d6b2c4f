// Flop-to-flop path

module ff2ff (clk_launch, clk_capture, d, q);
  input clk_launch;
  input clk_capture;
  input d;
  output q;

  wire path;

  sky130_fd_sc_hd__dfxbp_1 launch (.CLK(clk_launch), .D(d), .Q(path), .Q_N());
  sky130_fd_sc_hd__dfxbp_1 capture (.CLK(clk_capture), .D(path), .Q(q), .Q_N());
endmodule

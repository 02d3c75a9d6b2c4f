// Reset-release path

module reset (clk_launch, clk_capture, d, q);
  input clk_launch;
  input clk_capture;
  input d;
  output q;

  wire reset_b;

  sky130_fd_sc_hd__dfxbp_1 launch (.CLK(clk_launch), .D(d), .Q(reset_b), .Q_N());
  sky130_fd_sc_hd__dfrtp_4 capture (.CLK(clk_capture), .D(1'b1), .RESET_B(reset_b), .Q(q));
endmodule

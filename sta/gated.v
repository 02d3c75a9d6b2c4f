// Gated-clock path

module gated (clk, enable, d, q);
  input clk;
  input enable;
  input d;
  output q;

  wire gate;
  wire gclk;

  sky130_fd_sc_hd__dfxbp_1 launch (.CLK(clk), .D(enable), .Q(gate), .Q_N());
  sky130_fd_sc_hd__dlclkp_2 clock_gate (.CLK(clk), .GATE(gate), .GCLK(gclk));
  sky130_fd_sc_hd__dfxbp_1 gated (.CLK(gclk), .D(d), .Q(q), .Q_N());
endmodule

// Enable flop, written to SDF only

module enable (clk, d, de, q);
  input clk;
  input d;
  input de;
  output q;

  sky130_fd_sc_hd__edfxtp_1 flop (.CLK(clk), .D(d), .DE(de), .Q(q));
endmodule

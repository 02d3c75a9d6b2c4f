// Scan-shift path

module scan (clk_launch, clk_capture, d, scan_in, q);
  input clk_launch;
  input clk_capture;
  input d;
  input scan_in;
  output q;

  wire path;

  sky130_fd_sc_hd__sdfxtp_1 launch (.CLK(clk_launch), .D(d), .SCD(scan_in), .SCE(1'b1), .Q(path));
  sky130_fd_sc_hd__sdfxtp_1 capture (.CLK(clk_capture), .D(d), .SCD(path), .SCE(1'b1), .Q(q));
endmodule

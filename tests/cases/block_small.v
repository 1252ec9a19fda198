// Converter input written for tests/test_block.py: one kit flop (Q_N open), one HPST latch, a fill cell.
module small (clk, d, rst, ck, ckf, q);
  input clk, d, rst, ck, ckf;
  output q;
  wire n1;
  sg13g2_dfrbp_1 u_f (.CLK(clk), .D(d), .RESET_B(rst), .Q(n1), .Q_N());
  hpst_latch_1 u_l (.D(n1), .CLK(ck), .CLKF(ckf), .Q(q));
  sg13g2_fill_1 FILLER_0 ();
endmodule

// bolide_block: a small circuit that uses every bolide cell among sg13g2_stdcell cells.
// A kit flop samples din; four master-slave pairs (HPST, FERST, DICE, TMR latches, clocked
// through clkspl_1) shift it on; maj3_1, celem2_1 and celem2clk_1 combine the stages;
// tspc_dff_1 retimes the last stage; tspc_div2r_1 -> tspc_div2_1 divide clk by 4 and
// dmp23_1 by 2 or 3; kit flops capture every result and a kit XOR folds them to outputs.
module bolide_block (clk, rst_n, din, mc, dout, div4, pre, chk);
  input  clk, rst_n, din, mc;
  output dout, div4, pre, chk;

  wire ck, ckf, d0, q1m, q1, q2m, q2, q3m, q3, q4m, q4;
  wire v, c1, c2, t1, r1, r2, p1;
  wire fv, fc1, fc2, ft1, x0, x1, x2;

  // master latches transparent while clk = 0 (CLK = clk), slaves while clk = 1 (phases swapped)
  clkspl_1 u_spl (.A(clk), .CLK(ck), .CLKF(ckf));

  sg13g2_dfrbp_1 u_in (.CLK(clk), .RESET_B(rst_n), .D(din), .Q(d0), .Q_N());

  hpst_latch_1  u_hpst_m  (.D(d0),  .CLK(ck),  .CLKF(ckf), .Q(q1m));
  hpst_latch_1  u_hpst_s  (.D(q1m), .CLK(ckf), .CLKF(ck),  .Q(q1));
  ferst_latch_1 u_ferst_m (.D(q1),  .CLK(ck),  .CLKF(ckf), .Q(q2m));
  ferst_latch_1 u_ferst_s (.D(q2m), .CLK(ckf), .CLKF(ck),  .Q(q2));
  dice_latch_1  u_dice_m  (.D(q2),  .CLK(ck),  .CLKF(ckf), .Q(q3m));
  dice_latch_1  u_dice_s  (.D(q3m), .CLK(ckf), .CLKF(ck),  .Q(q3));
  tmr_latch_1   u_tmr_m   (.D(q3),  .CLK(ck),  .CLKF(ckf), .Q(q4m));
  tmr_latch_1   u_tmr_s   (.D(q4m), .CLK(ckf), .CLKF(ck),  .Q(q4));

  maj3_1      u_maj (.A(q1), .B(q2), .C(q3), .X(v));
  celem2_1    u_ce  (.A(q3), .B(q4), .Y(c1));
  celem2clk_1 u_cec (.A(q2), .B(q4), .CLK(ck), .CLKF(ckf), .Y(c2));
  tspc_dff_1  u_tdff (.D(q4), .CLK(clk), .Q(t1));

  tspc_div2r_1 u_div1 (.CLK(clk), .RESET_B(rst_n), .Q(r1));
  tspc_div2_1  u_div2 (.CLK(r1), .Q(r2));
  dmp23_1      u_pre  (.CLK(clk), .MC(mc), .Q(p1));

  sg13g2_dfrbp_1 u_fv  (.CLK(clk), .RESET_B(rst_n), .D(v),  .Q(fv),  .Q_N());
  sg13g2_dfrbp_1 u_fc1 (.CLK(clk), .RESET_B(rst_n), .D(c1), .Q(fc1), .Q_N());
  sg13g2_dfrbp_1 u_fc2 (.CLK(clk), .RESET_B(rst_n), .D(c2), .Q(fc2), .Q_N());
  sg13g2_dfrbp_1 u_ft1 (.CLK(clk), .RESET_B(rst_n), .D(t1), .Q(ft1), .Q_N());

  sg13g2_xor2_1 u_x0 (.A(fv),  .B(fc1), .X(x0));
  sg13g2_xor2_1 u_x1 (.A(fc2), .B(ft1), .X(x1));
  sg13g2_xor2_1 u_x2 (.A(x0),  .B(x1),  .X(x2));

  sg13g2_buf_1 u_bdout (.A(q4), .X(dout));
  sg13g2_buf_1 u_bdiv  (.A(r2), .X(div4));
  sg13g2_buf_1 u_bpre  (.A(p1), .X(pre));
  sg13g2_buf_1 u_bchk  (.A(x2), .X(chk));
endmodule

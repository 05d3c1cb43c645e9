// Two 4-bit ripple-carry adders side by side: h (16-transistor hybrids uca12t_fa16_1) and
// m (28-transistor mirrors uca12t_fa_1).  Every primary input passes one uca12t_buf_2, the driver the
// hybrid's Liberty names; the carry ripples cell to cell; sum and cout leave straight from the adders.
// Hand-written netlist for the routed test block (blocks/rca4/flow.tcl).
module rca4 (ha, hb, hcin, hsum, hcout, ma, mb, mcin, msum, mcout);
  input [3:0] ha, hb;
  input hcin;
  output [3:0] hsum;
  output hcout;
  input [3:0] ma, mb;
  input mcin;
  output [3:0] msum;
  output mcout;

  // hybrid adder: hcout,hsum = ha + hb + hcin
  wire [3:0] ha_d, hb_d;
  wire hcin_d;
  wire [3:1] hc;
  uca12t_buf_2 hbufa0 (.A(ha[0]), .X(ha_d[0]));
  uca12t_buf_2 hbufa1 (.A(ha[1]), .X(ha_d[1]));
  uca12t_buf_2 hbufa2 (.A(ha[2]), .X(ha_d[2]));
  uca12t_buf_2 hbufa3 (.A(ha[3]), .X(ha_d[3]));
  uca12t_buf_2 hbufb0 (.A(hb[0]), .X(hb_d[0]));
  uca12t_buf_2 hbufb1 (.A(hb[1]), .X(hb_d[1]));
  uca12t_buf_2 hbufb2 (.A(hb[2]), .X(hb_d[2]));
  uca12t_buf_2 hbufb3 (.A(hb[3]), .X(hb_d[3]));
  uca12t_buf_2 hbufcin (.A(hcin), .X(hcin_d));
  uca12t_fa16_1 hfa0 (.A(ha_d[0]), .B(hb_d[0]), .CIN(hcin_d), .COUT(hc[1]), .SUM(hsum[0]));
  uca12t_fa16_1 hfa1 (.A(ha_d[1]), .B(hb_d[1]), .CIN(hc[1]), .COUT(hc[2]), .SUM(hsum[1]));
  uca12t_fa16_1 hfa2 (.A(ha_d[2]), .B(hb_d[2]), .CIN(hc[2]), .COUT(hc[3]), .SUM(hsum[2]));
  uca12t_fa16_1 hfa3 (.A(ha_d[3]), .B(hb_d[3]), .CIN(hc[3]), .COUT(hcout), .SUM(hsum[3]));

  // mirror adder: mcout,msum = ma + mb + mcin
  wire [3:0] ma_d, mb_d;
  wire mcin_d;
  wire [3:1] mc;
  uca12t_buf_2 mbufa0 (.A(ma[0]), .X(ma_d[0]));
  uca12t_buf_2 mbufa1 (.A(ma[1]), .X(ma_d[1]));
  uca12t_buf_2 mbufa2 (.A(ma[2]), .X(ma_d[2]));
  uca12t_buf_2 mbufa3 (.A(ma[3]), .X(ma_d[3]));
  uca12t_buf_2 mbufb0 (.A(mb[0]), .X(mb_d[0]));
  uca12t_buf_2 mbufb1 (.A(mb[1]), .X(mb_d[1]));
  uca12t_buf_2 mbufb2 (.A(mb[2]), .X(mb_d[2]));
  uca12t_buf_2 mbufb3 (.A(mb[3]), .X(mb_d[3]));
  uca12t_buf_2 mbufcin (.A(mcin), .X(mcin_d));
  uca12t_fa_1 mfa0 (.A(ma_d[0]), .B(mb_d[0]), .CIN(mcin_d), .COUT(mc[1]), .SUM(msum[0]));
  uca12t_fa_1 mfa1 (.A(ma_d[1]), .B(mb_d[1]), .CIN(mc[1]), .COUT(mc[2]), .SUM(msum[1]));
  uca12t_fa_1 mfa2 (.A(ma_d[2]), .B(mb_d[2]), .CIN(mc[2]), .COUT(mc[3]), .SUM(msum[2]));
  uca12t_fa_1 mfa3 (.A(ma_d[3]), .B(mb_d[3]), .CIN(mc[3]), .COUT(mcout), .SUM(msum[3]));
endmodule

// One scan flip-flop between ports (tests/test_sta_flop.py): input d to uca12t_sdff_1's D, the
// clock port to CLK, Q to output q; uca12t_conb_1's LO holds SCD and SCE at 0 (the data path).
module one_flop (clk, d, q);
  input clk, d;
  output q;
  wire hi, lo;
  uca12t_conb_1 tie (.HI(hi), .LO(lo));
  uca12t_sdff_1 flop (.CLK(clk), .D(d), .SCD(lo), .SCE(lo), .Q(q));
endmodule

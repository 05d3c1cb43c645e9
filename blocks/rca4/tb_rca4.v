// Every input combination of both adders of the routed rca4 (route/rca4.pwr.v) under the library's
// Verilog models (compiled with USE_POWER_PINS): {a, b, cin} counts up from 0 to 511, one step each
// 10 ns, the same value on the hybrid's and the mirror's inputs; at the end of each step {cout, sum}
// must equal a + b + cin.  Prints one WRONG line per wrong result and one CHECKED line per adder.
`timescale 1ns / 1ps
module tb_rca4;
  reg [3:0] a, b;
  reg cin;
  wire [3:0] hsum, msum;
  wire hcout, mcout;
  supply1 VDD;
  supply0 VSS;
  integer i, hwrong, mwrong;

  rca4 dut (.ha(a), .hb(b), .hcin(cin), .hsum(hsum), .hcout(hcout),
            .ma(a), .mb(b), .mcin(cin), .msum(msum), .mcout(mcout), .VDD(VDD), .VSS(VSS));

  initial begin
    hwrong = 0;
    mwrong = 0;
    for (i = 0; i < 512; i = i + 1) begin
      {a, b, cin} = i;
      #10;
      if ({hcout, hsum} !== a + b + cin) begin
        hwrong = hwrong + 1;
        $display("WRONG hybrid a=%0d b=%0d cin=%0d got %b", a, b, cin, {hcout, hsum});
      end
      if ({mcout, msum} !== a + b + cin) begin
        mwrong = mwrong + 1;
        $display("WRONG mirror a=%0d b=%0d cin=%0d got %b", a, b, cin, {mcout, msum});
      end
    end
    $display("CHECKED hybrid %0d %0d", i, hwrong);
    $display("CHECKED mirror %0d %0d", i, mwrong);
    $finish;
  end
endmodule

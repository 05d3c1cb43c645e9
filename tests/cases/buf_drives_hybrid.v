// uca12t_buf_2 alone driving each input of uca12t_fa16_1, the hybrid's named input driver
// (tests/test_liberty.py: the transition OpenSTA computes at its pins against their max_transition).
module buf_drives_hybrid (a, b, cin, cout, sum);
  input a, b, cin;
  output cout, sum;
  wire a1, b1, cin1;
  uca12t_buf_2 ba (.A(a), .X(a1));
  uca12t_buf_2 bb (.A(b), .X(b1));
  uca12t_buf_2 bcin (.A(cin), .X(cin1));
  uca12t_fa16_1 adder (.A(a1), .B(b1), .CIN(cin1), .COUT(cout), .SUM(sum));
endmodule

// Full-adder bench (ucellaudit/signoff/fa_bench.py) as a structural netlist for OpenSTA: the same
// instances and nets as benches/fa_bench_adder.sp.  Per adder: three chained uca12t_buf_2 on every
// input, the adder, two chained uca12t_buf_2 loading every output.
module fa_bench (h_a0, h_b0, h_cin0, m_a0, m_b0, m_cin0, k_a0, k_b0, k_cin0,
                 h_cout2, h_sum2, m_cout2, m_sum2, k_cout2, k_sum2);
  // hybrid: uca12t_fa16_1
  input h_a0, h_b0, h_cin0;
  output h_cout2, h_sum2;
  wire h_a1, h_a2, h_b1, h_b2, h_cin1, h_cin2, h_a, h_b, h_cin;
  wire h_cout, h_sum, h_cout1, h_sum1;
  uca12t_buf_2 hia0 (.A(h_a0), .X(h_a1));
  uca12t_buf_2 hia1 (.A(h_a1), .X(h_a2));
  uca12t_buf_2 hia2 (.A(h_a2), .X(h_a));
  uca12t_buf_2 hib0 (.A(h_b0), .X(h_b1));
  uca12t_buf_2 hib1 (.A(h_b1), .X(h_b2));
  uca12t_buf_2 hib2 (.A(h_b2), .X(h_b));
  uca12t_buf_2 hicin0 (.A(h_cin0), .X(h_cin1));
  uca12t_buf_2 hicin1 (.A(h_cin1), .X(h_cin2));
  uca12t_buf_2 hicin2 (.A(h_cin2), .X(h_cin));
  uca12t_fa16_1 hadder (.A(h_a), .B(h_b), .CIN(h_cin), .COUT(h_cout), .SUM(h_sum));
  uca12t_buf_2 hocout0 (.A(h_cout), .X(h_cout1));
  uca12t_buf_2 hocout1 (.A(h_cout1), .X(h_cout2));
  uca12t_buf_2 hosum0 (.A(h_sum), .X(h_sum1));
  uca12t_buf_2 hosum1 (.A(h_sum1), .X(h_sum2));
  // mirror: uca12t_fa_1
  input m_a0, m_b0, m_cin0;
  output m_cout2, m_sum2;
  wire m_a1, m_a2, m_b1, m_b2, m_cin1, m_cin2, m_a, m_b, m_cin;
  wire m_cout, m_sum, m_cout1, m_sum1;
  uca12t_buf_2 mia0 (.A(m_a0), .X(m_a1));
  uca12t_buf_2 mia1 (.A(m_a1), .X(m_a2));
  uca12t_buf_2 mia2 (.A(m_a2), .X(m_a));
  uca12t_buf_2 mib0 (.A(m_b0), .X(m_b1));
  uca12t_buf_2 mib1 (.A(m_b1), .X(m_b2));
  uca12t_buf_2 mib2 (.A(m_b2), .X(m_b));
  uca12t_buf_2 micin0 (.A(m_cin0), .X(m_cin1));
  uca12t_buf_2 micin1 (.A(m_cin1), .X(m_cin2));
  uca12t_buf_2 micin2 (.A(m_cin2), .X(m_cin));
  uca12t_fa_1 madder (.A(m_a), .B(m_b), .CIN(m_cin), .COUT(m_cout), .SUM(m_sum));
  uca12t_buf_2 mocout0 (.A(m_cout), .X(m_cout1));
  uca12t_buf_2 mocout1 (.A(m_cout1), .X(m_cout2));
  uca12t_buf_2 mosum0 (.A(m_sum), .X(m_sum1));
  uca12t_buf_2 mosum1 (.A(m_sum1), .X(m_sum2));
  // kit: sky130_fd_sc_hd__fa_1
  input k_a0, k_b0, k_cin0;
  output k_cout2, k_sum2;
  wire k_a1, k_a2, k_b1, k_b2, k_cin1, k_cin2, k_a, k_b, k_cin;
  wire k_cout, k_sum, k_cout1, k_sum1;
  uca12t_buf_2 kia0 (.A(k_a0), .X(k_a1));
  uca12t_buf_2 kia1 (.A(k_a1), .X(k_a2));
  uca12t_buf_2 kia2 (.A(k_a2), .X(k_a));
  uca12t_buf_2 kib0 (.A(k_b0), .X(k_b1));
  uca12t_buf_2 kib1 (.A(k_b1), .X(k_b2));
  uca12t_buf_2 kib2 (.A(k_b2), .X(k_b));
  uca12t_buf_2 kicin0 (.A(k_cin0), .X(k_cin1));
  uca12t_buf_2 kicin1 (.A(k_cin1), .X(k_cin2));
  uca12t_buf_2 kicin2 (.A(k_cin2), .X(k_cin));
  sky130_fd_sc_hd__fa_1 kadder (.A(k_a), .B(k_b), .CIN(k_cin), .COUT(k_cout), .SUM(k_sum));
  uca12t_buf_2 kocout0 (.A(k_cout), .X(k_cout1));
  uca12t_buf_2 kocout1 (.A(k_cout1), .X(k_cout2));
  uca12t_buf_2 kosum0 (.A(k_sum), .X(k_sum1));
  uca12t_buf_2 kosum1 (.A(k_sum1), .X(k_sum2));
endmodule

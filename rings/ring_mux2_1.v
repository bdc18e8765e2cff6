// Written by pavtfit rings --netlists.
// 11 stages of sky130_fd_sc_hd__mux2_1 through A0 (A1 = 1, S = 0) and one sky130_fd_sc_hd__inv_1, opened at n0 (load stands for the pin of s0).
module ring_mux2_1 (start, n0, tie_high, tie_low);
  input start;
  output n0;
  input tie_high;
  input tie_low;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11;
  sky130_fd_sc_hd__mux2_1 s0 (.A0(start), .A1(tie_high), .S(tie_low), .X(n1));
  sky130_fd_sc_hd__mux2_1 s1 (.A0(n1), .A1(tie_high), .S(tie_low), .X(n2));
  sky130_fd_sc_hd__mux2_1 s2 (.A0(n2), .A1(tie_high), .S(tie_low), .X(n3));
  sky130_fd_sc_hd__mux2_1 s3 (.A0(n3), .A1(tie_high), .S(tie_low), .X(n4));
  sky130_fd_sc_hd__mux2_1 s4 (.A0(n4), .A1(tie_high), .S(tie_low), .X(n5));
  sky130_fd_sc_hd__mux2_1 s5 (.A0(n5), .A1(tie_high), .S(tie_low), .X(n6));
  sky130_fd_sc_hd__mux2_1 s6 (.A0(n6), .A1(tie_high), .S(tie_low), .X(n7));
  sky130_fd_sc_hd__mux2_1 s7 (.A0(n7), .A1(tie_high), .S(tie_low), .X(n8));
  sky130_fd_sc_hd__mux2_1 s8 (.A0(n8), .A1(tie_high), .S(tie_low), .X(n9));
  sky130_fd_sc_hd__mux2_1 s9 (.A0(n9), .A1(tie_high), .S(tie_low), .X(n10));
  sky130_fd_sc_hd__mux2_1 s10 (.A0(n10), .A1(tie_high), .S(tie_low), .X(n11));
  sky130_fd_sc_hd__inv_1 s11 (.A(n11), .Y(n0));
  sky130_fd_sc_hd__mux2_1 load (.A0(n0), .A1(tie_high), .S(tie_low), .X());
endmodule

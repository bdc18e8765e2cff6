// Written by pavtfit rings --netlists.
// 11 stages of sky130_fd_sc_hd__a21oi_1 through A1 (A2 = 1, B1 = 0), opened at n0 (load stands for the pin of s0).
module ring_a21oi_1 (start, n0, tie_high, tie_low);
  input start;
  output n0;
  input tie_high;
  input tie_low;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10;
  sky130_fd_sc_hd__a21oi_1 s0 (.A1(start), .A2(tie_high), .B1(tie_low), .Y(n1));
  sky130_fd_sc_hd__a21oi_1 s1 (.A1(n1), .A2(tie_high), .B1(tie_low), .Y(n2));
  sky130_fd_sc_hd__a21oi_1 s2 (.A1(n2), .A2(tie_high), .B1(tie_low), .Y(n3));
  sky130_fd_sc_hd__a21oi_1 s3 (.A1(n3), .A2(tie_high), .B1(tie_low), .Y(n4));
  sky130_fd_sc_hd__a21oi_1 s4 (.A1(n4), .A2(tie_high), .B1(tie_low), .Y(n5));
  sky130_fd_sc_hd__a21oi_1 s5 (.A1(n5), .A2(tie_high), .B1(tie_low), .Y(n6));
  sky130_fd_sc_hd__a21oi_1 s6 (.A1(n6), .A2(tie_high), .B1(tie_low), .Y(n7));
  sky130_fd_sc_hd__a21oi_1 s7 (.A1(n7), .A2(tie_high), .B1(tie_low), .Y(n8));
  sky130_fd_sc_hd__a21oi_1 s8 (.A1(n8), .A2(tie_high), .B1(tie_low), .Y(n9));
  sky130_fd_sc_hd__a21oi_1 s9 (.A1(n9), .A2(tie_high), .B1(tie_low), .Y(n10));
  sky130_fd_sc_hd__a21oi_1 s10 (.A1(n10), .A2(tie_high), .B1(tie_low), .Y(n0));
  sky130_fd_sc_hd__a21oi_1 load (.A1(n0), .A2(tie_high), .B1(tie_low), .Y());
endmodule

// Written by pavtfit rings --netlists.
// 11 stages of sky130_fd_sc_hd__inv_1 through A, opened at n0 (load stands for the pin of s0).
module ring_inv_1 (start, n0);
  input start;
  output n0;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10;
  sky130_fd_sc_hd__inv_1 s0 (.A(start), .Y(n1));
  sky130_fd_sc_hd__inv_1 s1 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 s2 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__inv_1 s3 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__inv_1 s4 (.A(n4), .Y(n5));
  sky130_fd_sc_hd__inv_1 s5 (.A(n5), .Y(n6));
  sky130_fd_sc_hd__inv_1 s6 (.A(n6), .Y(n7));
  sky130_fd_sc_hd__inv_1 s7 (.A(n7), .Y(n8));
  sky130_fd_sc_hd__inv_1 s8 (.A(n8), .Y(n9));
  sky130_fd_sc_hd__inv_1 s9 (.A(n9), .Y(n10));
  sky130_fd_sc_hd__inv_1 s10 (.A(n10), .Y(n0));
  sky130_fd_sc_hd__inv_1 load (.A(n0), .Y());
endmodule

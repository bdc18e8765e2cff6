// Written by pavtfit rings --netlists.
// 11 stages of sky130_fd_sc_hd__nand2_1 through A (B = 1), opened at n0 (load stands for the pin of s0).
module ring_nand2_1 (start, n0, tie_high);
  input start;
  output n0;
  input tie_high;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10;
  sky130_fd_sc_hd__nand2_1 s0 (.A(start), .B(tie_high), .Y(n1));
  sky130_fd_sc_hd__nand2_1 s1 (.A(n1), .B(tie_high), .Y(n2));
  sky130_fd_sc_hd__nand2_1 s2 (.A(n2), .B(tie_high), .Y(n3));
  sky130_fd_sc_hd__nand2_1 s3 (.A(n3), .B(tie_high), .Y(n4));
  sky130_fd_sc_hd__nand2_1 s4 (.A(n4), .B(tie_high), .Y(n5));
  sky130_fd_sc_hd__nand2_1 s5 (.A(n5), .B(tie_high), .Y(n6));
  sky130_fd_sc_hd__nand2_1 s6 (.A(n6), .B(tie_high), .Y(n7));
  sky130_fd_sc_hd__nand2_1 s7 (.A(n7), .B(tie_high), .Y(n8));
  sky130_fd_sc_hd__nand2_1 s8 (.A(n8), .B(tie_high), .Y(n9));
  sky130_fd_sc_hd__nand2_1 s9 (.A(n9), .B(tie_high), .Y(n10));
  sky130_fd_sc_hd__nand2_1 s10 (.A(n10), .B(tie_high), .Y(n0));
  sky130_fd_sc_hd__nand2_1 load (.A(n0), .B(tie_high), .Y());
endmodule

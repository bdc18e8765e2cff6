// An inverter drives the select pins of sixteen mux2_1, and the path runs to the first mux's output.
// Written by designs/select_lines.py.

module select_line16 (in, a0, a1, x0, x1, x2, x3, x4, x5, x6, x7, x8, x9, x10, x11, x12, x13, x14, x15);
  input in, a0, a1;
  output x0, x1, x2, x3, x4, x5, x6, x7, x8, x9, x10, x11, x12, x13, x14, x15;
  wire sel;

  // CELLS
  // Placed by name, because abc maps a 2:1 mux to nand2_1 and inv_1 and never to mux2_1, and
  // could map the driver to inv_4.
  sky130_fd_sc_hd__inv_1 sel_driver (.A(in), .Y(sel));
  sky130_fd_sc_hd__mux2_1 m0 (.A0(a0), .A1(a1), .S(sel), .X(x0));
  sky130_fd_sc_hd__mux2_1 m1 (.A0(a0), .A1(a1), .S(sel), .X(x1));
  sky130_fd_sc_hd__mux2_1 m2 (.A0(a0), .A1(a1), .S(sel), .X(x2));
  sky130_fd_sc_hd__mux2_1 m3 (.A0(a0), .A1(a1), .S(sel), .X(x3));
  sky130_fd_sc_hd__mux2_1 m4 (.A0(a0), .A1(a1), .S(sel), .X(x4));
  sky130_fd_sc_hd__mux2_1 m5 (.A0(a0), .A1(a1), .S(sel), .X(x5));
  sky130_fd_sc_hd__mux2_1 m6 (.A0(a0), .A1(a1), .S(sel), .X(x6));
  sky130_fd_sc_hd__mux2_1 m7 (.A0(a0), .A1(a1), .S(sel), .X(x7));
  sky130_fd_sc_hd__mux2_1 m8 (.A0(a0), .A1(a1), .S(sel), .X(x8));
  sky130_fd_sc_hd__mux2_1 m9 (.A0(a0), .A1(a1), .S(sel), .X(x9));
  sky130_fd_sc_hd__mux2_1 m10 (.A0(a0), .A1(a1), .S(sel), .X(x10));
  sky130_fd_sc_hd__mux2_1 m11 (.A0(a0), .A1(a1), .S(sel), .X(x11));
  sky130_fd_sc_hd__mux2_1 m12 (.A0(a0), .A1(a1), .S(sel), .X(x12));
  sky130_fd_sc_hd__mux2_1 m13 (.A0(a0), .A1(a1), .S(sel), .X(x13));
  sky130_fd_sc_hd__mux2_1 m14 (.A0(a0), .A1(a1), .S(sel), .X(x14));
  sky130_fd_sc_hd__mux2_1 m15 (.A0(a0), .A1(a1), .S(sel), .X(x15));
endmodule

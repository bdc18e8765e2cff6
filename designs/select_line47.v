// An inverter drives the select pins of forty-seven mux2_1, and the path runs to the first mux's output.
// Written by designs/select_lines.py.

module select_line47 (in, a0, a1, x0, x1, x2, x3, x4, x5, x6, x7, x8, x9, x10, x11, x12, x13, x14, x15, x16, x17, x18, x19, x20, x21, x22, x23, x24, x25, x26, x27, x28, x29, x30, x31, x32, x33, x34, x35, x36, x37, x38, x39, x40, x41, x42, x43, x44, x45, x46);
  input in, a0, a1;
  output x0, x1, x2, x3, x4, x5, x6, x7, x8, x9, x10, x11, x12, x13, x14, x15, x16, x17, x18, x19, x20, x21, x22, x23, x24, x25, x26, x27, x28, x29, x30, x31, x32, x33, x34, x35, x36, x37, x38, x39, x40, x41, x42, x43, x44, x45, x46;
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
  sky130_fd_sc_hd__mux2_1 m16 (.A0(a0), .A1(a1), .S(sel), .X(x16));
  sky130_fd_sc_hd__mux2_1 m17 (.A0(a0), .A1(a1), .S(sel), .X(x17));
  sky130_fd_sc_hd__mux2_1 m18 (.A0(a0), .A1(a1), .S(sel), .X(x18));
  sky130_fd_sc_hd__mux2_1 m19 (.A0(a0), .A1(a1), .S(sel), .X(x19));
  sky130_fd_sc_hd__mux2_1 m20 (.A0(a0), .A1(a1), .S(sel), .X(x20));
  sky130_fd_sc_hd__mux2_1 m21 (.A0(a0), .A1(a1), .S(sel), .X(x21));
  sky130_fd_sc_hd__mux2_1 m22 (.A0(a0), .A1(a1), .S(sel), .X(x22));
  sky130_fd_sc_hd__mux2_1 m23 (.A0(a0), .A1(a1), .S(sel), .X(x23));
  sky130_fd_sc_hd__mux2_1 m24 (.A0(a0), .A1(a1), .S(sel), .X(x24));
  sky130_fd_sc_hd__mux2_1 m25 (.A0(a0), .A1(a1), .S(sel), .X(x25));
  sky130_fd_sc_hd__mux2_1 m26 (.A0(a0), .A1(a1), .S(sel), .X(x26));
  sky130_fd_sc_hd__mux2_1 m27 (.A0(a0), .A1(a1), .S(sel), .X(x27));
  sky130_fd_sc_hd__mux2_1 m28 (.A0(a0), .A1(a1), .S(sel), .X(x28));
  sky130_fd_sc_hd__mux2_1 m29 (.A0(a0), .A1(a1), .S(sel), .X(x29));
  sky130_fd_sc_hd__mux2_1 m30 (.A0(a0), .A1(a1), .S(sel), .X(x30));
  sky130_fd_sc_hd__mux2_1 m31 (.A0(a0), .A1(a1), .S(sel), .X(x31));
  sky130_fd_sc_hd__mux2_1 m32 (.A0(a0), .A1(a1), .S(sel), .X(x32));
  sky130_fd_sc_hd__mux2_1 m33 (.A0(a0), .A1(a1), .S(sel), .X(x33));
  sky130_fd_sc_hd__mux2_1 m34 (.A0(a0), .A1(a1), .S(sel), .X(x34));
  sky130_fd_sc_hd__mux2_1 m35 (.A0(a0), .A1(a1), .S(sel), .X(x35));
  sky130_fd_sc_hd__mux2_1 m36 (.A0(a0), .A1(a1), .S(sel), .X(x36));
  sky130_fd_sc_hd__mux2_1 m37 (.A0(a0), .A1(a1), .S(sel), .X(x37));
  sky130_fd_sc_hd__mux2_1 m38 (.A0(a0), .A1(a1), .S(sel), .X(x38));
  sky130_fd_sc_hd__mux2_1 m39 (.A0(a0), .A1(a1), .S(sel), .X(x39));
  sky130_fd_sc_hd__mux2_1 m40 (.A0(a0), .A1(a1), .S(sel), .X(x40));
  sky130_fd_sc_hd__mux2_1 m41 (.A0(a0), .A1(a1), .S(sel), .X(x41));
  sky130_fd_sc_hd__mux2_1 m42 (.A0(a0), .A1(a1), .S(sel), .X(x42));
  sky130_fd_sc_hd__mux2_1 m43 (.A0(a0), .A1(a1), .S(sel), .X(x43));
  sky130_fd_sc_hd__mux2_1 m44 (.A0(a0), .A1(a1), .S(sel), .X(x44));
  sky130_fd_sc_hd__mux2_1 m45 (.A0(a0), .A1(a1), .S(sel), .X(x45));
  sky130_fd_sc_hd__mux2_1 m46 (.A0(a0), .A1(a1), .S(sel), .X(x46));
endmodule

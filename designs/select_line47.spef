*SPEF "IEEE 1481-1998"
*DESIGN "select_line47"
*DATE ""
*VENDOR "pavtfit"
*PROGRAM "pavtfit paths"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
a0 I
a1 I
x0 O
x1 O
x2 O
x3 O
x4 O
x5 O
x6 O
x7 O
x8 O
x9 O
x10 O
x11 O
x12 O
x13 O
x14 O
x15 O
x16 O
x17 O
x18 O
x19 O
x20 O
x21 O
x22 O
x23 O
x24 O
x25 O
x26 O
x27 O
x28 O
x29 O
x30 O
x31 O
x32 O
x33 O
x34 O
x35 O
x36 O
x37 O
x38 O
x39 O
x40 O
x41 O
x42 O
x43 O
x44 O
x45 O
x46 O

*D_NET x0 2
*CONN
*P x0 O
*I m0:X O
*CAP
1 m0:X 2
*RES
1 m0:X x0 0
*END

*D_NET x1 2
*CONN
*P x1 O
*I m1:X O
*CAP
1 m1:X 2
*RES
1 m1:X x1 0
*END

*D_NET x10 2
*CONN
*P x10 O
*I m10:X O
*CAP
1 m10:X 2
*RES
1 m10:X x10 0
*END

*D_NET x11 2
*CONN
*P x11 O
*I m11:X O
*CAP
1 m11:X 2
*RES
1 m11:X x11 0
*END

*D_NET x12 2
*CONN
*P x12 O
*I m12:X O
*CAP
1 m12:X 2
*RES
1 m12:X x12 0
*END

*D_NET x13 2
*CONN
*P x13 O
*I m13:X O
*CAP
1 m13:X 2
*RES
1 m13:X x13 0
*END

*D_NET x14 2
*CONN
*P x14 O
*I m14:X O
*CAP
1 m14:X 2
*RES
1 m14:X x14 0
*END

*D_NET x15 2
*CONN
*P x15 O
*I m15:X O
*CAP
1 m15:X 2
*RES
1 m15:X x15 0
*END

*D_NET x16 2
*CONN
*P x16 O
*I m16:X O
*CAP
1 m16:X 2
*RES
1 m16:X x16 0
*END

*D_NET x17 2
*CONN
*P x17 O
*I m17:X O
*CAP
1 m17:X 2
*RES
1 m17:X x17 0
*END

*D_NET x18 2
*CONN
*P x18 O
*I m18:X O
*CAP
1 m18:X 2
*RES
1 m18:X x18 0
*END

*D_NET x19 2
*CONN
*P x19 O
*I m19:X O
*CAP
1 m19:X 2
*RES
1 m19:X x19 0
*END

*D_NET x2 2
*CONN
*P x2 O
*I m2:X O
*CAP
1 m2:X 2
*RES
1 m2:X x2 0
*END

*D_NET x20 2
*CONN
*P x20 O
*I m20:X O
*CAP
1 m20:X 2
*RES
1 m20:X x20 0
*END

*D_NET x21 2
*CONN
*P x21 O
*I m21:X O
*CAP
1 m21:X 2
*RES
1 m21:X x21 0
*END

*D_NET x22 2
*CONN
*P x22 O
*I m22:X O
*CAP
1 m22:X 2
*RES
1 m22:X x22 0
*END

*D_NET x23 2
*CONN
*P x23 O
*I m23:X O
*CAP
1 m23:X 2
*RES
1 m23:X x23 0
*END

*D_NET x24 2
*CONN
*P x24 O
*I m24:X O
*CAP
1 m24:X 2
*RES
1 m24:X x24 0
*END

*D_NET x25 2
*CONN
*P x25 O
*I m25:X O
*CAP
1 m25:X 2
*RES
1 m25:X x25 0
*END

*D_NET x26 2
*CONN
*P x26 O
*I m26:X O
*CAP
1 m26:X 2
*RES
1 m26:X x26 0
*END

*D_NET x27 2
*CONN
*P x27 O
*I m27:X O
*CAP
1 m27:X 2
*RES
1 m27:X x27 0
*END

*D_NET x28 2
*CONN
*P x28 O
*I m28:X O
*CAP
1 m28:X 2
*RES
1 m28:X x28 0
*END

*D_NET x29 2
*CONN
*P x29 O
*I m29:X O
*CAP
1 m29:X 2
*RES
1 m29:X x29 0
*END

*D_NET x3 2
*CONN
*P x3 O
*I m3:X O
*CAP
1 m3:X 2
*RES
1 m3:X x3 0
*END

*D_NET x30 2
*CONN
*P x30 O
*I m30:X O
*CAP
1 m30:X 2
*RES
1 m30:X x30 0
*END

*D_NET x31 2
*CONN
*P x31 O
*I m31:X O
*CAP
1 m31:X 2
*RES
1 m31:X x31 0
*END

*D_NET x32 2
*CONN
*P x32 O
*I m32:X O
*CAP
1 m32:X 2
*RES
1 m32:X x32 0
*END

*D_NET x33 2
*CONN
*P x33 O
*I m33:X O
*CAP
1 m33:X 2
*RES
1 m33:X x33 0
*END

*D_NET x34 2
*CONN
*P x34 O
*I m34:X O
*CAP
1 m34:X 2
*RES
1 m34:X x34 0
*END

*D_NET x35 2
*CONN
*P x35 O
*I m35:X O
*CAP
1 m35:X 2
*RES
1 m35:X x35 0
*END

*D_NET x36 2
*CONN
*P x36 O
*I m36:X O
*CAP
1 m36:X 2
*RES
1 m36:X x36 0
*END

*D_NET x37 2
*CONN
*P x37 O
*I m37:X O
*CAP
1 m37:X 2
*RES
1 m37:X x37 0
*END

*D_NET x38 2
*CONN
*P x38 O
*I m38:X O
*CAP
1 m38:X 2
*RES
1 m38:X x38 0
*END

*D_NET x39 2
*CONN
*P x39 O
*I m39:X O
*CAP
1 m39:X 2
*RES
1 m39:X x39 0
*END

*D_NET x4 2
*CONN
*P x4 O
*I m4:X O
*CAP
1 m4:X 2
*RES
1 m4:X x4 0
*END

*D_NET x40 2
*CONN
*P x40 O
*I m40:X O
*CAP
1 m40:X 2
*RES
1 m40:X x40 0
*END

*D_NET x41 2
*CONN
*P x41 O
*I m41:X O
*CAP
1 m41:X 2
*RES
1 m41:X x41 0
*END

*D_NET x42 2
*CONN
*P x42 O
*I m42:X O
*CAP
1 m42:X 2
*RES
1 m42:X x42 0
*END

*D_NET x43 2
*CONN
*P x43 O
*I m43:X O
*CAP
1 m43:X 2
*RES
1 m43:X x43 0
*END

*D_NET x44 2
*CONN
*P x44 O
*I m44:X O
*CAP
1 m44:X 2
*RES
1 m44:X x44 0
*END

*D_NET x45 2
*CONN
*P x45 O
*I m45:X O
*CAP
1 m45:X 2
*RES
1 m45:X x45 0
*END

*D_NET x46 2
*CONN
*P x46 O
*I m46:X O
*CAP
1 m46:X 2
*RES
1 m46:X x46 0
*END

*D_NET x5 2
*CONN
*P x5 O
*I m5:X O
*CAP
1 m5:X 2
*RES
1 m5:X x5 0
*END

*D_NET x6 2
*CONN
*P x6 O
*I m6:X O
*CAP
1 m6:X 2
*RES
1 m6:X x6 0
*END

*D_NET x7 2
*CONN
*P x7 O
*I m7:X O
*CAP
1 m7:X 2
*RES
1 m7:X x7 0
*END

*D_NET x8 2
*CONN
*P x8 O
*I m8:X O
*CAP
1 m8:X 2
*RES
1 m8:X x8 0
*END

*D_NET x9 2
*CONN
*P x9 O
*I m9:X O
*CAP
1 m9:X 2
*RES
1 m9:X x9 0
*END

*D_NET sel 2
*CONN
*I sel_driver:Y O
*I m0:S I
*I m1:S I
*I m10:S I
*I m11:S I
*I m12:S I
*I m13:S I
*I m14:S I
*I m15:S I
*I m16:S I
*I m17:S I
*I m18:S I
*I m19:S I
*I m2:S I
*I m20:S I
*I m21:S I
*I m22:S I
*I m23:S I
*I m24:S I
*I m25:S I
*I m26:S I
*I m27:S I
*I m28:S I
*I m29:S I
*I m3:S I
*I m30:S I
*I m31:S I
*I m32:S I
*I m33:S I
*I m34:S I
*I m35:S I
*I m36:S I
*I m37:S I
*I m38:S I
*I m39:S I
*I m4:S I
*I m40:S I
*I m41:S I
*I m42:S I
*I m43:S I
*I m44:S I
*I m45:S I
*I m46:S I
*I m5:S I
*I m6:S I
*I m7:S I
*I m8:S I
*I m9:S I
*CAP
1 sel_driver:Y 2
*RES
1 sel_driver:Y m0:S 0
2 sel_driver:Y m1:S 0
3 sel_driver:Y m10:S 0
4 sel_driver:Y m11:S 0
5 sel_driver:Y m12:S 0
6 sel_driver:Y m13:S 0
7 sel_driver:Y m14:S 0
8 sel_driver:Y m15:S 0
9 sel_driver:Y m16:S 0
10 sel_driver:Y m17:S 0
11 sel_driver:Y m18:S 0
12 sel_driver:Y m19:S 0
13 sel_driver:Y m2:S 0
14 sel_driver:Y m20:S 0
15 sel_driver:Y m21:S 0
16 sel_driver:Y m22:S 0
17 sel_driver:Y m23:S 0
18 sel_driver:Y m24:S 0
19 sel_driver:Y m25:S 0
20 sel_driver:Y m26:S 0
21 sel_driver:Y m27:S 0
22 sel_driver:Y m28:S 0
23 sel_driver:Y m29:S 0
24 sel_driver:Y m3:S 0
25 sel_driver:Y m30:S 0
26 sel_driver:Y m31:S 0
27 sel_driver:Y m32:S 0
28 sel_driver:Y m33:S 0
29 sel_driver:Y m34:S 0
30 sel_driver:Y m35:S 0
31 sel_driver:Y m36:S 0
32 sel_driver:Y m37:S 0
33 sel_driver:Y m38:S 0
34 sel_driver:Y m39:S 0
35 sel_driver:Y m4:S 0
36 sel_driver:Y m40:S 0
37 sel_driver:Y m41:S 0
38 sel_driver:Y m42:S 0
39 sel_driver:Y m43:S 0
40 sel_driver:Y m44:S 0
41 sel_driver:Y m45:S 0
42 sel_driver:Y m46:S 0
43 sel_driver:Y m5:S 0
44 sel_driver:Y m6:S 0
45 sel_driver:Y m7:S 0
46 sel_driver:Y m8:S 0
47 sel_driver:Y m9:S 0
*END

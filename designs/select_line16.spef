*SPEF "IEEE 1481-1998"
*DESIGN "select_line16"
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

*D_NET x2 2
*CONN
*P x2 O
*I m2:X O
*CAP
1 m2:X 2
*RES
1 m2:X x2 0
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

*D_NET x4 2
*CONN
*P x4 O
*I m4:X O
*CAP
1 m4:X 2
*RES
1 m4:X x4 0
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
*I m2:S I
*I m3:S I
*I m4:S I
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
9 sel_driver:Y m2:S 0
10 sel_driver:Y m3:S 0
11 sel_driver:Y m4:S 0
12 sel_driver:Y m5:S 0
13 sel_driver:Y m6:S 0
14 sel_driver:Y m7:S 0
15 sel_driver:Y m8:S 0
16 sel_driver:Y m9:S 0
*END

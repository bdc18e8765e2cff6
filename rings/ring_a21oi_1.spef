*SPEF "IEEE 1481-1998"
*DESIGN "ring_a21oi_1"
*DATE ""
*VENDOR "pavtfit"
*PROGRAM "pavtfit rings"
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
start I
n0 O
tie_high I
tie_low I

*D_NET n1 1
*CONN
*I s0:Y O
*I s1:A1 I
*CAP
1 s0:Y 1
*RES
1 s0:Y s1:A1 0
*END

*D_NET n2 1
*CONN
*I s1:Y O
*I s2:A1 I
*CAP
1 s1:Y 1
*RES
1 s1:Y s2:A1 0
*END

*D_NET n3 1
*CONN
*I s2:Y O
*I s3:A1 I
*CAP
1 s2:Y 1
*RES
1 s2:Y s3:A1 0
*END

*D_NET n4 1
*CONN
*I s3:Y O
*I s4:A1 I
*CAP
1 s3:Y 1
*RES
1 s3:Y s4:A1 0
*END

*D_NET n5 1
*CONN
*I s4:Y O
*I s5:A1 I
*CAP
1 s4:Y 1
*RES
1 s4:Y s5:A1 0
*END

*D_NET n6 1
*CONN
*I s5:Y O
*I s6:A1 I
*CAP
1 s5:Y 1
*RES
1 s5:Y s6:A1 0
*END

*D_NET n7 1
*CONN
*I s6:Y O
*I s7:A1 I
*CAP
1 s6:Y 1
*RES
1 s6:Y s7:A1 0
*END

*D_NET n8 1
*CONN
*I s7:Y O
*I s8:A1 I
*CAP
1 s7:Y 1
*RES
1 s7:Y s8:A1 0
*END

*D_NET n9 1
*CONN
*I s8:Y O
*I s9:A1 I
*CAP
1 s8:Y 1
*RES
1 s8:Y s9:A1 0
*END

*D_NET n10 1
*CONN
*I s9:Y O
*I s10:A1 I
*CAP
1 s9:Y 1
*RES
1 s9:Y s10:A1 0
*END

*D_NET n0 1
*CONN
*P n0 O
*I s10:Y O
*I load:A1 I
*CAP
1 s10:Y 1
*RES
1 s10:Y load:A1 0
2 s10:Y n0 0
*END

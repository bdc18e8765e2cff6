*SPEF "IEEE 1481-1998"
*DESIGN "ring_mux2_1"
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
*I s0:X O
*I s1:A0 I
*CAP
1 s0:X 1
*RES
1 s0:X s1:A0 0
*END

*D_NET n2 1
*CONN
*I s1:X O
*I s2:A0 I
*CAP
1 s1:X 1
*RES
1 s1:X s2:A0 0
*END

*D_NET n3 1
*CONN
*I s2:X O
*I s3:A0 I
*CAP
1 s2:X 1
*RES
1 s2:X s3:A0 0
*END

*D_NET n4 1
*CONN
*I s3:X O
*I s4:A0 I
*CAP
1 s3:X 1
*RES
1 s3:X s4:A0 0
*END

*D_NET n5 1
*CONN
*I s4:X O
*I s5:A0 I
*CAP
1 s4:X 1
*RES
1 s4:X s5:A0 0
*END

*D_NET n6 1
*CONN
*I s5:X O
*I s6:A0 I
*CAP
1 s5:X 1
*RES
1 s5:X s6:A0 0
*END

*D_NET n7 1
*CONN
*I s6:X O
*I s7:A0 I
*CAP
1 s6:X 1
*RES
1 s6:X s7:A0 0
*END

*D_NET n8 1
*CONN
*I s7:X O
*I s8:A0 I
*CAP
1 s7:X 1
*RES
1 s7:X s8:A0 0
*END

*D_NET n9 1
*CONN
*I s8:X O
*I s9:A0 I
*CAP
1 s8:X 1
*RES
1 s8:X s9:A0 0
*END

*D_NET n10 1
*CONN
*I s9:X O
*I s10:A0 I
*CAP
1 s9:X 1
*RES
1 s9:X s10:A0 0
*END

*D_NET n11 1
*CONN
*I s10:X O
*I s11:A I
*CAP
1 s10:X 1
*RES
1 s10:X s11:A 0
*END

*D_NET n0 1
*CONN
*P n0 O
*I s11:Y O
*I load:A0 I
*CAP
1 s11:Y 1
*RES
1 s11:Y load:A0 0
2 s11:Y n0 0
*END

*SPEF "IEEE 1481-1998"
*DESIGN "tied_nor2"
*DATE ""
*VENDOR "egcarry"
*PROGRAM "tests/cases/adders_sta, a made-up SPEF of tied_nor2.v for tests/test_adders_sta.py"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
a[0] I
a[1] I
b I
s[0] O
s[1] O

*D_NET n1 1
*CONN
*I first:Y O
*I gate:B1 I
*CAP
1 first:Y 0.5
2 gate:B1 0.5
*RES
1 first:Y gate:B1 1
*END

*D_NET n2 1.5
*CONN
*I gate:Y O
*I last:A I
*CAP
1 gate:Y 0.5
2 n2:1 0.5
3 last:A 0.5
*RES
1 gate:Y n2:1 1
2 n2:1 last:A 1
*END

*D_NET s[0] 0.8
*CONN
*I last:Y O
*P s[0] O
*CAP
1 last:Y 0.4
2 s[0] 0.4
*RES
1 last:Y s[0] 1
*END

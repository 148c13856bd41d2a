*SPEF "IEEE 1481-1998"
*DESIGN "kogge_stone"
*DATE ""
*VENDOR "egcarry"
*PROGRAM "tests/cases/adders_deck, written for tests/test_adders_reference.py"
*VERSION "0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
a[1] I
s[2] O

*D_NET a[1] 1.2
*CONN
*P a[1] I
*I gn_1_0:A I
*I h_1_0:A I
*I pn_1_0:A1 I
*CAP
1 a[1] 0.3
2 a[1]:1 0.6
3 gn_1_0:A 0.3
*RES
1 a[1] a[1]:1 40
2 a[1]:1 gn_1_0:A 40
3 a[1]:1 h_1_0:A 0
4 a[1]:1 pn_1_0:A1 0
*END

*D_NET gn_1_0_y 2.0
*CONN
*I gn_1_0:Y O
*I gm_1_1:B1 I
*I gm_2_1:A2 I
*CAP
1 gn_1_0:Y 0.5
2 gn_1_0_y:1 1.0
3 gm_1_1:B1 0.5
*RES
1 gn_1_0:Y gn_1_0_y:1 60
2 gn_1_0_y:1 gm_1_1:B1 60
3 gn_1_0_y:1 gm_2_1:A2 0
*END

*D_NET gm_1_1_y 3.0
*CONN
*I gm_1_1:Y O
*I gm_3_2:A2 I
*I inv_1_3:A I
*I sum_2_4:B I
*CAP
1 gm_1_1:Y 0.375
2 gm_1_1_y:1 0.75
3 gm_1_1_y:2 0.75
4 gm_1_1_y:3 0.75
5 sum_2_4:B 0.375
*RES
1 gm_1_1:Y gm_1_1_y:1 30
2 gm_1_1_y:1 gm_1_1_y:2 30
3 gm_1_1_y:2 gm_1_1_y:3 30
4 gm_1_1_y:3 sum_2_4:B 30
5 gm_1_1_y:1 inv_1_3:A 0
6 gm_1_1_y:2 gm_3_2:A2 0
*END

*D_NET s[2] 1.0
*CONN
*I sum_2_4:X O
*P s[2] O
*CAP
1 sum_2_4:X 0.5
2 s[2] 0.5
*RES
1 sum_2_4:X s[2] 50
*END

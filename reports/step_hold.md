# Time step and hold at slow input slews

Made by `python reports/step_hold.py --run CI of a6743e4 -j 6` at commit a6743e4 on 2026-12-23, from the char records of run CI of a6743e4, extracted view. Every arc of the CI sample at the three shipped corners, at every point of its final grid whose input slew is 0.3 ns or more: 66 arcs and corners, 4000 points. Each rule runs the same points with its own pilot. A figure passes a rule's change when it stays within 0.5 % of char's or a tenth of its own bound (0.2 ps, 0.1 fJ), whichever is larger (architecture section 12).

| rule | steps a slew | spans of hold | transients | ngspice CPU-s | figures past the rule against char | worst delay change | worst slew change | worst energy change |
|---|---|---|---|---|---|---|---|---|
| char | 15 | 3 | 4528 | 737 |  |  |  |  |
| coarser step | 10 | 3 | 4528 | 471 | 60 | +5.160 ps, +0.75 % (1.50 of the rule), sg13g2_mux2_1 S->X when A0&!A1 cell_fall at fast_nom_-40, 1.263 ns, 0.3 pF | +1.065 ps, +0.52 % (1.03 of the rule), sg13g2_o21ai_1 A1->Y rise_transition at fast_nom_-40, 2.5074 ns, 0.001 pF | +1.309 fJ, +5.15 % (10.30 of the rule), sg13g2_mux2_1 S->X when A0&!A1 fall_power at fast_nom_-40, 1.263 ns, 0.3 pF |
| shorter hold | 15 | 2 | 4528 | 622 | 1 | -0.223 ps, -0.15 % (0.30 of the rule), sg13g2_xor2_1 B->X when A cell_rise at slow_nom_125, 0.3294 ns, 0.001 pF | +0.151 ps, +0.15 % (0.30 of the rule), sg13g2_xor2_1 B->X when A rise_transition at slow_nom_125, 0.4851 ns, 0.001 pF | +0.107 fJ, +0.67 % (1.07 of the rule), sg13g2_mux2_1 S->X when A0&!A1 rise_power at typ_nom_25, 1.263 ns, 0.3 pF |
| reference | 60 | 6 | 4528 | 2386 | 30 | -0.575 ps, -0.38 % (0.77 of the rule), sg13g2_a21oi_1 B1->Y when A1&!A2 cell_fall at typ_nom_25, 2.5074 ns, 0.001 pF | -0.406 ps, -0.49 % (0.98 of the rule), sg13g2_xor2_1 B->X when A rise_transition at slow_nom_125, 0.3294 ns, 0.001 pF | +0.481 fJ, +3.14 % (4.81 of the rule), sg13g2_mux2_1 S->X when A0&!A1 fall_power at typ_nom_25, 1.263 ns, 0.3 pF |

## Energy bias at fast_nom_-40

The switching gate's 5 worst arc items at fast_nom_-40 (from `build/switching/fast_nom_-40/`), rise plus fall energy in fJ. The direct point runs again under char's rule and the reference.

| cell | arc | slew / load | table | direct, char's rule | table over direct | direct, reference | table over reference |
|---|---|---|---|---|---|---|---|
| sg13g2_nand2_2 | A->Y | 2.1963 / 0.48 | 33.394 | 32.615 | +2.39 % | 32.540 | +2.62 % |
| sg13g2_buf_8 | A->X | 1.8852 / 1.92 | 194.512 | 193.746 | +0.40 % | 193.669 | +0.44 % |
| sg13g2_o21ai_1 | B1->Y when A1&!A2 | 1.8852 / 0.24 | 17.781 | 17.050 | +4.29 % | 17.009 | +4.54 % |
| sg13g2_a21oi_1 | A2->Y | 1.8852 / 0.24 | 17.256 | 16.623 | +3.81 % | 16.626 | +3.79 % |
| sg13g2_xor2_1 | A->X when B | 1.8852 / 0.24 | 17.521 | 16.889 | +3.74 % | 16.900 | +3.67 % |

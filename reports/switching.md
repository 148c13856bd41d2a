# Switching energy at unseen points

Made by `python reports/switching.py --build build --run the CI run of d9e1552` at commit d9e1552 (with uncommitted changes in the working tree) on 2026-12-23 from the build folder of the CI run of d9e1552,
extracted view.

`egcarry switching` reads rise plus fall internal energy from each written table at three
points per table that char never ran, and runs ngspice there. The bound is 5 % or 1 fJ,
whichever is larger. Each row gives the cell's worst point, the one whose error takes the
largest share of its bound.

| cell | corner | points | worst | table fJ | direct fJ | error fJ | error | share of bound | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | typ_nom_25 | 3 | arc A at 2.1963, 0.24 | 6.167 | 6.044 | +0.123 | +2.03 % | 0.12 | pass |
| sg13g2_nand2_2 | typ_nom_25 | 12 | arc A at 2.1963, 0.48 | 12.889 | 12.681 | +0.207 | +1.64 % | 0.21 | pass |
| sg13g2_a21oi_1 | typ_nom_25 | 36 | arc A1 at 2.1963, 0.24 | 8.650 | 8.538 | +0.112 | +1.31 % | 0.11 | pass |
| sg13g2_o21ai_1 | typ_nom_25 | 36 | arc B1 when A1&!A2 at 1.8852, 0.24 | 8.675 | 8.460 | +0.215 | +2.55 % | 0.22 | pass |
| sg13g2_xor2_1 | typ_nom_25 | 12 | arc B when A at 2.1963, 0.24 | 8.922 | 8.816 | +0.106 | +1.21 % | 0.11 | pass |
| sg13g2_mux2_1 | typ_nom_25 | 30 | arc S when A0&!A1 at 1.8852, 0.24 | 34.949 | 35.349 | -0.400 | -1.13 % | 0.23 | pass |
| sg13g2_buf_8 | typ_nom_25 | 3 | arc A at 0.0316, 0.011344 | 64.796 | 64.670 | +0.125 | +0.19 % | 0.04 | pass |
| sg13g2_inv_1 | slow_nom_125 | 3 | arc A at 2.1963, 0.24 | 3.603 | 3.568 | +0.034 | +0.96 % | 0.03 | pass |
| sg13g2_nand2_2 | slow_nom_125 | 12 | arc A at 2.1963, 0.48 | 8.039 | 7.983 | +0.056 | +0.70 % | 0.06 | pass |
| sg13g2_a21oi_1 | slow_nom_125 | 36 | arc A2 at 1.8852, 0.24 | 7.079 | 7.040 | +0.039 | +0.56 % | 0.04 | pass |
| sg13g2_o21ai_1 | slow_nom_125 | 36 | arc B1 when A1&!A2 at 2.1963, 0.24 | 6.192 | 6.143 | +0.050 | +0.81 % | 0.05 | pass |
| sg13g2_xor2_1 | slow_nom_125 | 12 | arc A when !B at 1.8852, 0.24 | 14.345 | 14.256 | +0.090 | +0.63 % | 0.09 | pass |
| sg13g2_mux2_1 | slow_nom_125 | 30 | arc S when A0&!A1 at 1.8852, 0.24 | 24.808 | 24.324 | +0.484 | +1.99 % | 0.40 | pass |
| sg13g2_buf_8 | slow_nom_125 | 3 | arc A at 1.8852, 1.92 | 66.241 | 65.938 | +0.303 | +0.46 % | 0.09 | pass |
| sg13g2_inv_1 | fast_nom_-40 | 3 | arc A at 2.1963, 0.24 | 17.948 | 17.511 | +0.437 | +2.49 % | 0.44 | pass |
| sg13g2_nand2_2 | fast_nom_-40 | 12 | arc A at 2.1963, 0.48 | 33.394 | 32.615 | +0.779 | +2.39 % | 0.48 | pass |
| sg13g2_a21oi_1 | fast_nom_-40 | 36 | arc A2 at 1.8852, 0.24 | 17.256 | 16.623 | +0.633 | +3.81 % | 0.63 | pass |
| sg13g2_o21ai_1 | fast_nom_-40 | 36 | arc B1 when A1&!A2 at 1.8852, 0.24 | 17.781 | 17.050 | +0.731 | +4.29 % | 0.73 | pass |
| sg13g2_xor2_1 | fast_nom_-40 | 12 | arc A when B at 1.8852, 0.24 | 17.521 | 16.889 | +0.632 | +3.74 % | 0.63 | pass |
| sg13g2_mux2_1 | fast_nom_-40 | 30 | arc A1 when S at 0.0316, 0.002244 | 20.331 | 20.204 | +0.127 | +0.63 % | 0.13 | pass |
| sg13g2_buf_8 | fast_nom_-40 | 3 | arc A at 0.0316, 0.011344 | 80.585 | 80.000 | +0.585 | +0.73 % | 0.15 | pass |

Over every point of the corner. The median is of the arcs' points, since an input
toggle's energy can lie near zero, where only the 1 fJ part of the bound means much.

| corner | points | median error of arcs | largest error fJ | largest share of bound |
|---|---|---|---|---|
| typ_nom_25 | 132 | 0.56 % | 0.400 | 0.23 |
| slow_nom_125 | 132 | 0.28 % | 0.484 | 0.40 |
| fast_nom_-40 | 132 | 0.96 % | 0.779 | 0.73 |

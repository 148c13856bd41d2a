# Time step of the timing decks

Run `python reports/time_step.py --build /tmp/b8` at commit b3a9df3 on 2026-12-22, extracted view, one ngspice run at a time.

char's longest step is the expected output slew over 15, and a point whose
output slew comes out under 0.75 of the expected one runs again with its own. We ran the
first, middle and last slew row of each sample arc's start grid at every start load with
that step and with one 4 times shorter, and give the worst difference of the delays
and of the slews over both output edges. The times are the ngspice runs of those points,
pilots left out.

| cell | arc | corner | points | transients | s | s at 1/4 step | delay, worst | slew, worst |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y | typ_nom_25 | 27 | 31 | 1.2 | 3.4 | 0.06 % (0.06 ps) | 0.18 % (0.38 ps) |
| sg13g2_nand2_2 | A->Y | typ_nom_25 | 27 | 31 | 3.1 | 14.1 | 0.06 % (0.12 ps) | 0.18 % (0.39 ps) |
| sg13g2_xor2_1 | A->X when B | typ_nom_25 | 27 | 31 | 5.2 | 15.4 | 0.06 % (0.12 ps) | 0.18 % (0.41 ps) |
| sg13g2_mux2_1 | S->X when A0&!A1 | typ_nom_25 | 27 | 31 | 8.1 | 31.5 | 0.22 % (2.71 ps) | 0.31 % (0.09 ps) |
| sg13g2_inv_1 | A->Y | slow_nom_125 | 27 | 31 | 1.3 | 2.1 | 0.04 % (0.08 ps) | 0.17 % (0.45 ps) |
| sg13g2_nand2_2 | A->Y | slow_nom_125 | 27 | 31 | 2.1 | 6.3 | 0.05 % (0.12 ps) | 0.13 % (0.35 ps) |
| sg13g2_xor2_1 | A->X when B | slow_nom_125 | 27 | 31 | 2.3 | 7.7 | 0.07 % (0.26 ps) | 0.15 % (4.79 ps) |
| sg13g2_mux2_1 | S->X when A0&!A1 | slow_nom_125 | 27 | 31 | 6.4 | 21.7 | 0.30 % (2.93 ps) | 0.19 % (0.08 ps) |
| sg13g2_inv_1 | A->Y | fast_nom_-40 | 27 | 31 | 1.5 | 2.8 | 0.05 % (0.03 ps) | 0.28 % (0.51 ps) |
| sg13g2_nand2_2 | A->Y | fast_nom_-40 | 27 | 31 | 2.8 | 9.5 | 0.05 % (0.10 ps) | 0.25 % (0.46 ps) |
| sg13g2_xor2_1 | A->X when B | fast_nom_-40 | 27 | 31 | 2.9 | 13.7 | 0.05 % (0.06 ps) | 0.24 % (0.47 ps) |
| sg13g2_mux2_1 | S->X when A0&!A1 | fast_nom_-40 | 27 | 31 | 10.1 | 38.0 | 0.19 % (0.86 ps) | 0.36 % (0.07 ps) |

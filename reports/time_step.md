# Time step of the timing decks

Run `python reports/time_step.py` at commit b71c4a1 on 2026-12-22, extracted view, one ngspice run at a time.

char's longest step is the expected output slew over 15, and a point whose
output slew comes out under 0.75 of the expected one runs again with its own. We ran the
first, middle and last slew row of each sample arc's start grid at every start load with
that step and with one 4 times shorter. We give the largest relative difference of
the delays and of the slews over both output edges, with its size in ps. The transients
hold the pilot's 4 and any point run again, and the times are the ngspice runs of the
points without the pilot.

| cell | arc | corner | points | transients | s | s at 1/4 step | delay, largest | slew, largest |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y | typ_nom_25 | 27 | 31 | 1.9 | 4.0 | 0.06 % (0.06 ps) | 0.18 % (0.38 ps) |
| sg13g2_nand2_2 | A->Y | typ_nom_25 | 27 | 31 | 2.9 | 7.5 | 0.06 % (0.12 ps) | 0.18 % (0.39 ps) |
| sg13g2_xor2_1 | A->X when B | typ_nom_25 | 27 | 31 | 3.1 | 9.2 | 0.06 % (0.12 ps) | 0.18 % (0.41 ps) |
| sg13g2_mux2_1 | S->X when A0&!A1 | typ_nom_25 | 27 | 31 | 10.0 | 33.3 | 0.22 % (2.71 ps) | 0.31 % (0.09 ps) |
| sg13g2_inv_1 | A->Y | slow_nom_125 | 27 | 31 | 1.0 | 3.2 | 0.04 % (0.08 ps) | 0.17 % (0.45 ps) |
| sg13g2_nand2_2 | A->Y | slow_nom_125 | 27 | 31 | 2.4 | 9.3 | 0.05 % (0.12 ps) | 0.13 % (0.35 ps) |
| sg13g2_xor2_1 | A->X when B | slow_nom_125 | 27 | 31 | 3.7 | 10.5 | 0.07 % (0.26 ps) | 0.15 % (4.79 ps) |
| sg13g2_mux2_1 | S->X when A0&!A1 | slow_nom_125 | 27 | 31 | 8.3 | 26.2 | 0.30 % (2.93 ps) | 0.19 % (0.08 ps) |
| sg13g2_inv_1 | A->Y | fast_nom_-40 | 27 | 31 | 1.2 | 3.1 | 0.05 % (0.03 ps) | 0.28 % (0.51 ps) |
| sg13g2_nand2_2 | A->Y | fast_nom_-40 | 27 | 31 | 3.3 | 8.9 | 0.05 % (0.10 ps) | 0.25 % (0.46 ps) |
| sg13g2_xor2_1 | A->X when B | fast_nom_-40 | 27 | 31 | 3.4 | 10.0 | 0.05 % (0.06 ps) | 0.24 % (0.47 ps) |
| sg13g2_mux2_1 | S->X when A0&!A1 | fast_nom_-40 | 27 | 31 | 10.9 | 37.8 | 0.19 % (0.86 ps) | 0.36 % (0.07 ps) |

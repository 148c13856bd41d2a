# Cell centres that their neighbours decide

Made by `python reports/decided_centres.py --build build/old_rule --new build/new_rule --corners typ_nom_25,slow_nom_125,fast_nom_-40,slow_0.6_-55 --cells sg13g2_inv_1,sg13g2_nand2_2,sg13g2_a21oi_1,sg13g2_o21ai_1,sg13g2_xor2_1,sg13g2_mux2_1,sg13g2_buf_8 --run char at ff232f4 in clean clones (the shipped corners with -j 2, slow_0.6_-55 with -j 6) --new-run char at b5d77ae in a clean clone with -j 2` at commit 03adeba (with uncommitted changes in the working tree) on 2026-12-23, from the char records of char at ff232f4 in clean clones (the shipped corners with -j 2, slow_0.6_-55 with -j 6), extracted view. That run simulated every centre of each final grid. For each centre we take the bilinear error that the eight-node serendipity element of the cell's corners and edge midpoints predicts, and call the centre decided where that estimate lies within 0.5 of char's bound (3 % or 1.5 ps, 0.75 fJ) in all six tables. The last column is the worst direct error of a decided centre as a share of char's bound. A share over 1 would be a check that the new rule skips and the old one fails.

| corner | centres run | decided | share decided | worst decided, of the bound |
|---|---|---|---|---|
| typ_nom_25 | 1873 | 1686 | 90.0 % | 0.52 |
| slow_nom_125 | 1843 | 1730 | 93.9 % | 0.52 |
| fast_nom_-40 | 1936 | 1737 | 89.7 % | 0.51 |
| slow_0.6_-55 | 1924 | 1746 | 90.7 % | 0.63 |

The worst decided centre of each corner:

| corner | cell | arc | table | slew (ns) / load (pF) | predicted error | direct error | of the bound |
|---|---|---|---|---|---|---|---|
| typ_nom_25 | sg13g2_o21ai_1 | B1->Y when A1&!A2 | cell_rise | 0.0771 / 0.002867 | +0.808 ps | +0.895 ps | 0.52 |
| slow_nom_125 | sg13g2_nand2_2 | A->Y | cell_rise | 0.79635 / 0.0239 | +4.646 ps | +4.903 ps | 0.52 |
| fast_nom_-40 | sg13g2_o21ai_1 | A2->Y | cell_fall | 0.0381 / 0.0066 | +0.767 ps | +0.794 ps | 0.51 |
| slow_0.6_-55 | sg13g2_a21oi_1 | A1->Y | fall_transition | 7.97812 / 0.0519 | +146.035 ps | +202.015 ps | 0.63 |

## Old rule against new

Each figure of the tables of char at ff232f4 in clean clones (the shipped corners with -j 2, slow_0.6_-55 with -j 6), which ran every centre, is set against the table of char at b5d77ae in a clean clone with -j 2 at the same point, bilinear where the new grid lacks it. The rule of architecture section 12 is 0.5 % or a tenth of the figure's bound (0.2 ps, 0.1 fJ), whichever is larger, and the share column is the worst change as a share of it.

| corner | arcs | arcs whose grid changed | worst change, of the rule | where |
|---|---|---|---|---|
| typ_nom_25 | 22 | 0 | 0.00 | every figure equal |
| slow_nom_125 | 22 | 0 | 0.00 | every figure equal |
| fast_nom_-40 | 22 | 0 | 0.00 | every figure equal |
| slow_0.6_-55 | 22 | 0 | 0.00 | every figure equal |

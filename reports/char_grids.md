# Index grids of the characterised arcs

Made by `python reports/char_grids.py --build build --cells sg13g2_inv_1,sg13g2_nand2_2,sg13g2_a21oi_1,sg13g2_o21ai_1,sg13g2_xor2_1,sg13g2_mux2_1,sg13g2_buf_8` at commit d9e1552 on 2026-12-23 from the char records of the build folder, extracted view. Each entry is the points per axis (slews x loads), the refinement passes and the transients of the arc, its pilot included.

| cell | arc | typ_nom_25 | slow_nom_125 | fast_nom_-40 |
|---|---|---|---|---|
| sg13g2_inv_1 | A to Y | 13 x 11, 3, 529 | 13 x 11, 3, 529 | 12 x 11, 3, 487 |
| sg13g2_nand2_2 | A to Y | 12 x 12, 4, 533 | 13 x 12, 4, 579 | 11 x 14, 4, 571 |
| sg13g2_nand2_2 | B to Y | 11 x 11, 3, 445 | 13 x 11, 3, 529 | 11 x 14, 3, 571 |
| sg13g2_a21oi_1 | A1 to Y | 10 x 11, 3, 403 | 10 x 11, 3, 403 | 10 x 11, 3, 403 |
| sg13g2_a21oi_1 | A2 to Y | 11 x 10, 2, 403 | 8 x 10, 2, 289 | 10 x 10, 2, 365 |
| sg13g2_a21oi_1 | B1 to Y when !A1&!A2 | 11 x 11, 3, 445 | 12 x 11, 3, 487 | 11 x 11, 3, 445 |
| sg13g2_a21oi_1 | B1 to Y when !A1&A2 | 11 x 11, 3, 445 | 13 x 11, 3, 529 | 12 x 11, 3, 487 |
| sg13g2_a21oi_1 | B1 to Y when A1&!A2 | 11 x 11, 3, 445 | 12 x 11, 3, 487 | 11 x 11, 3, 445 |
| sg13g2_o21ai_1 | A1 to Y | 11 x 10, 2, 403 | 9 x 10, 2, 331 | 12 x 11, 3, 487 |
| sg13g2_o21ai_1 | A2 to Y | 11 x 11, 3, 445 | 10 x 11, 3, 407 | 12 x 12, 3, 533 |
| sg13g2_o21ai_1 | B1 to Y when !A1&A2 | 10 x 11, 3, 403 | 10 x 11, 3, 403 | 11 x 11, 3, 445 |
| sg13g2_o21ai_1 | B1 to Y when A1&!A2 | 8 x 10, 2, 289 | 9 x 11, 3, 361 | 8 x 10, 2, 289 |
| sg13g2_o21ai_1 | B1 to Y when A1&A2 | 11 x 11, 3, 445 | 11 x 11, 3, 445 | 11 x 11, 3, 445 |
| sg13g2_xor2_1 | A to X when !B | 7 x 9, 1, 225 | 7 x 9, 1, 225 | 7 x 9, 1, 225 |
| sg13g2_xor2_1 | A to X when B | 11 x 10, 2, 403 | 9 x 10, 2, 327 | 10 x 10, 2, 365 |
| sg13g2_xor2_1 | B to X when !A | 8 x 10, 2, 289 | 7 x 9, 1, 225 | 8 x 10, 2, 289 |
| sg13g2_xor2_1 | B to X when A | 10 x 11, 3, 403 | 10 x 11, 3, 403 | 10 x 11, 3, 403 |
| sg13g2_mux2_1 | A0 to X when !S | 8 x 10, 2, 574 | 7 x 9, 1, 446 | 8 x 10, 2, 574 |
| sg13g2_mux2_1 | A1 to X when S | 9 x 10, 2, 650 | 8 x 10, 2, 574 | 8 x 10, 2, 574 |
| sg13g2_mux2_1 | S to X when !A0&A1 | 8 x 10, 2, 289 | 7 x 9, 1, 225 | 9 x 10, 2, 327 |
| sg13g2_mux2_1 | S to X when A0&!A1 | 7 x 9, 1, 225 | 7 x 9, 1, 225 | 7 x 9, 1, 225 |
| sg13g2_buf_8 | A to X | 9 x 10, 2, 327 | 10 x 10, 2, 365 | 8 x 10, 2, 289 |

Transients of each corner, with the FO4, pin and plain capacitor runs:

| corner | transients | cells left out |
|---|---|---|
| typ_nom_25 | 10087 | none |
| slow_nom_125 | 9843 | none |
| fast_nom_-40 | 10316 | none |

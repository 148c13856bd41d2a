# Pin capacitance: the definitions on the training paths

Made by `python reports/pin_capacitance.py --run clean clone of c09aadc -j 4` at commit c09aadc on 2026-12-23, from the build of run clean clone of c09aadc, extracted view. Each path runs once in ngspice and once in OpenSTA for each definition, with the corner's FO4 slews at its input. Errors are STA over ngspice, less one.

## Choosing paths

| definition | corner | input | worst stage | whole paths |
|---|---|---|---|---|
| delay | typ_nom_25 | rise | -19.8 % | -4.3 % to -1.9 %, median -2.8 % |
| delay | typ_nom_25 | fall | -17.3 % | -4.7 % to -0.2 %, median -1.9 % |
| delay | slow_nom_125 | rise | -16.4 % | -2.4 % to -0.2 %, median -1.5 % |
| delay | slow_nom_125 | fall | -14.7 % | -3.4 % to +1.1 %, median -0.2 % |
| delay | fast_nom_-40 | rise | -21.1 % | -6.8 % to -3.4 %, median -4.8 % |
| delay | fast_nom_-40 | fall | -18.7 % | -6.9 % to -1.5 %, median -3.5 % |
| delay | slow_0.6_-55 | rise | -21.3 % | -0.2 % to +2.8 %, median +0.3 % |
| delay | slow_0.6_-55 | fall | +23.2 % | -1.7 % to +6.9 %, median +2.3 % |
| crossing | typ_nom_25 | rise | -15.3 % | -0.9 % to +1.1 %, median +0.0 % |
| crossing | typ_nom_25 | fall | -16.1 % | -0.4 % to +2.9 %, median +1.1 % |
| crossing | slow_nom_125 | rise | -14.2 % | +0.3 % to +2.4 %, median +0.9 % |
| crossing | slow_nom_125 | fall | +14.7 % | +0.0 % to +4.1 %, median +2.0 % |
| crossing | fast_nom_-40 | rise | -19.1 % | -2.2 % to -0.5 %, median -1.2 % |
| crossing | fast_nom_-40 | fall | -16.8 % | -1.7 % to +1.9 %, median +0.2 % |
| crossing | slow_0.6_-55 | rise | -21.6 % | -0.7 % to +2.4 %, median -0.1 % |
| crossing | slow_0.6_-55 | fall | +22.8 % | -2.3 % to +6.4 %, median +1.9 % |
| slew | typ_nom_25 | rise | +16.7 % | +1.2 % to +3.5 %, median +2.4 % |
| slew | typ_nom_25 | fall | +15.5 % | +2.2 % to +5.5 %, median +3.3 % |
| slew | slow_nom_125 | rise | +15.5 % | +1.8 % to +4.2 %, median +2.7 % |
| slew | slow_nom_125 | fall | +15.9 % | +2.2 % to +6.1 %, median +3.5 % |
| slew | fast_nom_-40 | rise | -17.0 % | +0.6 % to +2.8 %, median +2.0 % |
| slew | fast_nom_-40 | fall | +15.5 % | +2.2 % to +5.2 %, median +3.0 % |
| slew | slow_0.6_-55 | rise | -22.1 % | -1.5 % to +1.9 %, median -0.9 % |
| slew | slow_0.6_-55 | fall | +22.1 % | -3.4 % to +5.6 %, median +1.1 % |
| two_stage | typ_nom_25 | rise | -24.9 % | -8.1 % to -5.6 %, median -7.1 % |
| two_stage | typ_nom_25 | fall | -24.2 % | -7.8 % to -4.0 %, median -6.0 % |
| two_stage | slow_nom_125 | rise | -25.6 % | -7.9 % to -5.7 %, median -7.3 % |
| two_stage | slow_nom_125 | fall | -24.0 % | -9.0 % to -3.9 %, median -6.1 % |
| two_stage | fast_nom_-40 | rise | -29.4 % | -10.2 % to -7.4 %, median -9.4 % |
| two_stage | fast_nom_-40 | fall | -26.6 % | -9.9 % to -5.7 %, median -8.2 % |
| two_stage | slow_0.6_-55 | rise | -29.2 % | -9.2 % to -3.2 %, median -6.7 % |
| two_stage | slow_0.6_-55 | fall | +20.0 % | -8.1 % to +0.2 %, median -2.3 % |

| definition | worst stage | median whole path | centred within 2 % |
|---|---|---|---|
| delay | +23.2 % | -1.8 % | yes |
| crossing | +22.8 % | +0.3 % | yes |
| slew | -22.1 % | +2.3 % | no |
| two_stage | -29.4 % | -7.3 % | no |

Chosen: crossing, crossing matching, the plain capacitor that gives an sg13g2_inv_1 driver at the corner's FO4 slew the same 80 % crossing.

## Showing paths and the chain

| path | corner | definition | whole path, rise input | whole path, fall input | worst stage |
|---|---|---|---|---|---|
| show_1 | typ_nom_25 | delay | -7.0 % | +2.8 % | -27.8 % |
| show_1 | typ_nom_25 | crossing (chosen) | -2.8 % | +5.8 % | +24.4 % |
| show_1 | typ_nom_25 | slew | +0.1 % | +8.0 % | +29.9 % |
| show_1 | typ_nom_25 | two_stage | -8.9 % | -0.9 % | -28.8 % |
| show_1 | slow_nom_125 | delay | -5.3 % | +4.3 % | -25.0 % |
| show_1 | slow_nom_125 | crossing (chosen) | -1.8 % | +6.8 % | +26.0 % |
| show_1 | slow_nom_125 | slew | +0.4 % | +8.5 % | +30.4 % |
| show_1 | slow_nom_125 | two_stage | -9.1 % | -0.9 % | -28.8 % |
| show_1 | fast_nom_-40 | delay | -7.9 % | +1.0 % | -28.3 % |
| show_1 | fast_nom_-40 | crossing (chosen) | -3.1 % | +4.6 % | -22.6 % |
| show_1 | fast_nom_-40 | slew | +0.6 % | +7.5 % | +28.5 % |
| show_1 | fast_nom_-40 | two_stage | -10.2 % | -3.0 % | -30.0 % |
| show_1 | slow_0.6_-55 | delay | -2.9 % | +11.2 % | +32.4 % |
| show_1 | slow_0.6_-55 | crossing (chosen) | -3.4 % | +10.8 % | +31.7 % |
| show_1 | slow_0.6_-55 | slew | -4.2 % | +10.0 % | +30.2 % |
| show_1 | slow_0.6_-55 | two_stage | -9.9 % | +5.0 % | -32.0 % |
| show_2 | typ_nom_25 | delay | -5.5 % | +0.5 % | -13.9 % |
| show_2 | typ_nom_25 | crossing (chosen) | -2.7 % | +2.8 % | +13.8 % |
| show_2 | typ_nom_25 | slew | -0.6 % | +4.8 % | +15.7 % |
| show_2 | typ_nom_25 | two_stage | -10.7 % | -7.4 % | -21.4 % |
| show_2 | slow_nom_125 | delay | -3.7 % | +1.7 % | -12.2 % |
| show_2 | slow_nom_125 | crossing (chosen) | -1.5 % | +3.7 % | +15.1 % |
| show_2 | slow_nom_125 | slew | +0.1 % | +5.1 % | +17.0 % |
| show_2 | slow_nom_125 | two_stage | -10.4 % | -7.5 % | -19.1 % |
| show_2 | fast_nom_-40 | delay | -6.7 % | -1.7 % | -13.2 % |
| show_2 | fast_nom_-40 | crossing (chosen) | -3.4 % | +1.2 % | +11.5 % |
| show_2 | fast_nom_-40 | slew | -0.6 % | +4.0 % | +13.6 % |
| show_2 | fast_nom_-40 | two_stage | -12.3 % | -10.2 % | -24.1 % |
| show_2 | slow_0.6_-55 | delay | -0.1 % | +2.4 % | +20.0 % |
| show_2 | slow_0.6_-55 | crossing (chosen) | -0.5 % | +1.9 % | +19.6 % |
| show_2 | slow_0.6_-55 | slew | -1.3 % | +1.1 % | +19.0 % |
| show_2 | slow_0.6_-55 | two_stage | -8.6 % | -3.9 % | -19.8 % |
| show_3 | typ_nom_25 | delay | -2.8 % | -0.7 % | -12.4 % |
| show_3 | typ_nom_25 | crossing (chosen) | -0.2 % | +1.9 % | +11.9 % |
| show_3 | typ_nom_25 | slew | +1.8 % | +4.0 % | +16.1 % |
| show_3 | typ_nom_25 | two_stage | -7.7 % | -6.1 % | -19.5 % |
| show_3 | slow_nom_125 | delay | -1.6 % | +0.4 % | -10.1 % |
| show_3 | slow_nom_125 | crossing (chosen) | +0.4 % | +2.6 % | +12.2 % |
| show_3 | slow_nom_125 | slew | +1.7 % | +4.4 % | +15.1 % |
| show_3 | slow_nom_125 | two_stage | -7.9 % | -6.8 % | -19.0 % |
| show_3 | fast_nom_-40 | delay | -3.9 % | -2.7 % | -13.0 % |
| show_3 | fast_nom_-40 | crossing (chosen) | -0.6 % | +0.5 % | +10.9 % |
| show_3 | fast_nom_-40 | slew | +2.1 % | +3.6 % | +16.3 % |
| show_3 | fast_nom_-40 | two_stage | -9.4 % | -8.5 % | -20.1 % |
| show_3 | slow_0.6_-55 | delay | -1.9 % | +2.3 % | +17.4 % |
| show_3 | slow_0.6_-55 | crossing (chosen) | -2.5 % | +2.0 % | +16.8 % |
| show_3 | slow_0.6_-55 | slew | -3.5 % | +1.1 % | +15.3 % |
| show_3 | slow_0.6_-55 | two_stage | -7.0 % | -6.5 % | -22.6 % |
| show_4 | typ_nom_25 | delay | -2.2 % | -4.5 % | -8.5 % |
| show_4 | typ_nom_25 | crossing (chosen) | +0.1 % | +0.3 % | +12.1 % |
| show_4 | typ_nom_25 | slew | +1.9 % | +3.4 % | +18.6 % |
| show_4 | typ_nom_25 | two_stage | -4.9 % | -5.3 % | -13.1 % |
| show_4 | slow_nom_125 | delay | -0.5 % | -2.5 % | +7.2 % |
| show_4 | slow_nom_125 | crossing (chosen) | +1.5 % | +1.4 % | +13.2 % |
| show_4 | slow_nom_125 | slew | +3.0 % | +3.7 % | +17.8 % |
| show_4 | slow_nom_125 | two_stage | -4.7 % | -4.9 % | -12.7 % |
| show_4 | fast_nom_-40 | delay | -3.7 % | -5.3 % | -9.9 % |
| show_4 | fast_nom_-40 | crossing (chosen) | -0.9 % | +0.1 % | +10.5 % |
| show_4 | fast_nom_-40 | slew | +1.7 % | +3.8 % | +18.0 % |
| show_4 | fast_nom_-40 | two_stage | -6.2 % | -6.4 % | -15.0 % |
| show_4 | slow_0.6_-55 | delay | -0.7 % | +1.4 % | +12.1 % |
| show_4 | slow_0.6_-55 | crossing (chosen) | -0.9 % | +1.0 % | -11.8 % |
| show_4 | slow_0.6_-55 | slew | -1.5 % | +0.3 % | -12.6 % |
| show_4 | slow_0.6_-55 | two_stage | -4.6 % | -3.7 % | -18.4 % |
| chain | typ_nom_25 | delay | -3.8 % | -7.1 % | -13.9 % |
| chain | typ_nom_25 | crossing (chosen) | -2.1 % | -4.6 % | -12.6 % |
| chain | typ_nom_25 | slew | -0.2 % | -2.4 % | -11.0 % |
| chain | typ_nom_25 | two_stage | -15.8 % | -17.4 % | -26.6 % |
| chain | slow_nom_125 | delay | -0.5 % | -4.2 % | -11.3 % |
| chain | slow_nom_125 | crossing (chosen) | +1.0 % | -2.1 % | -10.4 % |
| chain | slow_nom_125 | slew | +2.2 % | -0.7 % | -9.5 % |
| chain | slow_nom_125 | two_stage | -15.8 % | -17.8 % | -26.1 % |
| chain | fast_nom_-40 | delay | -6.4 % | -9.6 % | -16.6 % |
| chain | fast_nom_-40 | crossing (chosen) | -4.2 % | -6.7 % | -14.1 % |
| chain | fast_nom_-40 | slew | -1.5 % | -3.7 % | -11.7 % |
| chain | fast_nom_-40 | two_stage | -18.5 % | -20.6 % | -29.4 % |
| chain | slow_0.6_-55 | delay | +1.1 % | +2.9 % | -15.6 % |
| chain | slow_0.6_-55 | crossing (chosen) | +0.6 % | +2.3 % | -16.0 % |
| chain | slow_0.6_-55 | slew | -0.4 % | +1.3 % | -16.8 % |
| chain | slow_0.6_-55 | two_stage | -13.2 % | -12.2 % | -27.1 % |

## Each definition on its own terms

Stage 1 of each path alone, driven by the same source, into 7 plain capacitors from 0.5 to 2 times the written fanout. The capacitor that gives it the path's own figure (50 % delay or 80 % crossing) against the written sum of its fanout, written over matched less one.

| definition | corner | path edges | written over matched | within 5 % |
|---|---|---|---|---|
| delay | typ_nom_25 | 18 | -1.5 % to +1.2 %, median -0.7 % | 18 |
| delay | slow_nom_125 | 18 | -1.3 % to +1.3 %, median -0.3 % | 18 |
| delay | fast_nom_-40 | 18 | -3.0 % to +0.8 %, median -1.5 % | 18 |
| delay | slow_0.6_-55 | 18 | -0.4 % to +6.6 %, median +3.6 % | 12 |
| crossing | typ_nom_25 | 18 | -33.5 % to -3.7 %, median -18.9 % | 1 |
| crossing | slow_nom_125 | 18 | -32.1 % to -3.1 %, median -16.9 % | 1 |
| crossing | fast_nom_-40 | 18 | -33.2 % to -4.8 %, median -21.1 % | 1 |
| crossing | slow_0.6_-55 | 18 | -0.3 % to +6.8 %, median +3.5 % | 11 |

## Written values of each definition

| corner | cell | pin | delay, fF rise / fall | crossing, fF rise / fall | slew, fF rise / fall | two_stage, fF rise / fall |
|---|---|---|---|---|---|---|
| typ_nom_25 | sg13g2_inv_1 | A | 2.195 / 2.216 | 2.301 / 2.261 | 2.377 / 2.338 | 1.899 / 1.454 |
| typ_nom_25 | sg13g2_nand2_2 | A | 4.240 / 4.243 | 4.325 / 4.439 | 4.399 / 4.655 | 3.845 / 3.683 |
| typ_nom_25 | sg13g2_nand2_2 | B | 4.104 / 4.198 | 4.859 / 4.314 | 5.295 / 4.441 | 4.015 / 3.473 |
| typ_nom_25 | sg13g2_a21oi_1 | A1 | 2.245 / 2.241 | 2.247 / 2.394 | 2.262 / 2.553 | 1.703 / 2.165 |
| typ_nom_25 | sg13g2_a21oi_1 | A2 | 2.224 / 2.270 | 2.590 / 2.425 | 2.826 / 2.572 | 1.917 / 2.187 |
| typ_nom_25 | sg13g2_a21oi_1 | B1 | 2.214 / 2.241 | 2.349 / 2.237 | 2.456 / 2.264 | 1.947 / 1.388 |
| typ_nom_25 | sg13g2_o21ai_1 | A1 | 2.626 / 2.557 | 2.930 / 2.799 | 3.141 / 3.019 | 2.189 / 2.393 |
| typ_nom_25 | sg13g2_o21ai_1 | A2 | 2.638 / 2.614 | 2.965 / 2.571 | 3.199 / 2.579 | 2.241 / 1.684 |
| typ_nom_25 | sg13g2_o21ai_1 | B1 | 2.630 / 2.577 | 2.622 / 2.654 | 2.641 / 2.789 | 2.081 / 1.728 |
| typ_nom_25 | sg13g2_xor2_1 | A | 4.108 / 4.184 | 4.368 / 4.492 | 4.536 / 4.744 | 4.072 / 4.053 |
| typ_nom_25 | sg13g2_xor2_1 | B | 3.992 / 3.707 | 4.768 / 3.840 | 5.250 / 3.997 | 4.017 / 2.957 |
| typ_nom_25 | sg13g2_mux2_1 | A0 | 2.180 / 2.218 | 2.267 / 2.224 | 2.348 / 2.278 | 1.830 / 1.559 |
| typ_nom_25 | sg13g2_mux2_1 | A1 | 2.689 / 2.730 | 2.850 / 2.767 | 2.993 / 2.847 | 2.417 / 1.765 |
| typ_nom_25 | sg13g2_mux2_1 | S | 3.622 / 3.716 | 4.267 / 4.074 | 4.661 / 4.351 | 3.852 / 3.872 |
| typ_nom_25 | sg13g2_buf_8 | A | 6.322 / 6.392 | 7.440 / 6.908 | 8.072 / 7.283 | 7.153 / 6.349 |
| slow_nom_125 | sg13g2_inv_1 | A | 2.116 / 2.127 | 2.194 / 2.162 | 2.252 / 2.198 | 1.623 / 1.335 |
| slow_nom_125 | sg13g2_nand2_2 | A | 4.089 / 4.073 | 4.137 / 4.239 | 4.173 / 4.403 | 3.430 / 3.300 |
| slow_nom_125 | sg13g2_nand2_2 | B | 3.941 / 4.021 | 4.588 / 4.113 | 4.954 / 4.189 | 3.583 / 3.103 |
| slow_nom_125 | sg13g2_a21oi_1 | A1 | 2.171 / 2.158 | 2.159 / 2.282 | 2.154 / 2.396 | 1.537 / 1.960 |
| slow_nom_125 | sg13g2_a21oi_1 | A2 | 2.144 / 2.182 | 2.462 / 2.310 | 2.665 / 2.412 | 1.829 / 2.081 |
| slow_nom_125 | sg13g2_a21oi_1 | B1 | 2.140 / 2.158 | 2.240 / 2.148 | 2.317 / 2.152 | 1.664 / 1.267 |
| slow_nom_125 | sg13g2_o21ai_1 | A1 | 2.522 / 2.451 | 2.758 / 2.663 | 2.919 / 2.844 | 2.094 / 2.236 |
| slow_nom_125 | sg13g2_o21ai_1 | A2 | 2.540 / 2.518 | 2.794 / 2.465 | 2.979 / 2.449 | 2.029 / 1.555 |
| slow_nom_125 | sg13g2_o21ai_1 | B1 | 2.532 / 2.474 | 2.510 / 2.533 | 2.505 / 2.624 | 1.881 / 1.660 |
| slow_nom_125 | sg13g2_xor2_1 | A | 3.959 / 4.002 | 4.156 / 4.273 | 4.270 / 4.467 | 3.700 / 3.736 |
| slow_nom_125 | sg13g2_xor2_1 | B | 3.854 / 3.585 | 4.495 / 3.708 | 4.888 / 3.828 | 3.816 / 2.918 |
| slow_nom_125 | sg13g2_mux2_1 | A0 | 2.120 / 2.148 | 2.181 / 2.145 | 2.246 / 2.168 | 1.792 / 1.620 |
| slow_nom_125 | sg13g2_mux2_1 | A1 | 2.633 / 2.662 | 2.755 / 2.688 | 2.861 / 2.747 | 2.326 / 1.784 |
| slow_nom_125 | sg13g2_mux2_1 | S | 3.489 / 3.560 | 4.029 / 3.862 | 4.341 / 4.076 | 3.540 / 3.582 |
| slow_nom_125 | sg13g2_buf_8 | A | 6.073 / 6.111 | 6.901 / 6.550 | 7.359 / 6.844 | 6.596 / 5.767 |
| fast_nom_-40 | sg13g2_inv_1 | A | 2.281 / 2.309 | 2.414 / 2.383 | 2.542 / 2.509 | 1.851 / 1.467 |
| fast_nom_-40 | sg13g2_nand2_2 | A | 4.397 / 4.419 | 4.517 / 4.710 | 4.637 / 5.022 | 3.968 / 3.960 |
| fast_nom_-40 | sg13g2_nand2_2 | B | 4.290 / 4.384 | 5.135 / 4.566 | 5.666 / 4.775 | 4.251 / 3.753 |
| fast_nom_-40 | sg13g2_a21oi_1 | A1 | 2.320 / 2.333 | 2.336 / 2.563 | 2.380 / 2.818 | 1.620 / 2.174 |
| fast_nom_-40 | sg13g2_a21oi_1 | A2 | 2.315 / 2.367 | 2.720 / 2.599 | 3.030 / 2.842 | 1.946 / 2.204 |
| fast_nom_-40 | sg13g2_a21oi_1 | B1 | 2.297 / 2.327 | 2.466 / 2.345 | 2.628 / 2.414 | 1.901 / 1.362 |
| fast_nom_-40 | sg13g2_o21ai_1 | A1 | 2.743 / 2.683 | 3.115 / 3.015 | 3.402 / 3.350 | 2.263 / 2.509 |
| fast_nom_-40 | sg13g2_o21ai_1 | A2 | 2.750 / 2.718 | 3.152 / 2.696 | 3.465 / 2.746 | 2.287 / 1.747 |
| fast_nom_-40 | sg13g2_o21ai_1 | B1 | 2.731 / 2.690 | 2.749 / 2.808 | 2.810 / 3.011 | 2.063 / 1.736 |
| fast_nom_-40 | sg13g2_xor2_1 | A | 4.278 / 4.397 | 4.614 / 4.767 | 4.866 / 5.108 | 4.182 / 4.239 |
| fast_nom_-40 | sg13g2_xor2_1 | B | 4.157 / 3.849 | 5.034 / 4.012 | 5.609 / 4.207 | 4.191 / 3.098 |
| fast_nom_-40 | sg13g2_mux2_1 | A0 | 2.244 / 2.285 | 2.354 / 2.325 | 2.480 / 2.424 | 1.750 / 1.410 |
| fast_nom_-40 | sg13g2_mux2_1 | A1 | 2.753 / 2.795 | 2.940 / 2.880 | 3.114 / 3.016 | 2.421 / 1.670 |
| fast_nom_-40 | sg13g2_mux2_1 | S | 3.786 / 3.893 | 4.526 / 4.382 | 5.014 / 4.779 | 3.883 / 3.992 |
| fast_nom_-40 | sg13g2_buf_8 | A | 6.602 / 6.700 | 7.997 / 7.455 | 8.809 / 8.041 | 7.658 / 6.996 |
| slow_0.6_-55 | sg13g2_inv_1 | A | 1.956 / 1.936 | 1.932 / 1.921 | 1.897 / 1.886 | 1.420 / 1.352 |
| slow_0.6_-55 | sg13g2_nand2_2 | A | 3.774 / 3.715 | 3.720 / 3.698 | 3.645 / 3.644 | 3.205 / 3.189 |
| slow_0.6_-55 | sg13g2_nand2_2 | B | 3.601 / 3.647 | 3.564 / 3.619 | 3.493 / 3.547 | 2.700 / 2.914 |
| slow_0.6_-55 | sg13g2_a21oi_1 | A1 | 2.028 / 1.982 | 2.002 / 1.973 | 1.969 / 1.946 | 1.600 / 1.959 |
| slow_0.6_-55 | sg13g2_a21oi_1 | A2 | 1.979 / 1.997 | 1.965 / 1.986 | 1.935 / 1.953 | 1.292 / 1.911 |
| slow_0.6_-55 | sg13g2_a21oi_1 | B1 | 1.992 / 1.978 | 1.973 / 1.961 | 1.946 / 1.928 | 1.487 / 1.410 |
| slow_0.6_-55 | sg13g2_o21ai_1 | A1 | 2.229 / 2.144 | 2.178 / 2.130 | 2.101 / 2.072 | 1.407 / 2.015 |
| slow_0.6_-55 | sg13g2_o21ai_1 | A2 | 2.273 / 2.260 | 2.226 / 2.222 | 2.161 / 2.160 | 1.497 / 1.673 |
| slow_0.6_-55 | sg13g2_o21ai_1 | B1 | 2.256 / 2.197 | 2.194 / 2.172 | 2.116 / 2.121 | 1.812 / 1.628 |
| slow_0.6_-55 | sg13g2_xor2_1 | A | 3.646 / 3.589 | 3.592 / 3.558 | 3.517 / 3.475 | 2.753 / 3.081 |
| slow_0.6_-55 | sg13g2_xor2_1 | B | 3.547 / 3.412 | 3.520 / 3.418 | 3.466 / 3.399 | 3.123 / 2.852 |
| slow_0.6_-55 | sg13g2_mux2_1 | A0 | 2.012 / 1.991 | 1.997 / 1.975 | 1.980 / 1.951 | 1.292 / 2.376 |
| slow_0.6_-55 | sg13g2_mux2_1 | A1 | 2.510 / 2.471 | 2.497 / 2.453 | 2.485 / 2.426 | 1.471 / 3.096 |
| slow_0.6_-55 | sg13g2_mux2_1 | S | 3.181 / 3.189 | 3.151 / 3.169 | 3.092 / 3.100 | 2.832 / 3.294 |
| slow_0.6_-55 | sg13g2_buf_8 | A | 5.513 / 5.458 | 5.446 / 5.418 | 5.316 / 5.283 | 5.683 / 5.347 |

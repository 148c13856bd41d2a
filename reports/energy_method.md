# Switching energy of the timing decks

Run `python reports/energy_method.py` at commit 7b81f1c on 2026-12-23, extracted view.

char takes each half's internal energy from the supply's charge, less leakage, less the
load's charge times VDD where the output rises. We ran the middle and last slew row of
each sample arc's start grid at its three largest loads.

- **Step.** The same points with a time step 4 times shorter. The column gives the
  largest difference of rise_power or fall_power.
- **Load charge.** The load's charge as C_load times the output swing, against the integral
  of the load's own current that char uses, for the output-rise half. ngspice takes a
  backward Euler step after each PWL corner of the input, so a capacitor's charge over a
  trapezoidal integral of its current is not exactly C times its swing. The column gives
  the largest difference, which C_load times the swing would take off rise_power, beside
  the rise_power at that point. The swing of a first-half rise starts from 0 V.

| cell | arc | corner | points | energy at 1/4 step, largest | C_load x swing less the integral | rise_power there |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A->Y | typ_nom_25 | 6 | 0.012 fJ (rise_power at 2.5074 ns, 0.3 pF) | +0.06 fJ at 0.3294 ns, 0.3 pF | 4.11 fJ |
| sg13g2_nand2_2 | A->Y | typ_nom_25 | 6 | 0.020 fJ (fall_power at 2.5074 ns, 0.6 pF) | +0.19 fJ at 2.5074 ns, 0.6 pF | 11.25 fJ |
| sg13g2_xor2_1 | A->X when B | typ_nom_25 | 6 | 0.031 fJ (rise_power at 2.5074 ns, 0.3 pF) | +0.03 fJ at 0.3294 ns, 0.3 pF | 9.33 fJ |
| sg13g2_mux2_1 | S->X when A0&!A1 | typ_nom_25 | 6 | 0.277 fJ (rise_power at 2.5074 ns, 0.3 pF) | +0.75 fJ at 2.5074 ns, 0.3 pF | 19.60 fJ |
| sg13g2_buf_8 | A->X | typ_nom_25 | 6 | 0.096 fJ (rise_power at 2.5074 ns, 2.4 pF) | +0.36 fJ at 0.3294 ns, 2.4 pF | 29.71 fJ |
| sg13g2_inv_1 | A->Y | slow_nom_125 | 6 | 0.005 fJ (rise_power at 0.3294 ns, 0.108 pF) | +0.09 fJ at 2.5074 ns, 0.3 pF | 3.46 fJ |
| sg13g2_nand2_2 | A->Y | slow_nom_125 | 6 | 0.009 fJ (fall_power at 2.5074 ns, 0.6 pF) | +0.10 fJ at 0.3294 ns, 0.6 pF | 7.37 fJ |
| sg13g2_xor2_1 | A->X when B | slow_nom_125 | 6 | 0.025 fJ (rise_power at 2.5074 ns, 0.18 pF) | +0.08 fJ at 2.5074 ns, 0.18 pF | 7.62 fJ |
| sg13g2_mux2_1 | S->X when A0&!A1 | slow_nom_125 | 6 | 0.187 fJ (fall_power at 2.5074 ns, 0.3 pF) | -0.11 fJ at 0.3294 ns, 0.108 pF | 11.33 fJ |
| sg13g2_buf_8 | A->X | slow_nom_125 | 6 | 0.065 fJ (rise_power at 2.5074 ns, 2.4 pF) | +3.33 fJ at 2.5074 ns, 2.4 pF | 30.45 fJ |
| sg13g2_inv_1 | A->Y | fast_nom_-40 | 6 | 0.022 fJ (fall_power at 2.5074 ns, 0.3 pF) | +0.10 fJ at 2.5074 ns, 0.3 pF | 12.57 fJ |
| sg13g2_nand2_2 | A->Y | fast_nom_-40 | 6 | 0.044 fJ (rise_power at 2.5074 ns, 0.6 pF) | +0.25 fJ at 0.3294 ns, 0.6 pF | 11.82 fJ |
| sg13g2_xor2_1 | A->X when B | fast_nom_-40 | 6 | 0.023 fJ (fall_power at 2.5074 ns, 0.3 pF) | +0.07 fJ at 0.3294 ns, 0.3 pF | 11.72 fJ |
| sg13g2_mux2_1 | S->X when A0&!A1 | fast_nom_-40 | 6 | 0.252 fJ (rise_power at 2.5074 ns, 0.3 pF) | +0.61 fJ at 2.5074 ns, 0.3 pF | 36.15 fJ |
| sg13g2_buf_8 | A->X | fast_nom_-40 | 6 | 0.198 fJ (rise_power at 0.3294 ns, 0.864 pF) | -0.71 fJ at 0.3294 ns, 0.864 pF | 40.17 fJ |

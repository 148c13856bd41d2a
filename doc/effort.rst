effort: logical effort g and p from our own runs
================================================

``egcarry effort`` fits logical effort and parasitic delay for every input, side state and output
edge of the seven cells, with the setup of the tutorial's slides "Characterization Setup" and "LE
Characterization Setup for Static Gates" (architecture section 6). It writes
``build/effort/CORNER.csv``, a short table beside the tutorial's figures in
``build/effort/CORNER.md``, and keeps the raw delays in ``build/effort/CORNER.json``. CI runs it
at the three shipped corners and ``slow_0.6_-55``.

Design
------

- **Setup.** The configuration's driver shape at the corner's FO4 slews drives a shaping stage, a
  copy of the gate under test in the same side state and with the same load. Its output drives
  the gate under test, so that input and output transitions are alike. The gate drives
  h x Cin of sg13g2_inv_1 inputs, each load inverter itself driving four inv_1, for h in 1, 2, 3,
  4, 6 and 8. Cin is the pin's written ``capacitance`` and the inverter's the same, so the load is
  one subcircuit instantiated with ngspice's multiplier ``m`` (``effort.sp``). A test holds m = 2
  to two instances within 0.5 %.
- **Runs.** One ngspice run an arc steps h in a ``.control`` loop, both input edges in one
  transient, with the echo and settle checks of the other decks.
- **Window.** Each half lasts 20 input slews at first. A run whose output or shaped node has not
  settled within 2 % of its rail runs again with halves twice as long, up to 80 slews. The xor2
  and mux2 arcs need 40 (38 of the 88 runs at the four CI corners). Halves of 40 slews for every
  arc took 539 s of CPU there, and this rule 377 s, with g within 0.3 % and p within 0.9 % of the
  longer halves' values and the same lines past 5 % (both runs on the same libraries, char of
  ff232f4).
- **Fit.** For each output edge, d from the pin's 50 % to the output's 50 % and the least-squares
  line d = a h + b. A line whose worst residual passes 5 % of d is left out and stands in
  ``signoff/pending``.
- **Units.** tau_e is the slope of sg13g2_inv_1's own line of output edge e, and p_inv,e its
  intercept over tau_e. A row of output edge e gives g = a / tau_e, p = b / tau_e and p / p_inv,e,
  never with the other edge's tau (second review, case 1).
- **Free inputs.** A mux2 data arc leaves the other data input free. We run it low.

Results
-------

At typ_nom_25 tau is 11.58 ps rising and 12.82 ps falling, and p_inv 1.54 and 1.36. At
slow_0.6_-55 tau is 279.9 ps rising and 293.1 ps falling. "miss" marks a line past 5 %, which is
not written.

.. list-table:: g / p / worst residual, extracted view (egcarry effort at 8d4ea5f on the char records of a clean clone of c09aadc)
   :header-rows: 1

   * - cell and pin
     - when
     - edge
     - typ_nom_25
     - slow_0.6_-55
   * - sg13g2_inv_1 A
     - -
     - rise
     - 1.000 / 1.539 / 1.95 %
     - 1.000 / 1.903 / 4.82 %
   * - sg13g2_inv_1 A
     - -
     - fall
     - 1.000 / 1.362 / 4.02 %
     - 1.000 / 1.912 / 3.23 %
   * - sg13g2_nand2_2 A
     - -
     - rise
     - 1.288 / 1.920 / 3.75 %
     - miss
   * - sg13g2_nand2_2 A
     - -
     - fall
     - 1.312 / 1.981 / 2.51 %
     - 1.330 / 2.962 / 0.76 %
   * - sg13g2_nand2_2 B
     - -
     - rise
     - 1.370 / 2.149 / 3.37 %
     - miss
   * - sg13g2_nand2_2 B
     - -
     - fall
     - 1.272 / 2.430 / 1.95 %
     - 1.355 / 3.275 / 0.36 %
   * - sg13g2_a21oi_1 A1
     - -
     - rise
     - 1.786 / 3.976 / 1.07 %
     - 2.389 / 4.402 / 2.40 %
   * - sg13g2_a21oi_1 A1
     - -
     - fall
     - 1.927 / 3.008 / 3.51 %
     - 2.165 / 3.624 / 2.51 %
   * - sg13g2_a21oi_1 A2
     - -
     - rise
     - 1.956 / 4.437 / 1.42 %
     - 2.390 / 4.500 / 2.19 %
   * - sg13g2_a21oi_1 A2
     - -
     - fall
     - 1.924 / 3.324 / 3.43 %
     - 2.326 / 3.973 / 2.68 %
   * - sg13g2_a21oi_1 B1
     - !A1&!A2
     - rise
     - 1.283 / 2.195 / 1.21 %
     - 1.238 / 2.616 / 2.02 %
   * - sg13g2_a21oi_1 B1
     - !A1&!A2
     - fall
     - 1.238 / 1.775 / 4.20 %
     - miss
   * - sg13g2_a21oi_1 B1
     - !A1&A2
     - rise
     - 1.579 / 2.516 / 1.26 %
     - 1.446 / 3.095 / 0.62 %
   * - sg13g2_a21oi_1 B1
     - !A1&A2
     - fall
     - 1.462 / 1.922 / 4.80 %
     - miss
   * - sg13g2_a21oi_1 B1
     - A1&!A2
     - rise
     - 1.583 / 3.487 / 1.06 %
     - 1.451 / 3.678 / 0.79 %
   * - sg13g2_a21oi_1 B1
     - A1&!A2
     - fall
     - 1.470 / 2.003 / 4.74 %
     - miss
   * - sg13g2_o21ai_1 A1
     - -
     - rise
     - 2.575 / 5.367 / 1.66 %
     - 1.862 / 3.674 / 2.01 %
   * - sg13g2_o21ai_1 A1
     - -
     - fall
     - 2.315 / 3.715 / 4.26 %
     - 1.907 / 3.195 / 4.07 %
   * - sg13g2_o21ai_1 A2
     - -
     - rise
     - 2.749 / 4.476 / 2.27 %
     - 1.886 / 3.094 / 2.31 %
   * - sg13g2_o21ai_1 A2
     - -
     - fall
     - 2.196 / 3.216 / 4.64 %
     - 1.960 / 3.014 / 4.85 %
   * - sg13g2_o21ai_1 B1
     - !A1&A2
     - rise
     - 1.768 / 2.348 / 3.12 %
     - miss
   * - sg13g2_o21ai_1 B1
     - !A1&A2
     - fall
     - 1.653 / 2.115 / 3.17 %
     - 1.180 / 2.341 / 0.41 %
   * - sg13g2_o21ai_1 B1
     - A1&!A2
     - rise
     - 1.776 / 2.475 / 2.79 %
     - miss
   * - sg13g2_o21ai_1 B1
     - A1&!A2
     - fall
     - 1.668 / 3.113 / 2.24 %
     - 1.180 / 2.795 / 0.30 %
   * - sg13g2_o21ai_1 B1
     - A1&A2
     - rise
     - 1.549 / 2.210 / 2.71 %
     - miss
   * - sg13g2_o21ai_1 B1
     - A1&A2
     - fall
     - 1.439 / 1.919 / 3.21 %
     - 1.030 / 2.041 / 1.91 %
   * - sg13g2_xor2_1 A
     - !B
     - rise
     - 3.488 / 8.304 / 1.89 %
     - 4.044 / 8.652 / 0.68 %
   * - sg13g2_xor2_1 A
     - !B
     - fall
     - 1.270 / 7.211 / 1.68 %
     - 1.846 / 7.922 / 0.17 %
   * - sg13g2_xor2_1 A
     - B
     - rise
     - 3.618 / 4.551 / 3.46 %
     - 4.493 / 5.073 / 3.05 %
   * - sg13g2_xor2_1 B
     - !A
     - rise
     - 3.259 / 8.517 / 1.56 %
     - 3.879 / 9.181 / 0.50 %
   * - sg13g2_xor2_1 B
     - !A
     - fall
     - 1.307 / 7.113 / 1.97 %
     - 1.729 / 7.897 / 0.05 %
   * - sg13g2_xor2_1 B
     - A
     - rise
     - 3.495 / 3.959 / 3.74 %
     - 4.344 / 4.780 / 3.37 %
   * - sg13g2_mux2_1 A0
     - !S
     - rise
     - 1.059 / 7.050 / 1.49 %
     - 0.985 / 8.417 / 0.10 %
   * - sg13g2_mux2_1 A0
     - !S
     - fall
     - 0.840 / 7.942 / 1.90 %
     - 1.018 / 8.969 / 0.08 %
   * - sg13g2_mux2_1 A1
     - S
     - rise
     - 1.291 / 7.522 / 1.69 %
     - 1.244 / 8.788 / 0.12 %
   * - sg13g2_mux2_1 A1
     - S
     - fall
     - 1.012 / 8.459 / 1.99 %
     - 1.270 / 9.567 / 0.09 %
   * - sg13g2_mux2_1 S
     - !A0&A1
     - rise
     - 1.765 / 7.510 / 1.64 %
     - 1.675 / 8.776 / 0.03 %
   * - sg13g2_mux2_1 S
     - !A0&A1
     - fall
     - 1.284 / 8.539 / 1.71 %
     - 1.684 / 9.144 / 0.08 %
   * - sg13g2_mux2_1 S
     - A0&!A1
     - rise
     - 1.536 / 11.150 / 1.15 %
     - 1.655 / 12.647 / 0.29 %
   * - sg13g2_mux2_1 S
     - A0&!A1
     - fall
     - 1.430 / 12.243 / 2.11 %
     - 1.636 / 12.998 / 0.46 %
   * - sg13g2_buf_8 A
     - -
     - rise
     - 0.452 / 4.339 / 0.78 %
     - 0.361 / 4.942 / 0.07 %
   * - sg13g2_buf_8 A
     - -
     - fall
     - 0.338 / 4.401 / 1.06 %
     - 0.357 / 4.643 / 0.07 %
   * - sg13g2_xor2_1 A
     - B
     - fall
     - miss
     - 4.394 / 4.310 / 3.15 %
   * - sg13g2_xor2_1 B
     - A
     - fall
     - miss
     - 3.976 / 3.857 / 3.45 %

- At typ_nom_25 nand2_2 gives g 1.27 to 1.37, the a21oi and o21ai A pins 1.79 to 2.75 and their
  B1 pins 1.24 to 1.78.
- The xor2 and mux2 lines have p of 4 to 12, since each holds more than one stage.
- The xor2 falling lines under the inverting state (A when B, B when A) pass 5 % at every
  shipped corner, worst 7.1 % at fast_nom_-40. They stand in ``signoff/pending``.
- At slow_0.6_-55, eight lines of nand2_2, a21oi B1 and o21ai B1 bend past 5 %, worst 8.8 %.
  They stand in ``signoff/pending``.

Special cases
-------------

- **Edges of nand2_2.** Two nmos in series pull the output down and two pmos in parallel pull it
  up, so the count of series devices puts the larger g on the falling output. Our lines give g
  within 2 to 8 % of each other on the two edges, and pin B has the larger g on the rising output.
  We have not found why. ``tests/test_effort.py`` keeps the case as a listed miss.
- **The tutorial's table.** The slide "LE Table (Static CMOS)" gives its rows as a figure, which
  the text copy of the slides lacks. The slide "Normalized L.E" of the same tutorial gives g and
  p / p_inv of its own gates. Its text copy runs the rows together, and only the Inverter, Mux
  and XOR rows read whole (g 1.68 and 1.69, p / p_inv 2.93 and 2.97). ``build/effort/CORNER.md``
  sets our range over each cell's written lines beside those three rows, for comparison only.
  Its carry-merge rows are left out, as their figures cannot be told apart in the text copy.

.. list-table:: Our range beside the slide "Normalized L.E", extracted view (egcarry effort in the CI run of 91b876d)
   :header-rows: 1

   * - gate
     - tutorial g / p / p_inv
     - our cell
     - typ_nom_25 g / p / p_inv
     - slow_0.6_-55 g / p / p_inv
   * - Inverter
     - 1.00 / 1.00
     - sg13g2_inv_1
     - 1.00 / 1.00
     - 1.00 / 1.00
   * - Mux
     - 1.68 / 2.93
     - sg13g2_mux2_1
     - 0.84 to 1.77 / 4.58 to 8.99
     - 0.99 to 1.68 / 4.42 to 6.80
   * - XOR
     - 1.69 / 2.97
     - sg13g2_xor2_1
     - 1.27 to 3.62 / 2.57 to 5.53
     - 1.73 to 4.49 / 2.02 to 4.83

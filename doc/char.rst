char: NLDM Liberty from our own ngspice runs
============================================

``egcarry char`` characterises one cell at one corner into one library,
``build/lib/CORNER/CELL.lib``, with every measurement and the deck that made it in
``build/char/CORNER/CELL.json``. Today it covers the seven cells of the specification
(sg13g2_inv_1, sg13g2_nand2_2, sg13g2_a21oi_1, sg13g2_o21ai_1, sg13g2_xor2_1, sg13g2_mux2_1 and
sg13g2_buf_8) at the kit's three shipped corners in the extracted view. This note gives the method and the figures of the runs
that made them.

Design
------

- **Corners.** ``PROCESS_VDD_TEMP``. The nominal supplies come from the shipped headers of each
  process, per cell family (``egcarry/corners.py``). The core family has one supply. The pads have
  a core and an I/O supply, and the thick-oxide cells take the I/O nominal.
- **Arcs.** From the Liberty function of the cell table. For each input we take the smallest set
  of other inputs whose every value either blocks the input or passes it with one sense. Each
  passing value is a side state, and its sense follows from the function. A pin whose one state
  fixes every other input gets an unconditional arc (inv_1, nand2_2, a21oi A1 and A2, o21ai A1
  and A2). Every other pin gets a ``when`` arc per state with its ``sdf_cond`` and no
  unconditional arc, so that a tied input disables the states it rules out in OpenSTA (design
  review, finding 2).
- **Free inputs.** The mux2 data pins have one state, the select, which leaves the other data
  input free. signoff times the slowest state that a ``when`` allows, so we run both values of
  the free input and each table keeps the slower at each point. The record keeps both.
- **Decks.** Templates in ``egcarry/spice/decks/``. A timing deck (``timing_row.sp``) holds up to
  48 blocks (``timing_point.sp``), each with its own input slew, load, hold time and time step,
  both output edges from one transient. One ngspice start costs about as much CPU as one point,
  so a refinement pass that adds a few points to many slew rows packs them into few decks. Pin
  capacitance takes three decks (``fo4.sp``, ``capacitor.sp`` and ``capacitance.sp``, below). The leakage deck takes one operating point per input state and counts
  the power of every source. Each deck echoes ``temper`` and ``v(VDD)``.
- **Input edge.** Every deck that drives an input takes the driver shape that the signoff
  configuration declares in ``[models] waveform`` (``--waveform``, default
  ``signoff/egcarry.toml``, which includes ``signoff/waveform_typ_nom_25.toml``). The shape is
  stretched so that its 20-80 % time is the index slew, and mirrored for a falling input, as
  signoff does. ``char`` refuses a corner that the configuration does not judge.
- **Thresholds.** Delays run from 50 % to 50 % and slews from 20 % to 80 %, as read from the
  shipped header.
- **Energy.** Each timing point also gives the internal energy of each output edge, written as
  ``internal_power`` on the timing index (below). An input toggle that holds the output gets the
  input pin's own ``internal_power`` under its state.
- **Window and step.** A pilot deck at the smallest and largest slew and the two end loads gives
  the expected delay plus slew, and the faster output slew, anywhere on the grid by bilinear
  interpolation. A point holds its input for three times the expected delay plus slew, plus half
  a straight ramp of the same slew. Its longest time step is the expected output slew over 15.
  The input edge needs no step of its own, since its PWL corners are breakpoints at which
  ngspice cuts its step. A point whose output slew comes out under 0.75 of the expected one runs
  again with a step from its own slew. A point whose output has not settled within 2 % of the
  rail runs again with twice the hold time. Either happens at most three times.

The input edge
--------------

A straight ramp lacks the slow tails of a real edge, and the next stage feels them. We drive
every input with the rising output edge of a real driver instead.

- **Set-up.** ``reports/driver_waveform.py`` runs ``driver_edge.sp``. A straight ramp drives an
  sg13g2_inv_1 with a fanout of four (stage 0), which drives the driver inv_1 (stage 1). Stage 1
  drives four inv_1, each loaded with four inv_1 of its own, as an adder stage is. The ramp's slew
  follows stage 1's until the two agree within 1 %. Extracted view.
- **Table.** Stage 1's rising edge in shares of the swing, 15 points chosen by share, time in
  units of the header's 20-80 % slew, so 0.2 and 0.8 lie exactly 1 apart. The table departs from
  the simulated edge by at most 0.0069 of the swing at typ_nom_25. Its 10-90 % time is 1.85
  of its 20-80 % time, against 1.33 for a ramp.
- **One shape a configuration.** signoff takes one shape and mirrors it for a falling input, so
  char applies exactly that shape and its mirror. The shipped configuration takes the typ_nom_25
  shape. ``signoff/waveform_slow_0.6_-55.toml`` waits for the edge configuration of the corner grid.

.. list-table:: inv_1 delay with one shape at another corner, and with other driver set-ups
   (extracted view, run ``python reports/driver_waveform.py -j 6`` at commit 0894f12)
   :header-rows: 1

   * - case
     - corner
     - change of cell_rise and cell_fall
   * - typ_nom_25 shape against the corner's own, 3 grid points
     - slow_nom_125
     - +0.9 to +1.5 %
   * - typ_nom_25 shape against the corner's own, 3 grid points
     - fast_nom_-40
     - -0.1 to 0.0 %
   * - fanout unloaded against loaded, 0.3294 ns, 64.8 fF
     - typ_nom_25
     - -0.2 and +1.7 %
   * - straight ramp against the loaded shape, 0.3294 ns, 64.8 fF
     - typ_nom_25
     - -13.5 and -12.8 %
   * - slow_0.6_-55 shape taken unloaded against loaded, 0.85 ns, 10 fF
     - slow_0.6_-55
     - +20.7 and +17.4 %
   * - typ_nom_25 shape (loaded) against the corner's own (loaded), 0.85 ns, 10 fF
     - slow_0.6_-55
     - +23.6 and +21.8 %

Within the shipped configuration one shape serves all three corners to 1.5 %. At slow_0.6_-55
the shape and its driver's load each move the delay by a fifth, so the edge configuration needs
its own shape, taken with a loaded fanout.

**Measured limitation.** The real falling edge of stage 1 in place of the mirrored rising one
moves inv_1's cell_rise by -7.4 to -8.5 % and its rise_transition by -8.1 to -10.5 % at three
points at typ_nom_25 (same run). signoff mirrors its one shape, and its 5 % bound would not pass
a library made with the real falling edge, so we keep the mirror.

Pin capacitance
---------------

A pin's capacitance is the load a driver sees, the one STA and h = Cout/Cin need. OpenSTA loads a
net with the sum of its pins' written capacitances and takes no receiver model, so one value per
pin and edge must stand for a load whose Miller charge arrives late in the edge. We measure four
candidate definitions and write the one that times paths best (``egcarry/char/capacitance.py``).

- **FO4 slew.** ``fo4.sp`` drives an inv_1 with a fanout of four loaded inv_1 from a like stage.
  The input slew of each edge is set to the output slew of that edge until the two agree within
  1 %, at most 8 runs.
- **Plain-capacitor sweep.** ``capacitor.sp`` drives 121 plain capacitors from 0.2 to 40 fF, 4.5 %
  apart, from an inv_1 at the FO4 slews, one transient each in one ngspice run a corner. It gives
  the driver's 50 % delay, 80 % crossing and 20-80 % slew against the capacitor, for each edge.
  The deck does not depend on the cell, so it serves every pin at the corner.
- **Pin.** ``capacitance.sp`` drives the pin from an inv_1 at the FO4 slews, the other inputs at
  the first side state of the pin's first arc (mux2 S with A0 low and A1 high). It gives the same
  three figures of the driver, the cell's own delay from the pin, and the pin's settled charge
  through a 0 V source.
- **Candidates.** Each is the capacitor at which the sweep's curve reaches the pin's figure,
  linear between sweep points. A curve that does not rise, or a figure outside the sweep, fails
  the pin.
  - *delay*: the driver's 50 % delay;
  - *crossing*: the driver's 80 % crossing (the output at 80 % of VDD rising, 20 % falling);
  - *slew*: the driver's 20-80 % slew;
  - *two_stage*: the delay of driver and cell together, the cell's share read from its own
    written tables at the driver's slew into the capacitor.
- **Output load.** The cell's output carries four times its own input capacitance. A first pin
  run with the output unloaded gives the settled charge, the first pass loads four times its
  mean, and the second pass four times the first pass's delay match, whatever the definition.
  The second pass is written.
- **Settled charge.** Kept in the char record (``settled_capacitance``). The energy estimate of
  architecture section 9 adds the rest per input toggle. It stays out of the Liberty, since the
  switching gate and signoff count the cell's own supplies only (design review, finding 34).

A pin costs three ngspice runs, where the bisection before it took about 52. The sweep's delay
candidate equals the bisection's values to the printed 0.001 fF for the nine pin and corner
values in the first table below.

A charge window cannot define the value. The driven gate's output switches inside the window and
its whole Miller charge is counted. signoff's ``arcs`` compares the whole run's charge within a
factor of 1.35, which the definitions part by (inv_1 A at typ_nom_25: 2.30 and 2.26 fF crossing
matched against 3.09 fF settled). So both configurations declare the definition in ``[models]
differs``.

Choosing on paths
~~~~~~~~~~~~~~~~~

The training paths are ours, in ``tests/cases/paths/``.

- **Choosing paths.** ``choose_1`` to ``choose_4``, 8, 7, 6 and 5 stages.
- **Showing paths.** ``show_1`` to ``show_4``, of the same make-up. They show the result and
  were never used to choose.
- **Chain.** The six-stage chain of issues 12 and 13, also timed in CI.

Each set holds every input pin and side-state class of the seven cells as an on-path stage at
least once past stage 1 (22 classes), fanouts of 1 to 4 receivers of mixed cells, and one path
ending in sg13g2_buf_8 into 0.2 pF (``tests/test_training_paths.py``). ``egcarry/paths.py`` builds
each path's Verilog, OpenSTA Tcl (``tcl/path.tcl``) and ngspice deck from the view's netlists,
with side inputs tied, every off-path receiver present, and the corner's FO4 slews at the input
with the driver shape of the configuration that judges the corner.

``reports/pin_capacitance.py`` writes the libraries of each definition from the same char records
and times every path once in ngspice and once in OpenSTA for each. The written definition has the
least worst stage error over the choosing paths among those whose whole-path errors have a
median within 2 %.

Each path runs with the corner's FO4 slews at its input. Errors are STA over ngspice, less one,
on the delay from each stage's input to its output and on the whole path.

.. list-table:: Choosing paths, STA against ngspice, extracted view (reports/pin_capacitance.md, clean clone of c09aadc)
   :header-rows: 1

   * - definition
     - corner
     - worst stage, rise input
     - whole paths, rise input
     - worst stage, fall input
     - whole paths, fall input
   * - delay
     - typ_nom_25
     - -19.8 %
     - -4.3 % to -1.9 %
     - -17.3 %
     - -4.7 % to -0.2 %
   * - delay
     - slow_nom_125
     - -16.4 %
     - -2.4 % to -0.2 %
     - -14.7 %
     - -3.4 % to +1.1 %
   * - delay
     - fast_nom_-40
     - -21.1 %
     - -6.8 % to -3.4 %
     - -18.7 %
     - -6.9 % to -1.5 %
   * - delay
     - slow_0.6_-55
     - -21.3 %
     - -0.2 % to +2.8 %
     - +23.2 %
     - -1.7 % to +6.9 %
   * - crossing
     - typ_nom_25
     - -15.3 %
     - -0.9 % to +1.1 %
     - -16.1 %
     - -0.4 % to +2.9 %
   * - crossing
     - slow_nom_125
     - -14.2 %
     - +0.3 % to +2.4 %
     - +14.7 %
     - +0.0 % to +4.1 %
   * - crossing
     - fast_nom_-40
     - -19.1 %
     - -2.2 % to -0.5 %
     - -16.8 %
     - -1.7 % to +1.9 %
   * - crossing
     - slow_0.6_-55
     - -21.6 %
     - -0.7 % to +2.4 %
     - +22.8 %
     - -2.3 % to +6.4 %
   * - slew
     - typ_nom_25
     - +16.7 %
     - +1.2 % to +3.5 %
     - +15.5 %
     - +2.2 % to +5.5 %
   * - slew
     - slow_nom_125
     - +15.5 %
     - +1.8 % to +4.2 %
     - +15.9 %
     - +2.2 % to +6.1 %
   * - slew
     - fast_nom_-40
     - -17.0 %
     - +0.6 % to +2.8 %
     - +15.5 %
     - +2.2 % to +5.2 %
   * - slew
     - slow_0.6_-55
     - -22.1 %
     - -1.5 % to +1.9 %
     - +22.1 %
     - -3.4 % to +5.6 %
   * - two_stage
     - typ_nom_25
     - -24.9 %
     - -8.1 % to -5.6 %
     - -24.2 %
     - -7.8 % to -4.0 %
   * - two_stage
     - slow_nom_125
     - -25.6 %
     - -7.9 % to -5.7 %
     - -24.0 %
     - -9.0 % to -3.9 %
   * - two_stage
     - fast_nom_-40
     - -29.4 %
     - -10.2 % to -7.4 %
     - -26.6 %
     - -9.9 % to -5.7 %
   * - two_stage
     - slow_0.6_-55
     - -29.2 %
     - -9.2 % to -3.2 %
     - +20.0 %
     - -8.1 % to +0.2 %

.. list-table:: Over the four corners and both input edges (same run)
   :header-rows: 1

   * - definition
     - worst stage
     - median whole path
     - median within 2 %
   * - delay
     - +23.2 %
     - -1.8 %
     - yes
   * - crossing
     - +22.8 %
     - +0.3 %
     - yes
   * - slew
     - -22.1 %
     - +2.3 %
     - no
   * - two_stage
     - -29.4 %
     - -7.3 %
     - no

Crossing matching is written. Its worst stage error is the least of the two definitions whose
median lies within 2 %, though by only 0.4 points over delay matching. At the three shipped
corners alone delay matching's median is -2.3 % and it would not be centred.

**Showing paths.** With crossing matching every whole path at the three shipped corners lies
within 10 % of ngspice, -6.7 to +6.8 % with the chain and the choosing paths. At slow_0.6_-55 show_1 with a falling input is +10.8 %,
past the bound (delay matching gives +11.2 % there). That corner is not in CI yet.

.. list-table:: Showing paths and the chain with crossing matching: whole path, rise / fall input (worst stage), same run
   :header-rows: 1

   * - path
     - typ_nom_25
     - slow_nom_125
     - fast_nom_-40
     - slow_0.6_-55
   * - show_1
     - -2.8 % / +5.8 % (+24.4 %)
     - -1.8 % / +6.8 % (+26.0 %)
     - -3.1 % / +4.6 % (-22.6 %)
     - -3.4 % / +10.8 % (+31.7 %)
   * - show_2
     - -2.7 % / +2.8 % (+13.8 %)
     - -1.5 % / +3.7 % (+15.1 %)
     - -3.4 % / +1.2 % (+11.5 %)
     - -0.5 % / +1.9 % (+19.6 %)
   * - show_3
     - -0.2 % / +1.9 % (+11.9 %)
     - +0.4 % / +2.6 % (+12.2 %)
     - -0.6 % / +0.5 % (+10.9 %)
     - -2.5 % / +2.0 % (+16.8 %)
   * - show_4
     - +0.1 % / +0.3 % (+12.1 %)
     - +1.5 % / +1.4 % (+13.2 %)
     - -0.9 % / +0.1 % (+10.5 %)
     - -0.9 % / +1.0 % (-11.8 %)
   * - chain
     - -2.1 % / -4.6 % (-12.6 %)
     - +1.0 % / -2.1 % (-10.4 %)
     - -4.2 % / -6.7 % (-14.1 %)
     - +0.6 % / +2.3 % (-16.0 %)

**Stages.** With crossing matching, stage errors reach -23.3 to +26.0 % at the shipped corners.
Each of the four definitions has a stage past 20 % there, so none brings the stages within 10 %.
Two causes show at typ_nom_25.

- After an xor2 stage, STA's slew is 57 to 73 % over ngspice's (show_1 stages 3 and 6, choose_1
  stage 5), while the xor2 stage's own delay lies within 3 %. The next stage is 9 to 24 % slow.
  This matches design review finding 14: OpenSTA takes the largest slew of all the arcs of a
  graph edge, disabled ``when`` states included. We did not check it arc by arc.
- After stage 1, ngspice's slew is 24 to 33 % longer than STA's, as the receivers take their
  Miller charge late in the edge. A nand2_2 A next is 10 to 16 % fast.

The 19 stages past 10 % at a shipped corner stand in ``signoff/pending`` with their figures.

**On its own terms.** ``egcarry paths`` runs stage 1 of each path alone, driven by the same
source, into seven plain capacitors from 0.5 to 2 times its written fanout. The capacitor that
gives it the path's own figure of the definition is set against the written sum. Delay-matched
values add up within 3 % at the shipped corners. Crossing-matched values do not. A net of several
pins reaches its 80 % crossing only with 3 to 50 % more plain capacitance than their sum. We have
not found why. Each miss past 5 % stands in ``signoff/pending`` under ``NAME:definition:EDGE``.

.. list-table:: Stage 1 alone against the written fanout, written over matched less one, 18 path edges a corner (same run)
   :header-rows: 1

   * - definition
     - corner
     - range
     - within 5 %
   * - delay
     - typ_nom_25
     - -1.5 % to +1.2 %
     - 18 of 18
   * - delay
     - slow_nom_125
     - -1.3 % to +1.3 %
     - 18 of 18
   * - delay
     - fast_nom_-40
     - -3.0 % to +0.8 %
     - 18 of 18
   * - delay
     - slow_0.6_-55
     - -0.4 % to +6.6 %
     - 12 of 18
   * - crossing
     - typ_nom_25
     - -33.5 % to -3.7 %
     - 1 of 18
   * - crossing
     - slow_nom_125
     - -32.1 % to -3.1 %
     - 1 of 18
   * - crossing
     - fast_nom_-40
     - -33.2 % to -4.8 %
     - 1 of 18
   * - crossing
     - slow_0.6_-55
     - -0.3 % to +6.8 %
     - 11 of 18

**Written values.**

.. list-table:: Crossing-matched rise_capacitance / fall_capacitance in fF, extracted view (clean clone of c09aadc)
   :header-rows: 1

   * - pin
     - typ_nom_25
     - slow_nom_125
     - fast_nom_-40
     - slow_0.6_-55
   * - sg13g2_inv_1 A
     - 2.301 / 2.261
     - 2.194 / 2.162
     - 2.414 / 2.383
     - 1.932 / 1.921
   * - sg13g2_nand2_2 A
     - 4.325 / 4.439
     - 4.137 / 4.239
     - 4.517 / 4.710
     - 3.720 / 3.698
   * - sg13g2_nand2_2 B
     - 4.859 / 4.314
     - 4.588 / 4.113
     - 5.135 / 4.566
     - 3.564 / 3.619
   * - sg13g2_a21oi_1 A1
     - 2.247 / 2.394
     - 2.159 / 2.282
     - 2.336 / 2.563
     - 2.002 / 1.973
   * - sg13g2_a21oi_1 A2
     - 2.590 / 2.425
     - 2.462 / 2.310
     - 2.720 / 2.599
     - 1.965 / 1.986
   * - sg13g2_a21oi_1 B1
     - 2.349 / 2.237
     - 2.240 / 2.148
     - 2.466 / 2.345
     - 1.973 / 1.961
   * - sg13g2_o21ai_1 A1
     - 2.930 / 2.799
     - 2.758 / 2.663
     - 3.115 / 3.015
     - 2.178 / 2.130
   * - sg13g2_o21ai_1 A2
     - 2.965 / 2.571
     - 2.794 / 2.465
     - 3.152 / 2.696
     - 2.226 / 2.222
   * - sg13g2_o21ai_1 B1
     - 2.622 / 2.654
     - 2.510 / 2.533
     - 2.749 / 2.808
     - 2.194 / 2.172
   * - sg13g2_xor2_1 A
     - 4.368 / 4.492
     - 4.156 / 4.273
     - 4.614 / 4.767
     - 3.592 / 3.558
   * - sg13g2_xor2_1 B
     - 4.768 / 3.840
     - 4.495 / 3.708
     - 5.034 / 4.012
     - 3.520 / 3.418
   * - sg13g2_mux2_1 A0
     - 2.267 / 2.224
     - 2.181 / 2.145
     - 2.354 / 2.325
     - 1.997 / 1.975
   * - sg13g2_mux2_1 A1
     - 2.850 / 2.767
     - 2.755 / 2.688
     - 2.940 / 2.880
     - 2.497 / 2.453
   * - sg13g2_mux2_1 S
     - 4.267 / 4.074
     - 4.029 / 3.862
     - 4.526 / 4.382
     - 3.151 / 3.169
   * - sg13g2_buf_8 A
     - 7.440 / 6.908
     - 6.901 / 6.550
     - 7.997 / 7.455
     - 5.446 / 5.418


Internal energy
---------------

Liberty books a switching event's energy twice. OpenSTA charges 1/2 C V^2 per toggle of each net
from the written capacitances, and adds the cell's ``internal_power``. We write the rest of what
the supply gives (architecture section 5).

- **Arcs.** Each timing point integrates the supply current over each half of its transient, the
  half that the input rises in and the half that it falls in. The internal energy of a half is
  the supply's charge times VDD, less the leakage of the state that the half ends in over the
  half's length, less the load's charge times VDD where the output rises. ``rise_power`` and
  ``fall_power`` hold the halves in which the output rises and falls, in pJ, on the arc's own
  timing index, under the arc's ``related_pin`` and ``when``.
- **Load charge.** We integrate the load's own current through a 0 V source, at the supply's
  time points, rather than take C_load times the swing. ngspice takes a backward Euler step after
  each PWL corner of the input, and then a capacitor's trapezoidal charge is not exactly C times
  its swing. At large loads the difference reaches a tenth of the internal energy (sg13g2_buf_8
  at slow_nom_125, 3.3 fJ of 30.5 fJ at 2.4 pF, ``reports/energy_method.md`` at 7b81f1c) and
  moves from point to point, which the refinement chased to its cap.
- **Leakage.** The leakage deck runs first, and records for each input state the power that VDD
  alone gives. The energy decks take that off over each half.
- **Free inputs.** A mux2 data arc writes the mean energy over both values of its free input, as
  OpenSTA weighs a ``when`` by its probability. Its timing keeps the slower value.
- **Input toggles that hold the output.** For each input and each state of the other inputs in
  which the output does not follow it (nand2_2 A when !B, the mux2 select when A0 equals A1, and
  so on, ``quiet_states`` in ``egcarry/cells.py``), ``pin_energy_row.sp`` toggles the input at
  each slew of the pin's first arc, with the output at the smallest load. The input pin gets an
  ``internal_power`` group per state with 1-D ``rise_power`` and ``fall_power``. Such a toggle
  can give energy back to the supply as its gate charge flows into VDD, so values may be
  negative.
- **Settling.** The output of an arc settles within 2 % of the rail, as for timing. An input
  toggle has no output edge to watch, so the supply's charge over the last fifth of each half,
  less leakage, must be under a tenth of the switching-energy bound (0.5 % of the half's energy
  or 0.1 fJ), or the point runs again with twice the window. A node that a toggle leaves floating
  between series devices creeps on by subthreshold current and never settles (nand2_2 A when !B
  at typ_nom_25, schematic view, gains 0.14 fJ from a 0.75 ns half to a 2.9 ns one in
  ``tests/test_independent.py``), so the window is part of the definition.
- **Refinement.** The energy tables join the checks of the refinement with a miss at the larger
  of 3 % and 0.75 fJ, a margin under the gate's 5 % or 1 fJ. Energy rows are not held to rise
  along the load axis (design review, finding 12).
- **Cell leakage.** ``cell_leakage_power`` is the mean of the state leakages, each written with
  its ``when``.
- **Not built yet.** The settled charge that a pin takes beyond its written capacitance times the
  swing is kept in the record but not yet booked as the pin's own ``internal_power``
  (``plan:pin_charge_booking`` in ``signoff/pending``).

The switching-energy gate
-------------------------

``egcarry switching`` reads the written libraries again and judges every ``internal_power``
group against direct ngspice runs (``egcarry/switching.py``). It is an accuracy gate, so it fails
its command and CI when it misses, and never stands in ``signoff/pending``.

- **Points.** Three a table, fixed by count: the centre of the last interval of each axis, and a
  third of the way into the first and into the middle interval. No table holds them, and the two
  third points are ones that no char run saw, since char's checks lie at interval centres.
- **Figure.** Rise plus fall energy, bilinear in the table as OpenSTA reads it (linear for an
  input pin's table), against the direct run by the same method.
- **Bound.** 5 % of the direct run or 1 fJ, whichever is larger (the specification's
  switching-energy bound, architecture sections 9 and 11).
- **Fails.** A miss, a library or cell that is missing, a table that does not parse or lacks a
  row, and a group missing for an arc or state of the cell, or present for none.
- **Planted fault.** ``tests/faults/energy_tables_mirrored.patch`` gives each arc's group the
  tables of another arc. signoff plants it and the gate must miss on sg13g2_a21oi_1 at
  typ_nom_25.

Corners past the shipped three
------------------------------

- **Grid.** ``--process``, ``--vdd`` and ``--temp`` give the grid of architecture section 2,
  each axis whole where it is left out, and ``--corners`` names corners one by one. Supplies are
  the shipped nominals (typ 1.20, slow 1.08, fast 1.32 V) times the factor, rounded to 1 mV. A
  value off the grid or garbled is refused by name.
- **Extrapolation.** A corner below -40 C lies outside the kit's shipped corners. Its Liberty
  ``comment`` says that the models are extrapolated there, and char's progress and the switching
  gate's rows mark it.
- **Slew index stretch.** At a corner slower than its process's shipped one, the kit's slew index
  is multiplied by the FO4 stage's delay there over its delay at the shipped corner (never under
  1), so that the index covers the slews that the cells make. The pilot's first window grows by
  the same factor. Both FO4 runs take the corner's one driver shape. The FO4 stage runs once a
  command at each corner and serves every cell there.
- **Edge configuration.** ``signoff/egcarry_edges.toml`` judges the seven cells at
  ``slow_0.6_-55`` with that corner's own driver shape. It includes no locked limits file, since
  the locked one names the three shipped corners, and signoff notes so. CI runs it whole beside
  the shipped configuration (below).
- **Grid configurations.** Every other corner of the grid takes the shape of one configuration in
  ``signoff/grid/``, made by ``reports/grid_shapes.py``. Each corner gets its own loaded driver
  shape, and takes a shape already held if that moves sg13g2_inv_1's delay by under 1.5 % at three
  stretched index points (architecture section 2). The 32 corners share 10 shapes, eight of them
  new (``reports/grid_shapes.md``, run at 174a970). char, switching, paths and effort take each
  corner's shape from the one configuration that judges it, and refuse a corner that none or two
  judge. ``--waveform CONFIG`` narrows them to one configuration.

.. list-table:: slow_0.6_-55, extrapolated models, extracted view (clean clone of 8ce6469, outside CI)
   :header-rows: 1

   * - figure
     - value
   * - FO4 delay, slow_0.6_-55 against slow_nom_125
     - 1.763 ns against 0.1072 ns, stretch 16.45
   * - char of the seven cells
     - all written, 10186 transients in 1292 ngspice runs, 277 s with ``-j 5``
   * - longest axis
     - 13 points (inv_1, nand2_2, a21oi), no arc at the cap
   * - ``egcarry switching``
     - every table passed, worst sg13g2_mux2_1 S when A0&!A1, -1.55 %
   * - ``signoff run signoff/egcarry_edges.toml``
     - SIGNOFF PASS, ``liberty`` 25 of 25, ``logic`` 7 of 7, ``arcs`` 217 of 217, ``reference``
       N/A (the kit ships no table at this corner)

We put the edge corner into ``.ci/run`` beside the shipped three and ran it on a clean clone of
91b876d with ``-j 2``. Every gate passed there, ``egcarry switching`` (worst sg13g2_mux2_1 S when
A0&!A1, -1.55 %), ``egcarry paths`` (whole paths -4.1 to +2.4 % at slow_0.6_-55) and both signoff
configurations whole, but the run took 2780 s, past the 45 minutes of design review finding 32.
char alone took 2159 s for 37742 transients, against 1449 s for 28215 at the three shipped
corners in the CI run of cdf36f4. CI then ran the three shipped corners only. With the cell
centres decided by their neighbours, char at the four corners took 1820 s for 30389 transients,
and a clean clone's whole ``.ci/run`` with the edge corner in took 2593 s with ``-j 2`` on 2 cores
(CI run of 03adeba). The edge corner is back in CI.

The whole grid
~~~~~~~~~~~~~~

We ran the seven cells once over all 36 corners with ``reports/corner_grid.py -j 6`` on a clean
clone of 56570c0, then ``signoff run`` on each of the 12 configurations that judge them
(``reports/corner_grid.md``).

.. list-table:: The 36-corner run, extracted view (reports/corner_grid.md, run at 56570c0)
   :header-rows: 1

   * - figure
     - value
   * - char
     - 342311 transients in 11465 ngspice runs, 6765 s wall with ``-j 6``, 11.16 CPU-hours
   * - cells written
     - 247 of 252, all seven at 32 of the 36 corners
   * - signoff
     - ``arcs`` passed on every written cell at every corner. Nine configurations passed whole
       and three failed ``liberty`` only on the cells left out
   * - left out
     - sg13g2_nand2_2 at typ_0.6_25 (ngspice stopped, time step too small), and at
       fast_nom_125, fast_0.8_125 and fast_0.6_125 sg13g2_nand2_2 (and sg13g2_o21ai_1 at
       fast_nom_125) whose delay at the slowest stretched input slew and 0.001 pF is negative

At the hot fast corners the stretched index reaches input slews of 2 to 5.5 ns. With the smallest
load the output then crosses 50 % before the input does, and char refuses a delay that is not
positive. Each cell left out stands in ``signoff/pending`` by name with its figure.

Index grid and refinement
-------------------------

We start from the kit's index of the cell (7 slews, 7 loads) plus two loads inside the first load
interval. Each pass simulates every interval midpoint of each axis and every cell centre that its
neighbours do not decide (below), and compares the direct run with bilinear interpolation of the
grid.

- A miss is a difference over the larger of 3 % and 1.5 ps, a margin under signoff's 5 % or
  2 ps.
- An edge midpoint that misses joins its axis. A centre that misses adds the axis whose
  neighbouring edge midpoints missed too, and both axes where neither did.
- The cap is 20 points an axis. An arc that still misses there leaves its cell out at that
  corner, and the cell stands in ``signoff/pending`` with the measured error.
- Check points are direct runs, so a midpoint that joins an axis needs no new run.

**Decided centres.** Each pass runs the grid and the edge midpoints first. A cell centre not yet
run is then left out of the pass where its eight neighbours decide it (issue 22).

- The eight-node serendipity element through the cell's corners and edge midpoints predicts the
  bilinear error at the centre as half the midpoints' sum less half the corners' sum.
- It is exact up to the s^2 l and s l^2 terms. What it misses is the fourth-order term
  f_ssll hs^2 hl^2 / 64 (``tests/test_refinement.py``).
- A centre whose predicted error lies within half of char's bound in all six tables is not run.
  The other half, and the margin from char's 3 % to signoff's 5 %, is left to that term.
- Each record lists the centres of its final grid that were decided and not run
  (``decided_centres``).

The rule holds for smooth tables only. A bend along the cell's diagonal is invisible to the eight
neighbours, and a made-up energy table with such a bend gets a centre 0.875 fJ off, over the 0.75
fJ floor (``tests/test_energy.py``, listed in ``signoff/pending``). On real cells the old rule's
records tell how far the prediction holds. ``reports/decided_centres.md`` takes char of ff232f4,
which ran every centre of each final grid, at the three shipped corners and slow_0.6_-55.

- 89.7 to 93.9 % of the centres of a corner would have been decided.
- The worst of them was off by 0.63 of char's bound (sg13g2_a21oi_1 A1 fall_transition at
  slow_0.6_-55, 202 ps against a predicted 146 ps at 7.98 ns and 0.052 pF).
- char of b5d77ae, which decides them, wrote the same index and the same value in every table of
  the 22 arcs at each of the four corners.

Failures
--------

Nothing is filled in. Each of these leaves the cell out at that corner and makes ``char`` exit
with status 3, naming the deck and its log.

- an ngspice error, a failed or missing ``.measure``, an output that never crosses its
  thresholds or never settles, a slew that is not positive (thresholds crossed out of order)
- an echoed temperature or supply that differs from the corner
- a delay or slew row that does not rise strictly along the load axis (energy rows and the slew
  axis are not held to this, design review finding 12)
- an arc that misses at the cap

Job control
-----------

- **One command a build folder.** ``char``, ``liberty``, ``switching`` and ``paths`` take a lock
  on ``BUILD/.lock`` and a second command on the same folder is refused with the holder's process
  number. Two commands sharing ``build/run/workerN`` would overwrite each other's decks.
- **One view a build folder.** char refuses a cell and corner whose record or library in the
  folder holds another view. ``--build`` names another folder to keep both. Each library's
  ``comment`` names its view and driver shape, and ``switching`` and ``paths`` refuse a library
  of another view or shape than the one they run.
- **Whole files.** Records and libraries are written beside their target and renamed into place.
  ``liberty`` checks every record before it writes any library, with char's rules on delay and
  slew tables. A failed rerun keeps the last good library and record, writes the failed record
  beside them as ``CELL.failed.json``, and lists the cell as left out.
- **Limits.** ``-j`` takes at most 64 runs at once. A driver shape may last at most 20 of its
  20-80 % spans and have no segment shorter than 0.01 of that span, since a steeper segment
  makes ngspice's step absurd.
- **Watchdog.** ngspice has iteration limits but no limit on the steps of a transient, and a hung
  process never returns. ``--watchdog SECONDS`` (default 900) ends a run and fails it, and a run
  still going at half of it prints a line naming its deck. The watchdog only fails a run, never
  shortens or accepts one, so every result stays limited by counts. The longest row deck of the
  CI sample takes a few seconds, so the limit is far from any real run.
- **Cluster.** ``--scheduler ADDRESS`` sends the same units to a dask.distributed scheduler
  (``ClusterRunner`` in ``egcarry/spice/run.py``). Each runs on a worker in a run folder of its
  own beside a copy of the kit's ``.spiceinit``, with the kit at the same ``$PDK_ROOT``.
  ``tests/test_cluster.py`` runs two units on a local cluster of two workers and fails one by
  name. A stop cancels the units not yet started, and one already on a worker ends there, at the
  latest by the watchdog.
- **Stop.** Ctrl-C and SIGTERM end each running ngspice with its process group, cancel the queued
  runs and write nothing more, in ``char``, ``switching`` and ``paths`` alike. Each run has a
  session of its own, so a terminal's Ctrl-C reaches ``egcarry`` alone, which then ends the runs
  itself.

Results
-------

CI run of commit d9e1552 on 2 cores (``env HOME= taskset -c 0,1 bash .ci/run`` in a clean clone,
``-j 2``), extracted view, 2026-12-23. ``signoff run signoff/egcarry.toml`` ended SIGNOFF PASS with
``liberty`` 75 of 75, ``arcs`` 653 of 653 (capacitance declared as differing, energy and leakage
within its factor of 1.35), ``reference`` 3 of 3, ``logic`` 21 of 21, ``rebuilt`` 1 of 1 and
``faults`` 3 of 3, on all seven cells at the three corners. ``egcarry switching`` passed every
table. The tests on built files passed: the chain's whole path, its stage rows, the stage-1
capacitance and the tied a21oi. The pin capacitances below are those of the CI run of 85198c1,
and d9e1552 gave the same, since the energy work left that method alone.

.. list-table:: Switching energy at unseen points, bound 5 % or 1 fJ (``reports/switching.md``, CI run of d9e1552)
   :header-rows: 1

   * - corner
     - points
     - median error of the arcs' points
     - largest error
     - largest share of the bound
     - worst cell there
   * - typ_nom_25
     - 132
     - 0.56 %
     - 0.400 fJ
     - 0.23
     - sg13g2_mux2_1 S when A0&!A1, -1.13 %
   * - slow_nom_125
     - 132
     - 0.28 %
     - 0.484 fJ
     - 0.40
     - sg13g2_mux2_1 S when A0&!A1, +1.99 %
   * - fast_nom_-40
     - 132
     - 0.96 %
     - 0.779 fJ
     - 0.73
     - sg13g2_o21ai_1 B1 when A1&!A2, +4.29 % (0.731 fJ)

The worst points lie at the centre of the last interval, at the largest slews and loads, where
the internal energy bends most. ``reports/switching.md`` gives the worst point of each cell and
corner. ``reports/energy_method.md`` (run at 7b81f1c) holds the energy at char's time step against
one four times shorter, at most 0.28 fJ.

.. list-table:: Kit median error of delays and slews (signoff ``reference``, bound 10 %)
   :header-rows: 1

   * - corner
     - inv_1 and nand2_2 (CI run of f87caf0)
     - seven cells (CI run of 85198c1)
     - seven cells with energy (CI run of d9e1552)
     - furthest cell in the last run
   * - typ_nom_25
     - 4.93 %, 1632 entries
     - 3.15 %, 9276 entries
     - 3.13 %, 9196 entries
     - sg13g2_inv_1, 6.46 %
   * - slow_nom_125
     - 5.28 %, 1768 entries
     - 3.32 %, 9096 entries
     - 3.30 %, 9056 entries
     - sg13g2_inv_1, 6.93 %
   * - fast_nom_-40
     - 3.69 %, 1584 entries
     - 2.80 %, 9336 entries
     - 2.76 %, 9472 entries
     - sg13g2_buf_8, 5.80 %

.. list-table:: Kit median error per cell, from signoff's ``reference`` tables (CI run of d9e1552)
   :header-rows: 1

   * - cell
     - typ_nom_25
     - slow_nom_125
     - fast_nom_-40
   * - sg13g2_inv_1
     - 6.46 %
     - 6.93 %
     - 4.61 %
   * - sg13g2_nand2_2
     - 4.18 %
     - 4.75 %
     - 3.08 %
   * - sg13g2_a21oi_1
     - 3.38 %
     - 3.84 %
     - 2.89 %
   * - sg13g2_o21ai_1
     - 3.97 %
     - 4.92 %
     - 3.23 %
   * - sg13g2_xor2_1
     - 1.81 %
     - 1.56 %
     - 1.87 %
   * - sg13g2_mux2_1
     - 1.52 %
     - 1.21 %
     - 1.81 %
   * - sg13g2_buf_8
     - 4.52 %
     - 3.11 %
     - 5.80 %

The median falls as the new cells come in, since most of their tables sit closer to the kit's
than inv_1's do. Four arcs' grids moved from the CI run of 85198c1, and with them those cells'
medians. nand2_2 A and B at fast_nom_-40 gained loads and buf_8 lost points at every corner.
We have not traced either change to a table. The refinement now checks energy too, and the deck
carries the load's 0 V source. The other cells' medians are as in the CI run of 85198c1. inv_1's own median moved by at most 0.02 % with the new time step (6.47, 6.93
and 4.59 % in the CI run of f87caf0).

- **Index grids.** ``reports/char_grids.md`` (from the CI run of d9e1552) gives the points per
  axis, passes and transients of every arc at each corner. No arc reached the cap of 20. The
  largest grid is 13 x 12 (nand2_2 A at slow_nom_125), and the longest axis 14 loads (nand2_2 at
  fast_nom_-40). xor2 A when ``!B`` and mux2 S when
  ``A0&!A1`` needed no point past the start grid at any corner.
- **Time step.** ``reports/time_step.md`` (run at b71c4a1) holds the step against one four times
  shorter on an arc of inv_1, nand2_2, xor2 and mux2 at each corner, at most 0.30 % in delay and
  0.36 % in slew.

.. list-table:: Pin capacitance, rise / fall in fF, extracted view (CI run of 85198c1)
   :header-rows: 1

   * - pin
     - typ_nom_25
     - slow_nom_125
     - fast_nom_-40
   * - sg13g2_a21oi_1 A1, A2, B1
     - 2.245 / 2.241, 2.224 / 2.270, 2.214 / 2.241
     - 2.171 / 2.158, 2.144 / 2.182, 2.139 / 2.158
     - 2.320 / 2.333, 2.315 / 2.367, 2.297 / 2.327
   * - sg13g2_o21ai_1 A1, A2, B1
     - 2.626 / 2.557, 2.638 / 2.614, 2.630 / 2.577
     - 2.522 / 2.450, 2.540 / 2.518, 2.531 / 2.474
     - 2.743 / 2.683, 2.750 / 2.718, 2.731 / 2.689
   * - sg13g2_xor2_1 A, B
     - 4.108 / 4.184, 3.992 / 3.707
     - 3.959 / 4.002, 3.854 / 3.585
     - 4.277 / 4.397, 4.157 / 3.849
   * - sg13g2_mux2_1 A0, A1, S
     - 2.180 / 2.218, 2.689 / 2.730, 3.622 / 3.716
     - 2.120 / 2.148, 2.633 / 2.662, 3.488 / 3.560
     - 2.244 / 2.285, 2.753 / 2.795, 3.786 / 3.893
   * - sg13g2_buf_8 A
     - 6.322 / 6.391
     - 6.073 / 6.110
     - 6.602 / 6.699

.. list-table:: Cost of the CI sample
   :header-rows: 1

   * - run
     - transients, ngspice runs
     - wall time
   * - char of 2 cells with the straight ramp, ``-j 2`` on 2 cores (CI run of 3cda91e)
     - 5072, 603
     - 225 s
   * - char of 2 cells with the shape and delay matching, ``-j 2`` on 2 cores (CI run of 8954b19)
     - 5100, 1056
     - 395 s
   * - char of 6 cells, output-edge step and decks of mixed slews, ``-j 2`` on 2 cores (CI run of
       b71c4a1)
     - 28271, 3616
     - 1614 s
   * - char of 7 cells, the same method (CI run of 85198c1)
     - 29578, 3847
     - 1846 s
   * - char of 7 cells with energy (CI run of d9e1552)
     - 30246, 3913
     - 2212 s
   * - ``egcarry switching`` on the 7 cells at 3 corners (CI run of d9e1552)
     - 227 ngspice runs
     - 67 s
   * - char of 7 cells, the FO4 stage once a corner (CI run of 6ceebc7, beside another CI run on
       two other cores)
     - 30192, 3859
     - 2195 s
   * - whole ``.ci/run`` on 2 cores, empty HOME (CI run of b71c4a1)
     -
     - 1769 s
   * - whole ``.ci/run`` on 2 cores, empty HOME (CI run of 85198c1)
     -
     - 1988 s
   * - whole ``.ci/run`` on 2 cores, empty HOME (CI run of d9e1552)
     -
     - 2442 s
   * - whole ``.ci/run`` on 2 cores, empty HOME (CI run of 6ceebc7, beside another CI run)
     -
     - 2508 s
   * - char of 7 cells, pin capacitance from one sweep a corner and three pin runs a pin (CI run of
       28bb42f)
     - 28215, 1522
     - 1675 s
   * - ``egcarry paths``, the nine paths at 3 corners with the definition check (CI run of 28bb42f)
     - 216 ngspice runs
     - 101 s
   * - whole ``.ci/run`` on 2 cores, empty HOME (CI run of 28bb42f)
     -
     - 2016 s
   * - char of 7 cells at 4 corners, the edge corner in (CI run of 91b876d)
     - 37742, 1267
     - 2159 s
   * - ``egcarry switching``, ``paths`` and ``effort`` at 4 corners (CI run of 91b876d)
     - 302, 288 and 88 ngspice runs
     - 93, 117 and 232 s
   * - whole ``.ci/run`` on 2 cores, empty HOME, the edge corner in (CI run of 91b876d)
     -
     - 2780 s
   * - char of 7 cells at 4 corners, centres decided by their neighbours (CI run of 03adeba)
     - 30389, 1273
     - 1820 s
   * - ``egcarry switching``, ``paths`` and ``effort`` at 4 corners (CI run of 03adeba)
     - 302, 288 and 107 ngspice runs
     - 101, 140 and 217 s
   * - whole ``.ci/run`` on 2 cores, empty HOME, the edge corner in, the adders timed at 32 bits
       (CI run of 03adeba)
     -
     - 2593 s

char took 366 s longer at d9e1552 than at 85198c1 for 2 % more transients and runs. The supply
and load integrals, the load's source and the machine's load share that, and we have not split
them. An arc's transients include its pilot runs, and a mux2 data arc's both values of the free
input. The total also counts the FO4, pin and plain capacitor runs, 55 a pin and 3 a cell. Of the
3847 ngspice runs of 85198c1, 2340 are plain capacitor runs of the bisection, one ngspice start a
step. The leakage decks are operating points and are not counted. From 28bb42f on, the pin
capacitance takes one sweep deck a corner and three pin runs a pin.

We measured the CPU of char's ngspice children on the CI sample for two commits at once on this
machine, each with ``-j 3`` on three cores of its own, from clean clones (the children's user and
system time that the char process reaped).

.. list-table:: ngspice CPU of the CI sample's char
   :header-rows: 1

   * - commit
     - transients, ngspice runs
     - ngspice CPU
     - wall time
   * - 308d078, bisection of the pin capacitance, 24 points a deck
     - 30192, 3859
     - 3764 s
     - 1299 s
   * - edf5c23, one sweep a corner, 48 points a deck
     - 28215, 950
     - 3264 s
     - 1106 s

The ratio is 0.87, short of issue 22's target of 0.6. The two commits ran side by side, not the
old and new rules at one commit.

We ran the three again side by side from clean clones once char decided cell centres, each with
``-j 2`` on two cores of its own while other work shared the machine, and took the user and system
time of the char command with the ngspice runs it reaped.

.. list-table:: CPU of the CI sample's char, three clean clones side by side
   :header-rows: 1

   * - commit
     - transients, ngspice runs
     - CPU
     - wall time
     - CPU over 308d078's
   * - 308d078, bisection of the pin capacitance, 24 points a deck
     - 30192, 3859
     - 4189 s
     - 2235 s
     - 1
   * - ff232f4, one sweep a corner, 48 points a deck
     - 28215, 950
     - 3662 s
     - 1846 s
     - 0.87
   * - b5d77ae, cell centres decided by their neighbours
     - 22722, 944
     - 3115 s
     - 1572 s
     - 0.74

The ratio is 0.74, still short of 0.6. At slow_0.6_-55 the same clone of b5d77ae took 7667
transients in 329 runs, 955 s of CPU and 486 s of wall time with ``-j 2``.

The rows cost the rest. ``reports/step_hold.py`` reruns every point of the CI sample's final grids
at input slews of 0.3 ns or more (4000 points, records of the CI run of a6743e4) under char's rule
and two cheaper ones, and a reference with a four times shorter step and twice the hold. A rule is
kept only if every figure stays within 0.5 % of char's or a tenth of its bound (0.2 ps, 0.1 fJ).

.. list-table:: Step and hold at slow input slews (``reports/step_hold.md``, run at a6743e4)
   :header-rows: 1

   * - rule
     - ngspice CPU
     - figures past the rule
     - worst change
   * - char, output slew over 15, 3 spans of hold
     - 737 s
     -
     -
   * - output slew over 10
     - 471 s
     - 60
     - mux2 S fall_power +5.15 % at fast_nom_-40
   * - 2 spans of hold
     - 622 s
     - 1
     - mux2 S rise_power +0.67 % (0.107 fJ) at typ_nom_25
   * - reference, over 60 and 6 spans
     - 2386 s
     - 30
     - mux2 S fall_power +3.14 % at typ_nom_25

Neither cheaper rule is kept. Char's own rule lies more than a tenth of the energy bound off the
reference at 30 of the 24000 figures, all of them energies.

The switching gate's worst points at fast_nom_-40 lie 0.4 to 4.3 % above their direct runs, all of
one sign. The reference moves those direct runs by at most 0.25 %, so neither the step nor the
hold explains the bias. It is the table's own interpolation in the last slew interval, where
energy bends.

Not built yet
-------------

The five cells that the whole grid left out, and a char that needs 0.6 of the CPU (``plan:char_cost``).
Each stands in ``signoff/pending``.

Design review table
===================

This is the project's own table of the design review of the architecture. It follows that review's
findings 1 to 14, the second review's four cases (issue 3), which the design review numbers 15
to 18, the review of the changes after the first landing, findings 19 to 27, two findings of
our own from building the multi-state cells (issue 5), 28 and 29, two from building the
energy tables (issue 6), 30 and 31, the review of the changes after the second landing,
findings 32 to 36, and one of our own from the paths at the edge corner, 37. For each finding
we give the case that fails, our severity, the fix that the architecture now carries (for 28 to
31 and 37, that the code carries), and what covers it today.

- **Severity.** High means a headline result would be wrong or could not be made, or CI could not
  pass. Medium means a wrong figure that stays bounded or a check that could not work. Low means a
  gap that shows itself as a missing row.
- **Covered by.** A test file, or a run (``signoff run``, CI) that exercises the fix. "Not built
  yet" names the architecture section that will build the part and its row in the pending list.
- **Figures.** Those of findings 3, 15 and 16 come from our own ngspice runs and those of 17 and
  18 from our own calculation, all in the report "Second review: the shortest run for each case".
  Those of findings 19, 23 to 27 and 32 to 37 come from our own runs named in the row (reports
  ``driver_waveform.md``, ``pin_capacitance.md`` and ``step_hold.md``, and ``doc/char.rst``).
  ``reports/chain_stages.md``, which held the chain's runs up to b441e48, was removed at c09aadc
  when the chain moved onto ``egcarry paths``. The other cases are told without the design
  review's probe figures, which we have not run again.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 26 23

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - JSON path report has no edges
     - OpenSTA's ``report_checks -format json`` gives pin, arrival, slew and load but no rise or
       fall. Through xor2 and mux2 S the edge cannot be inferred, so neither the path deck nor the
       LE estimate can be built.
     - high
     - The project's Tcl walks ``find_timing_paths`` and writes each point's edge. Side states
       follow from the edges and side inputs.
     - Built. ``tcl/adders_sta.tcl`` writes each stage's pins, nets, edges, arrivals, slews, load
       and the ``when`` of every arc that matches its step to
       ``build/adders/W/DESIGN.CORNER.path.json``, and ``egcarry/adders/sta.py`` reads it back and
       fails on a stage whose edge, arc, arrival or slew is missing (``tests/test_adders_sta.py``).
       CI runs it on both 32-bit adders at the four CI corners.
   * - 2
     - Unconditional arc times an unreachable state
     - An a21oi used as NOR2 with A2 tied high. STA keeps the unconditional B1 arc at its slowest
       state (A1 high, A2 low), which the tie rules out, while the path deck keeps the tie.
     - high
     - A ``when`` arc with its ``sdf_cond`` for every state and no unconditional arc.
     - Built for the libraries. The arcs come one per state from the cell table's function, and
       the writer gives each its ``when`` and ``sdf_cond``. ``tests/test_cells.py`` holds the
       enumeration of the seven cells to a fixed list in every input order.
       ``tests/test_built.py`` runs OpenSTA on ``tests/cases/tied/nor2.v`` with the typ_nom_25
       library. The B1 arrival equals the written table of the reachable state (A1 low, A2 high),
       not the slowest state's. ``signoff run`` passed ``arcs`` on all seven cells at the three
       corners (CI run of 85198c1). ``egcarry adders`` holds OpenSTA to the path deck within 10 % on
       both 32-bit adders at the four CI corners, tied NOR2 stages included (CI run of 03adeba).
   * - 3
     - Effort rows have no side state
     - The three B1 states of a21oi differ in rise delay (153 to 199 ps at ``typ_nom_25``, extracted
       view, 0.0966 ns and 0.0234 pF). An effort row without its state mixes state mismatch into
       the LE error.
     - high
     - Effort rows keyed by the ``when`` state. The LE estimate uses the state that the path deck
       sets.
     - Built. Each row of ``build/effort/CORNER.csv`` carries its ``when``, and the adders' LE
       estimate takes the row of the state the path deck set (``tests/test_adders_reference.py``).
       The states come from the arc enumeration, which ``tests/test_cells.py`` covers.
   * - 4
     - Icarus rejects the kit's cell Verilog
     - iverilog 13 stops on xor2, a21oi, o21ai and mux2 ("ifnone with an edge-sensitive path"), so
       the energy estimate gets no VCD.
     - medium
     - Cell models generated from our written Liberty, with a conditional path per ``sdf_cond``,
       committed with their generator and compiled in CI.
     - Not built yet. Architecture section 9, pending row ``plan:energy``.
   * - 5
     - Effort at one corner, adders at three
     - The LE finding would be missing at two of the CI corners.
     - low
     - Effort runs at every corner at which adders runs. A missing corner is a pending row.
     - Built. CI runs ``egcarry effort`` and ``egcarry adders`` at the same four corners, and the
       LE estimate fails with the command to run where ``build/effort/CORNER.csv`` is missing.
   * - 6
     - CI char sample too long for CI
     - With one ngspice process per point, most of it start-up, the planned CI sample takes hours
       on 2 cores, well past CI's 60 minutes.
     - high
     - One deck a slew row that sweeps the loads in a ``.control`` loop. A smaller CI sample, a
       budget in counts, and the sample measured with ``-j 2`` in each issue.
     - Built in part. A timing deck takes up to 48 points of any slews in a ``.control`` loop
       (finding 29), and ``egcarry char`` prints its transient count and wall time. CI runs the
       seven cells at the three shipped corners and slow_0.6_-55, char in 1820 s and the whole
       ``.ci/run`` in 2593 s with ``-j 2`` on 2 cores (CI run of 03adeba, ``doc/char.rst``). The
       energy tables come from the same transients, and the switching-energy gate adds its own
       runs.
   * - 7
     - Refinement cap reached and tables still miss
     - From the kit's 7x7 grid with a 3 % threshold and a cap of 12 points an axis, the first pass
       reaches the cap and nand2_2 A to Y still misses at the largest slew and a small load.
     - high
     - Two extra loads in the first load interval, checks at cell centres as well as interval
       midpoints, threshold the larger of 3 % and 1.5 ps, cap 20 an axis. An arc that still
       misses at the cap is a listed miss.
     - Built. ``tests/test_refinement.py`` covers the refinement limits and the cap of 20 points
       an axis. On the seven cells no arc reached the cap. The points each arc needed are in
       ``reports/char_grids.md`` (CI run of 85198c1), and ``signoff run`` passed ``arcs`` on all of
       them.
   * - 8
     - Energy study takes days
     - A transistor-level addition of a 32-bit Kogge-Stone takes minutes of a core at the
       low-supply edge, so the planned additions at all 36 corners come to hundreds of CPU-h.
     - high
     - The transistor-level reference at five named corners, the estimate at all 36, N set by a
       1 % standard error, chunks on the local pool or a dask.distributed cluster.
     - Not built yet. Architecture section 9, pending row ``plan:energy``.
   * - 9
     - Dropped ``.temp`` fault invisible to signoff
     - The echoed-temperature check leaves the cell out, so no Liberty is written and signoff's
       Liberty checks see nothing to fail.
     - medium
     - A ``command`` fault running char on one cell at ``slow_nom_125``, which must print the
       echoed-temperature message.
     - Built. ``signoff run`` caught ``deck_drops_temp`` with its message ``echoed temperature
       27 C differs from corner slow_nom_125``. ``tests/test_runner.py`` covers the echoed
       temperature and supply.
   * - 10
     - A corner with a left-out cell is timed wrongly
     - Yosys stops on the missing mux2, OpenSTA alone links a black box and times a path that ends
       at the mux input, and the worst corner is chosen from those that ran.
     - high
     - ``adders`` checks each cell's library at every declared corner and fails by name.
       Black-box warnings are errors. The worst corner is chosen over the declared list. The edge
       configuration holds all seven cells.
     - Built. ``signoff/egcarry_edges.toml`` holds all seven cells at slow_0.6_-55.
       ``egcarry adders`` checks every cell's library at every declared corner before
       it runs and fails by the cell's name (``tests/test_adders_command.py``
       ``test_corner_missing_a_cell``, either corner lacking it), and its Yosys binding does the
       same (``tests/test_adders_yosys.py``). ``tests/test_adders_sta.py`` fails a black box on
       OpenSTA's warning, and holds the worst corner over the declared list, in both orders, with
       a missing corner and a corner with a left-out cell failing by name. CI runs the edge
       configurations whole again.
   * - 11
     - Missed accuracy gate passes through the pending list
     - signoff ends OPEN with exit 0 when all that failed is listed, so a listed miss of an
       accuracy gate would pass CI.
     - high
     - The project's gates fail their own command and CI. CI fails when the pending list names an
       accuracy check.
     - Built in part. CI runs ``python -m egcarry pending``, which fails on a row naming signoff's
       ``arcs`` or ``reference`` or a project gate. ``tests/test_pending.py`` covers a pending file
       with an accuracy row. The switching-energy gate (``egcarry switching``) fails its command
       and CI on a miss, and ``tests/test_switching.py`` covers its bound just past and just
       inside, a table with a missing row and the worst item in both orders. The timed-path gates
       of ``egcarry paths`` and ``egcarry adders`` fail their commands, and
       ``tests/test_adders_reference.py`` holds the adders' 10 % just past and just inside in both
       directions. The inversion-voltage gate is not built yet (``plan:invert``).
   * - 12
     - Monotonic rule rejects every energy table
     - The kit's own energy rows fall at large loads and its slew columns flatten to solver
       noise, so a rule on every row and axis would reject every cell.
     - medium
     - Only delay and slew rows along the load axis must rise strictly. Energy is judged by its
       own gate.
     - Built in part. ``egcarry char`` checks only delay and slew rows along the load axis, and
       ``tests/test_refinement.py`` covers rows along the load axis. ``tests/test_energy.py``
       writes an energy row that falls with load, and ``egcarry switching`` judges every energy
       table at unseen points.
   * - 13
     - Inversion voltages rest on the -55 C extrapolation
     - The sign of the temperature coefficient can depend on the cold end, and the voltage moves with
       it between -55 C and -40 C. The dense re-sweep reuses the same runs and cannot see it.
     - medium
     - Every inversion row is marked as resting on the extrapolation, with the -40 C voltage
       beside it. The 20 mV check is unchanged.
     - Not built yet. Architecture section 7, pending row ``plan:invert``.
   * - 14
     - With a tied input STA takes a disabled state's slew
     - A tied NOR2 driving an o21ai. The delay is the reachable state's, but the slew comes from
       the disabled arc, so the next stage is timed slow while a one-stage test passes.
     - medium
     - A two-stage path-deck test. The walker writes the slew of the arc taken, and the report
       gives the bias per tied NOR2 stage.
     - Built for the paths in another way (finding 37). The walker disables the edges that the
       tied inputs disable, so OpenSTA's own slew is that of the arc taken, and each whole path
       also prints OpenSTA's figure as it is, the bias. ``tests/test_paths.py``
       ``test_walker_takes_the_tied_state_slew`` holds a tied xor2 between two inverters on a
       made-up library to a hand calculation. The adders' walker writes each stage's arc slew from
       ``report_dcalc`` on the arc taken and the pin's slew from before the disable, and
       ``build/adders/W/reference.csv`` gives both biases for every tied NOR2 stage.
       ``tests/test_adders_sta.py`` holds a tied NOR2 on a made-up library to a hand
       calculation. No tied NOR2 on the 32-bit critical paths is entered on B1 at the four CI
       corners.
   * - 15
     - One tau for both edges
     - inv_1 at ``typ_nom_25``, extracted view, rises at 3.03 ps/fF and falls at 2.50 ps/fF. For eight
       inverters one tau misses the per-edge sum by about 10 %, in a finding that is never gated.
     - high
     - tau per output edge, and D = sum of tau_e (g h + p) over the stages.
     - Built. ``egcarry effort`` gives tau per output edge, and the adders' LE estimate takes
       each stage's tau from its own output edge (``egcarry/adders/reference.py``).
       ``tests/test_adders_reference.py`` holds a three-stage sum to a hand calculation, and a
       sum with one tau fails it.
   * - 16
     - Path deck cannot know the B1 state
     - a21oi B1 with A1 and A2 free has three states of one sense. At ``typ_nom_25``, extracted view,
       a deck that sets A1 A2 = 00 times the rise at 153 ps where the slowest state takes 199 ps.
     - high
     - The walker writes the arc whose delay matches the stage's arrival step. Where that is not
       unique the deck times every matching state and keeps the slowest.
     - Built. ``tcl/adders_sta.tcl`` lists every ``when`` whose delay matches the step, and the
       path deck times each combination and keeps the slowest (``tests/test_adders_reference.py``,
       unequal delays in both orders). A free input that no state fixes runs at both values.
   * - 17
     - Energy error budget needs thousands of additions
     - At activity 0.05 the toggles per addition vary by 55 %. A 1 % standard error from
       transistor-level runs alone needs about 5,000 additions over the four activities.
     - high
     - The gate-level estimate on the full sequence, ngspice on a paired subset, the estimate's
       mean corrected by the paired difference, both sized from a pilot.
     - Not built yet. Architecture section 9, pending row ``plan:energy``.
   * - 18
     - One supply per corner
     - A pad at ``typ_nom_25`` swings 3.3 V on its I/O side. Against the one 1.2 V supply its 50 %
       point sits at 18 % of the swing and its load energy is 1.44 instead of 10.89 pJ per pF.
     - high
     - Supplies per cell family and corner, core and I/O apart. Each pin's thresholds, load
       energy and ``voltage_map`` come from its own supply, and each family has its own library
       folder.
     - Built in part. Corners carry supplies per family. ``tests/test_corners.py`` covers the
       supplies per family at ``typ_0.6_25`` against a hand table. The hv cells and pads are not built
       yet (architecture sections 2 and 14, pending rows ``plan:hv_cells`` and ``plan:io_pads``).
   * - 19
     - Capacitance at the FO4 slew fails signoff's factor of 1.35
     - Near threshold the driven output hardly moves inside the edge, so the delay-matched value
       lies far under signoff's whole-run charge. At typ_nom_25 they already part by 1.40 (inv_1
       A 2.20 against 3.09 fF, clean clone of b441e48).
     - high
     - The definition declared in ``[models] differs`` of every configuration. The project's own
       check stands in.
     - Built at the shipped corners. ``signoff/egcarry.toml`` and ``signoff/egcarry_edges.toml``
       declare the chosen definition, crossing matching, and ``signoff run`` notes capacitance as
       not compared. ``egcarry paths`` holds stage 1 of each path to the definition on its own
       terms within 5 %. Crossing matching misses that check on 17 of 18 path edges at each
       shipped corner, by -6.8 to -33.5 % written over matched, and each miss stands in
       ``signoff/pending`` (``reports/pin_capacitance.md``, clean clone of c09aadc). At the edge
       corner, in CI since 03adeba, the written sums lie 5 to 7 % over on six path edges, each in
       ``signoff/pending``.
   * - 20
     - ``make test`` runs before the built files exist
     - On a clean clone the chain test finds no build/extracted and no library, and CI stops.
     - medium
     - Tests that need built files carry a mark and run after the CI sample, from a target that
       depends on ``char``. A missing file fails them with the command that makes it.
     - Built. The pytest mark ``built``. ``make test`` runs the rest, ``make test-built`` depends
       on ``char``, and ``.ci/run`` runs the marked tests after char. ``tests/test_paths.py``
       covers the messages for a missing netlist, library and char record.
   * - 21
     - The energy estimate loses the Miller charge
     - The written capacitance leaves out the charge that a pin takes over the whole event, so
       1/2 C V^2 falls short of what the supply gives.
     - medium
     - The pin's settled charge is kept in the char record, and the energy estimate adds the rest
       per input toggle. It stays out of the Liberty (finding 34).
     - Built in part. The char record keeps ``settled_capacitance`` per edge (inv_1 A at
       typ_nom_25: 3.09 fF settled, 2.30 and 2.26 fF written). The energy estimate is not built
       yet (architecture section 9, pending row ``plan:energy``).
   * - 22
     - The per-corner library is never read by signoff and can drop a cell
     - Two cells finishing together each rebuild the file from a listing that lacks the other.
     - medium
     - Written once at the end of each command under the build lock, read under its own
       configuration.
     - Built. ``egcarry/liberty/corner_library.py`` writes ``build/lib/egcarry_CORNER.lib`` at
       the end of char and liberty under the build lock, and ``signoff/egcarry_corner_libs.toml``
       judges it in CI. ``tests/test_corner_library.py`` and ``tests/test_cli.py`` cover the
       combination, a header that differs, and the closing lines.
   * - 23
     - Separate rise and fall shapes cannot pass signoff's ``arcs``
     - signoff mirrors one shape for a falling input. The real falling edge moves inv_1's
       cell_rise by -7.4 to -8.5 % and rise_transition by -8.1 to -10.5 % at typ_nom_25.
     - high
     - char applies exactly the declared shape and its mirror. The per-edge difference is a
       measured limitation.
     - Built. ``egcarry/waveform.py``. ``tests/test_waveform.py`` holds a falling input to 1 minus
       the shape. ``signoff run`` passed ``arcs`` 92 of 92 on the libraries of b441e48. The
       figures are in ``reports/driver_waveform.md`` (commit 0894f12) and ``doc/char.rst``.
   * - 24
     - One shape for every corner puts the edge corner's stages off by about a fifth
     - At slow_0.6_-55, 0.85 ns and 10 fF, the typ_nom_25 shape moves inv_1's delay by +21.8 to
       +23.6 % against the corner's own, and a shape taken unloaded by +17.4 to +20.7 %.
     - high
     - One shape a configuration, taken with a loaded fanout. The spread within a configuration
       and the sensitivity to the driver's load are measured.
     - Built in part. Both shapes are committed, and the spread (at most 1.5 % within the shipped
       configuration) and the sensitivity are in ``reports/driver_waveform.md`` (commit 0894f12).
       ``signoff/egcarry_edges.toml`` declares the slow_0.6_-55 shape, and char at that corner
       drives it, in CI since 03adeba.
   * - 25
     - A shaped edge in a charge-window capacitance counts the whole Miller charge
     - The value depends on where the window is cut. With the shaped edge the window gave inv_1 A
       3.09 fF at typ_nom_25, and the chain's stage-1 fanout was 42 % over the matched capacitor.
     - high
     - Pin capacitance by matching a plain capacitor on the driver, first by delay, now by the
       80 % crossing chosen on the training paths (finding 33).
     - Built. ``egcarry/char/capacitance.py``. ``tests/test_capacitance.py`` covers the edges
       not swapped, the output load, the sweep's interpolation and its ends, and the FO4 count.
       ``tests/test_independent.py`` holds the delay, crossing and slew candidates of inv_1 A to
       a second deck.
   * - 26
     - The path deck, the chain deck and the energy reference drove straight ramps
     - A deck driven by a ramp times an edge unlike the one the libraries were made with, so its
       first stage's error is the edge's and not the model's.
     - medium
     - One function builds the shaped PWL for every deck that drives a primary input.
     - Built in part. ``egcarry.waveform.pwl`` drives the char decks and every path deck of
       ``egcarry/paths.py``, and ``tests/test_paths.py`` holds the path deck's source to char's.
       The energy reference is not built yet (pending row ``plan:energy``).
   * - 27
     - A shape normalised to 20-80 % breaks the pads' 10-90 % libraries
     - A real edge's 10-90 % span is 1.85 times its 20-80 % span at typ_nom_25, against 1.33 for a
       ramp, so a pad edge stretched on 20-80 % would be off the slew signoff simulates.
     - medium
     - The stretch uses the library's own slew thresholds.
     - Built. ``egcarry.waveform.stretch`` reads the header's thresholds, and
       ``tests/test_waveform.py`` checks it against a hand calculation for a 20-80 % and a
       10-90 % header. The pads are not built yet (pending row ``plan:io_pads``).
   * - 28
     - A ``when`` that leaves an input free is timed at one of its states
     - mux2 A0 under ``!S`` leaves A1 free. signoff times the slowest state that a ``when``
       allows, while a deck with A1 held low times one of two.
     - medium
     - Each value of a free input gets its own deck, and each table keeps the slower value at
       each point. The record keeps both.
     - Built. ``tests/test_cells.py`` lists the decks of each arc, and
       ``tests/test_refinement.py`` holds a table to the slower state with either input slower,
       in both orders. ``signoff run`` passed ``arcs`` on the mux2 data pins.
   * - 29
     - One time step for the whole transient made the CI sample of six cells too long
     - The longest step was a tenth of the faster of the input ramp and the output slew that the
       smallest slew row gave, held over the whole window. A slow row with a small load then ran
       at a step set by another row's fast output edge, and a fast row with a large load at one
       set by its short input ramp, long after the edge.
     - high
     - The longest step is the output slew expected at that point (from a pilot at the four
       corners of the grid) over 15. The input edge's PWL corners are breakpoints, at which
       ngspice cuts its step. A point whose output slew comes out under 0.75 of the expected one
       runs again with its own. A deck takes up to 48 points of any slews, so a refinement pass
       starts fewer ngspice runs.
     - Built. ``tests/test_refinement.py`` covers the rerun just past the 0.75 bound on each side
       and on a model whose slew bends up. ``reports/time_step.md`` (run at b71c4a1) holds the step
       against one four times shorter, at most 0.30 % in delay and 0.36 % in slew.
   * - 30
     - C_load times the swing is not the load's charge in ngspice
     - The internal energy of an output rise is the supply's energy less the load's. ngspice takes
       a backward Euler step after each PWL corner of the input, so the trapezoidal integral of a
       capacitor's current is not exactly C times its swing. At large loads that difference
       reaches a tenth of the internal energy and moves from point to point. In our char run of the seven cells with C_load times
       the swing, from the working tree before the fix, sg13g2_buf_8 at all three corners and the
       mux2 select at fast_nom_-40 reached the refinement cap of 20 on ``rise_power``, still
       missing by 9 to 18 %.
     - high
     - A 0 V source in series with the load, whose current the deck integrates at the supply's
       own time points. The load's charge times VDD comes off the output-rise half.
     - Built. ``reports/energy_method.md`` gives the difference at large loads per sample arc and
       corner. ``tests/test_independent.py`` holds the inverter's rise plus fall energy at
       0.108 pF to a hand calculation and a second deck.
   * - 31
     - An input toggle that holds the output never settles
     - A node between series devices that the toggle leaves floating (nand2_2 A when !B) creeps on
       by subthreshold current, so the energy over a half grows with the window and no settling
       rule on the supply current is met exactly.
     - medium
     - The window follows the pin's arc at the smallest load, and the supply's charge over the last
       fifth of each half, less leakage, must be under a tenth of the switching-energy bound or
       the point runs again with twice the window.
     - Built. ``tests/test_independent.py`` gives 0.14 fJ more over a 2.9 ns half than over a
       0.75 ns one at typ_nom_25 and holds the product to a second deck of the product's windows.
       ``tests/test_energy.py`` covers the tail rule just past each limit.
   * - 32
     - The edge corner in CI blows the hour
     - CI took 41 to 48 minutes on 2 cores for the shipped corners, and the edge corner's char adds
       about a third. The listed savings gave about 12 of the 31 CPU-minutes the targets need.
     - high
     - The edge corner joins CI only once a measured ``.ci/run`` with ``-j 2`` and the edge corner
       ends within 45 minutes. Until then its char stays outside CI with its cost in
       ``plan:corner_grid``.
     - Built. The capacitance search takes one sweep a corner and three pin runs a pin, a timing
       deck 48 points, and a cell centre that its eight neighbours decide is not run. char's CPU on
       the CI sample fell to 0.74 of 308d078's (``doc/char.rst``). With the edge corner in, a clean
       clone's ``.ci/run`` took 2593 s with ``-j 2`` on 2 cores (CI run of 03adeba), char 1820 s
       for 30389 transients. The 0.6 of issue 22 is not met (pending row ``plan:char_cost``).
   * - 33
     - A 0.5 % rule on every figure cannot pass
     - Energy at char's step and at a four times shorter one differ by up to 0.28 fJ, 18 % of a
       1.52 fJ entry, and a change of capacitance definition is meant to move values by 15 to 30 %.
     - medium
     - The rule holds only changes made to save cost, each figure within 0.5 % or a tenth of its
       own bound. A change of definition is judged on the paths.
     - Built for the pin capacitance. ``reports/pin_capacitance.py`` judges the four definitions
       on the choosing paths at four corners and ``egcarry/char/capacitance.py`` ``choose`` takes
       the written one (``tests/test_capacitance.py``). The sweep that replaced the bisection is
       a change made to save cost. Its delay-matched values equal the bisection's to the printed
       0.001 fF for the nine pin and corner values of ``doc/char.rst``. ``reports/step_hold.py``
       holds two cheaper row rules to it, and both miss (``reports/step_hold.md``, run at a6743e4).
       The decided cell centres are a change made to save cost, and char with them wrote the same
       index and value in every table of the four CI corners as char without them
       (``reports/decided_centres.md``).
   * - 34
     - Booking the pin's settled charge as ``internal_power`` fails both energy checks
     - nand2_2 A at typ_nom_25 settles at 6.19 fF against 4.24 fF delay matched, 2.8 fJ a toggle
       that the driver gives and the cell's supply does not. The switching gate and signoff count
       the cell's supplies only.
     - high
     - The rest stays out of the Liberty. The energy estimate adds it per input toggle from the
       char record.
     - Built for char. No booking is written, the record keeps ``settled_capacitance``, and the
       pending row ``plan:energy`` names the addition. ``egcarry switching`` passed on the CI
       sample without it.
   * - 35
     - Path decks at the edge would take the shipped shape
     - The chain's builder read ``signoff/egcarry.toml`` at every corner, and at slow_0.6_-55 the
       typ_nom_25 shape moves inv_1's delay by +22 to +24 %.
     - high
     - The path module takes each corner's shape from the configuration that judges it, and
       refuses an unjudged corner.
     - Built. ``egcarry.paths.shape_of``. ``tests/test_paths.py`` holds the path deck's PWL at
       slow_0.6_-55 equal to char's for ``signoff/egcarry_edges.toml``, takes typ_0.8_25's shape
       from its configuration in ``signoff/grid/`` and refuses typ_0.8_25 when that folder is empty.
   * - 36
     - No configuration reads the edge corner's per-corner library
     - A per-corner configuration with the typ_nom_25 shape would judge
       ``egcarry_slow_0.6_-55.lib`` about 22 % off, and left out it is never read by OpenSTA
       under signoff.
     - medium
     - One per-corner configuration for each shape group, run whole in CI beside its per-cell
       configuration.
     - Built. ``signoff/egcarry_edges_corner_libs.toml`` judges ``egcarry_slow_0.6_-55.lib`` with
       the edge shape, whole in CI (SIGNOFF PASS in the CI run of 03adeba).
   * - 37
     - OpenSTA merges the slew of an edge that the ties disable
     - show_1 with a falling input at slow_0.6_-55 was +10.8 % off ngspice, past the 10 %
       timed-path bound, with the xor2 X slews +121 % and +97 % over ngspice's. OpenSTA 3.1.0
       leaves such an edge out of the arrival search but its delay calculation still merges the
       edge's slew into the output pin's, so a tied xor2 takes the slew of its other state.
     - high
     - The walker disables, as timing constraints, every edge that OpenSTA's own constant
       analysis disables, then walks the paths. It prints the whole path's arrival from before
       the disable beside the gated one.
     - Built. ``tcl/path.tcl``, and ``tests/test_paths.py`` as in finding 14. In ``egcarry
       paths`` in the CI run of 91b876d (the three shipped corners and slow_0.6_-55), show_1's
       falling input went from +10.8 to +2.2 % at slow_0.6_-55 and from +5.8 to +0.8 % at
       typ_nom_25, and every whole path lies within -6.7 to +2.8 % at the shipped corners and
       -4.1 to +2.4 % at slow_0.6_-55.

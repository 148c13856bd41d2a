Design review table
===================

This is the project's own table of the design review of the architecture. It follows that review's
findings 1 to 14 and the second review's four cases (issue 3), which the design review numbers 15
to 18. For each finding we give the case that fails, our severity, the fix that the architecture now
carries, and what covers it today.

- **Severity.** High means a headline result would be wrong or could not be made, or CI could not
  pass. Medium means a wrong figure that stays bounded or a check that could not work. Low means a
  gap that shows itself as a missing row.
- **Covered by.** A test file, or a run (``signoff run``, CI) that exercises the fix. "Not built
  yet" names the architecture section that will build the part and its row in the pending list.
- **Figures.** Those of findings 3, 15 and 16 come from our own ngspice runs and those of 17 and
  18 from our own calculation, all in the report "Second review: the shortest run for each case".
  The other cases are told without the design review's probe figures, which we have not run again.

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
     - Not built yet. Architecture section 8, pending row ``plan:adders``.
   * - 2
     - Unconditional arc times an unreachable state
     - An a21oi used as NOR2 with A2 tied high. STA keeps the unconditional B1 arc at its slowest
       state (A1 high, A2 low), which the tie rules out, while the path deck keeps the tie.
     - high
     - A ``when`` arc with its ``sdf_cond`` for every state and no unconditional arc.
     - Built in part. The arcs come one per state from the cell table's function, and the writer
       gives each its ``when`` and ``sdf_cond``. ``tests/test_cells.py`` covers the arc and state
       enumeration for the seven cells. No multi-state cell is written yet (pending rows
       ``egcarry:liberty:sg13g2_a21oi_1/CORNER/present``). The STA against path deck test on one
       tied a21oi is not built yet (architecture section 8, pending row ``plan:adders``).
   * - 3
     - Effort rows have no side state
     - The three B1 states of a21oi differ in rise delay (153 to 199 ps at ``typ_nom_25``, extracted
       view, 0.0966 ns and 0.0234 pF). An effort row without its state mixes state mismatch into
       the LE error.
     - high
     - Effort rows keyed by the ``when`` state. The LE estimate uses the state that the path deck
       sets.
     - Not built yet. Architecture sections 6 and 8, pending row ``plan:effort``. The states
       come from the arc enumeration, which ``tests/test_cells.py`` covers.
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
     - Not built yet. Architecture section 6, pending row ``plan:effort``.
   * - 6
     - CI char sample too long for CI
     - With one ngspice process per point, most of it start-up, the planned CI sample takes hours
       on 2 cores, well past CI's 60 minutes.
     - high
     - One deck a slew row that sweeps the loads in a ``.control`` loop. A smaller CI sample, a
       budget in counts, and the sample measured with ``-j 2`` in each issue.
     - Built in part. The timing deck sweeps one slew row in a ``.control`` loop, and ``egcarry
       char`` prints its transient count and wall time. CI runs the sample of the two built cells
       at the three shipped corners. The other five cells and ``slow_0.6_-55`` are not built yet
       (architecture sections 5 and 13, pending rows
       ``egcarry:liberty:CELL/CORNER/present`` and ``plan:corner_grid``).
   * - 7
     - Refinement cap reached and tables still miss
     - From the kit's 7x7 grid with a 3 % threshold and a cap of 12 points an axis, the first pass
       reaches the cap and nand2_2 A to Y still misses at the largest slew and a small load.
     - high
     - Two extra loads in the first load interval, checks at cell centres as well as interval
       midpoints, threshold the larger of 3 % and 1.5 ps, cap 20 an axis. An arc that still
       misses at the cap is a listed miss.
     - Built. ``tests/test_refinement.py`` covers the refinement limits and the cap of 20 points
       an axis. ``signoff run`` on the built libraries passed ``arcs`` (101 of 101).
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
     - Not built yet. Architecture sections 8 and 13, pending rows ``plan:adders`` and
       ``plan:corner_grid``.
   * - 11
     - Missed accuracy gate passes through the pending list
     - signoff ends OPEN with exit 0 when all that failed is listed, so a listed miss of an
       accuracy gate would pass CI.
     - high
     - The project's gates fail their own command and CI. CI fails when the pending list names an
       accuracy check.
     - Built in part. CI runs ``python -m egcarry pending``, which fails on a row naming signoff's
       ``arcs`` or ``reference`` or a project gate. ``tests/test_pending.py`` covers a pending file
       with an accuracy row. The gates themselves are not built yet (switching energy
       ``plan:energy_tables``, timed paths ``plan:adders``, inversion voltage ``plan:invert``).
   * - 12
     - Monotonic rule rejects every energy table
     - The kit's own energy rows fall at large loads and its slew columns flatten to solver
       noise, so a rule on every row and axis would reject every cell.
     - medium
     - Only delay and slew rows along the load axis must rise strictly. Energy is judged by its
       own gate.
     - Built in part. ``egcarry char`` checks only delay and slew rows along the load axis, and
       ``tests/test_refinement.py`` covers rows along the load axis. No energy tables are written
       yet, so the half "a falling energy row is written" is not built (architecture section 5,
       pending row ``plan:energy_tables``).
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
     - Not built yet. Architecture section 8, pending row ``plan:adders``.
   * - 15
     - One tau for both edges
     - inv_1 at ``typ_nom_25``, extracted view, rises at 3.03 ps/fF and falls at 2.50 ps/fF. For eight
       inverters one tau misses the per-edge sum by about 10 %, in a finding that is never gated.
     - high
     - tau per output edge, and D = sum of tau_e (g h + p) over the stages.
     - Not built yet. Architecture sections 6 and 8, pending row ``plan:effort``.
   * - 16
     - Path deck cannot know the B1 state
     - a21oi B1 with A1 and A2 free has three states of one sense. At ``typ_nom_25``, extracted view,
       a deck that sets A1 A2 = 00 times the rise at 153 ps where the slowest state takes 199 ps.
     - high
     - The walker writes the arc whose delay matches the stage's arrival step. Where that is not
       unique the deck times every matching state and keeps the slowest.
     - Not built yet. Architecture section 8, pending row ``plan:adders``.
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

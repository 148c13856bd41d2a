char: NLDM Liberty from our own ngspice runs
============================================

``egcarry char`` characterises one cell at one corner into one library,
``build/lib/CORNER/CELL.lib``, with every measurement and the deck that made it in
``build/char/CORNER/CELL.json``. Today it covers sg13g2_inv_1 and sg13g2_nand2_2 at the kit's three
shipped corners in the extracted view. This note gives the method and the figures of the CI run.

Design
------

- **Corners.** ``PROCESS_VDD_TEMP``. The nominal supplies come from the shipped headers of each
  process, per cell family (``egcarry/corners.py``). The core family has one supply. The pads have
  a core and an I/O supply, and the thick-oxide cells take the I/O nominal.
- **Arcs.** From the Liberty function of the cell table. For each input we take the smallest set
  of other inputs whose every value either blocks the input or passes it with one sense. Each
  passing value is a side state. A pin with one state gets an unconditional arc. A pin with
  several gets a ``when`` arc per state with its ``sdf_cond``.
- **Decks.** Three templates in ``egcarry/spice/decks/``. A timing row sweeps the loads of one
  input slew in a ``.control`` loop, both output edges from one transient. The pin capacitance
  deck integrates the pin current over each input ramp. The leakage deck takes one operating point
  per input state and counts the power of every source. Each deck echoes ``temper`` and
  ``v(VDD)``.
- **Waveform and thresholds.** The input is a straight ramp whose 20-80 % time is the index slew.
  Delays run from 50 % to 50 % and slews from 20 % to 80 %, as read from the shipped header.
- **Window and step.** A pilot run at the smallest slew and the two end loads sets each point's
  window (three times the expected delay plus slew, plus half the ramp) and its time step (a
  tenth of the faster of the ramp and the expected output slew). A point whose output has not
  settled within 2 % of the rail runs again with twice the window, up to three times.

Index grid and refinement
-------------------------

We start from the kit's index of the cell (7 slews, 7 loads) plus two loads inside the first load
interval. Each pass simulates every interval midpoint of each axis and every cell centre, and
compares the direct run with bilinear interpolation of the grid.

- A miss is a difference over the larger of 3 % and 1.5 ps, a margin under signoff's 5 % or
  2 ps.
- An edge midpoint that misses joins its axis. A centre that misses adds the axis whose
  neighbouring edge midpoints missed too, and both axes where neither did.
- The cap is 20 points an axis. An arc that still misses there leaves its cell out at that
  corner, and the cell stands in ``signoff/pending`` with the measured error.
- Check points are direct runs, so a midpoint that joins an axis needs no new run.

Failures
--------

Nothing is filled in. Each of these leaves the cell out at that corner and makes ``char`` exit
with status 3, naming the deck and its log.

- an ngspice error, a failed or missing ``.measure``, an output that never crosses its
  thresholds or never settles
- an echoed temperature or supply that differs from the corner
- a delay or slew row that does not rise strictly along the load axis (energy rows and the slew
  axis are not held to this, design review finding 12)
- an arc that misses at the cap

Job control
-----------

- **One command a build folder.** ``char`` and ``liberty`` take a lock on ``BUILD/.lock`` and a
  second command on the same folder is refused with the holder's process number. Two commands
  sharing ``build/run/workerN`` would overwrite each other's decks.
- **Whole files.** Records and libraries are written beside their target and renamed into place.
  ``liberty`` checks every record before it writes any library.
- **Watchdog.** ngspice has iteration limits but no limit on the steps of a transient, and a hung
  process never returns. We end a run after 900 s and fail it. The watchdog only fails a run,
  never shortens or accepts one, so every result stays limited by counts. The longest row deck of
  the CI sample takes a few seconds, so the limit is far from any real run.
- **Stop.** Ctrl-C and SIGTERM end each running ngspice with its process group, cancel the queued
  runs and write nothing more. Each run has a session of its own, so a terminal's Ctrl-C reaches
  ``egcarry`` alone, which then ends the runs itself.

Results
-------

CI run of commit 62158a0 on 2 cores (``taskset -c 0,1``, ``-j 2``), extracted view, 2026-12-22.
``signoff run signoff/egcarry.toml`` ended SIGNOFF OPEN with ``arcs`` 101 of 101 and ``reference``
3 of 3. Its only open items are the pending rows of cells not built yet.

.. list-table:: Kit median error of delays and slews (signoff ``reference``, bound 10 %)
   :header-rows: 1

   * - corner
     - median
     - entries
     - furthest cell
   * - typ_nom_25
     - 6.38 %
     - 1880
     - sg13g2_inv_1, 7.15 %
   * - slow_nom_125
     - 4.98 %
     - 1820
     - sg13g2_inv_1, 5.78 %
   * - fast_nom_-40
     - 6.65 %
     - 1780
     - sg13g2_inv_1, 7.49 %

.. list-table:: Points per axis (slews x loads), refinement passes and transients per arc
   :header-rows: 1

   * - arc
     - typ_nom_25
     - slow_nom_125
     - fast_nom_-40
   * - sg13g2_inv_1 A to Y
     - 13 x 11, 3, 527
     - 13 x 11, 3, 527
     - 12 x 12, 4, 531
   * - sg13g2_nand2_2 A to Y
     - 15 x 13, 4, 727
     - 15 x 12, 4, 669
     - 13 x 13, 4, 627
   * - sg13g2_nand2_2 B to Y
     - 12 x 11, 3, 485
     - 12 x 11, 3, 485
     - 12 x 11, 3, 485

.. list-table:: Cost of the CI sample (2 cells, 3 corners, 5072 transients in 603 ngspice runs)
   :header-rows: 1

   * - run
     - wall time
   * - char, ``-j 2`` on 2 cores
     - 236 s
   * - char, ``-j 8`` on 8 cores
     - 67 s
   * - whole ``.ci/run`` on 2 cores, empty HOME
     - 301 s

An arc's transients include its pilot runs. The total also counts one capacitance run per input
pin. The leakage decks are operating points and are not counted.

Not built yet
-------------

Energy tables, the other five cells, the corner grid with its slew index stretching and the
``slow_0.6_-55`` edge corner. Each stands in ``signoff/pending``.

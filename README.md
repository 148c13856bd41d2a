# egcarry

egcarry characterises IHP SG13G2 standard cells with ngspice and writes NLDM Liberty that OpenSTA
and Yosys read. The plan goes on to fit logical effort, find temperature-inversion voltages and
compare a sparse-tree adder with Kogge-Stone at the edges of a mission's supply and temperature
range. What is built today is the first step of that plan: `egcarry char` for the seven cells of the
specification (sg13g2_inv_1, sg13g2_nand2_2, sg13g2_a21oi_1, sg13g2_o21ai_1, sg13g2_xor2_1,
sg13g2_mux2_1 and sg13g2_buf_8) at the kit's three shipped corners and the edge corner
`slow_0.6_-55`, and over the whole 36-corner grid outside CI, with timing, pin capacitance,
leakage and internal energy, `egcarry switching`, the gate that holds the energy tables to
ngspice at points they never saw, and `egcarry paths`, the gate that holds OpenSTA on our
libraries to ngspice over whole paths, and `egcarry effort`, logical effort g and p from our own
runs. `egcarry adders` builds the Kogge-Stone and sparse-tree adders, proves them, times them in
OpenSTA on our libraries and holds that to a path deck in ngspice, with the logical-effort estimate
beside it. Every part not built yet stands in `signoff/pending` with its reason.

## Set-up and commands

On a fresh machine, from the repository's root:

```
make char     # Python environment, signoff extract, egcarry char at the four CI corners
make test     # Python environment, then pytest of the fast suite, which needs no built file
```

Both create `.venv` with the packages of `pyproject.toml` on the first call. `make switching`
runs the switching-energy gate, `make paths` the timed-path gate, `make adders` the adder proofs,
recount and, after `make effort`, the timing at 32 bits, and `make signoff` the sign-off on what
`make char` built: the per-cell libraries and the one-library files of the shipped corners
(`signoff/egcarry.toml`, `signoff/egcarry_corner_libs.toml`) and of the edge corner
(`signoff/egcarry_edges.toml`, `signoff/egcarry_edges_corner_libs.toml`). `make test-built` runs char and then the tests that read its files (the tied a21oi case). `.ci/run`
does all of these and checks the pending list.
`make char JOBS=2` sets the ngspice runs at once (default: the cores the shell may use, at most 64).

Run egcarry itself with `.venv/bin/python -m egcarry`, or with `.venv/bin` first on `PATH`, once
`make venv` (or either target above) has made the environment. The system's Python lacks the
packages egcarry imports, so `python -m egcarry --help` there ends in ModuleNotFoundError.

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 | every simulation, with the kit's PSP models and `.spiceinit` |
| IHP SG13G2 kit under `$PDK_ROOT` | models, cell netlists, LEF, the shipped Liberty headers and index templates |
| `signoff` | the project's sign-off: `signoff extract` writes the extracted netlists, `signoff run signoff/egcarry.toml` judges the libraries |
| OpenSTA (`sta`), Yosys | read the written Liberty inside signoff's checks |
| Python 3.11 | numpy, scipy, pandas, matplotlib, liberty-parser, distributed (dask), pytest |

Only a last line `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that all
that failed stands in `signoff/pending`. signoff judges the libraries only: the rows of
`signoff/pending` with the project's own keys (parts of the plan not built yet, path stages)
stand whatever its verdict, and no release is cut while the list holds a row.

## char

```
.venv/bin/python -m egcarry char --cells sg13g2_inv_1,sg13g2_nand2_2,sg13g2_a21oi_1,sg13g2_xor2_1 \
    --corners typ_nom_25,slow_nom_125,fast_nom_-40 --view extracted -j 8
```

- Corners are `PROCESS_VDD_TEMP`, as `slow_0.6_-55`. Supplies come from the kit's shipped
  headers per cell family (core, pads, thick-oxide), scaled by the supply factor and rounded to
  1 mV. `--corners` lists them, or `--process`, `--vdd` and `--temp` give a grid, each axis whole
  where it is left out: `--vdd nom,0.8,0.6 --temp -55,-40,25,125` is all 36 corners. The
  default is the three shipped corners. A corner below -40 C is marked as an extrapolation of the
  models in its Liberty `comment` and in every report row.
- At a corner slower than its process's shipped one, the kit's slew index is stretched by the
  ratio of the FO4 stage's delay there to its delay at the shipped corner (16.4 at
  `slow_0.6_-55`). The FO4 stage runs once a command at each corner, for every cell.
- Arcs and side states come from the Liberty function in `egcarry/cells.py`. A pin gets an
  unconditional arc only where one state fixes every other input. Otherwise each sensitising
  state gets a `when` arc with its `sdf_cond` (a21oi and o21ai B1, xor2 A and B, mux2 S, and the
  mux2 data pins under their select). An input that the state leaves free (the other mux2 data
  input) is run at both values, and each table keeps the slower. Leakage has a `when` per input
  state.
- Every input is driven by the driver shape that the signoff configuration declares in
  `[models] waveform`, stretched to the slew and mirrored for a falling input, as signoff does.
  A shape longer than 20 of its 20-80 % spans, or with a segment shorter than 0.01 of that span,
  is refused, as its decks would take an absurd number of steps.
  Each corner takes the shape of the one configuration that judges it: `signoff/egcarry.toml`
  for the three shipped corners (its shape is `signoff/waveform_typ_nom_25.toml`, made by
  `reports/driver_waveform.py`), `signoff/egcarry_edges.toml` for `slow_0.6_-55`, and one of
  `signoff/grid/` for each other corner of the grid (made by `reports/grid_shapes.py`, which
  lets corners share a shape that moves an inv_1's delay by under 1.5 %). `--waveform CONFIG`
  names one configuration instead. A corner that no configuration judges, or that two judge,
  is refused.
- Internal energy comes from the same transients: the supply's energy over each half, less the
  leakage of the state it ends in, less the load's charge times VDD on an output rise, written as
  `internal_power` with `rise_power` and `fall_power` on each arc's timing index. An input toggle
  that holds the output (nand2_2 A when !B, the mux2 select when A0 equals A1) gets the input
  pin's own `internal_power` under that state. `cell_leakage_power` is the mean of the states.
- Pin capacitance is the plain capacitor that gives an sg13g2_inv_1 driver at the corner's FO4
  slew the same 80 % crossing as the pin does. One sweep of 121 plain capacitors a corner gives
  the driver's curves, and three pin runs a pin settle the value. We chose this definition over
  delay matching, slew matching and two-stage matching on the training paths of
  `tests/cases/paths/` (`doc/char.rst`). signoff counts charge instead, so the configuration
  declares it in `[models] differs`.
- One ngspice run takes up to 48 points in `.control`, a block a point with its own slew, load,
  window and time step. The longest time step is the expected output slew over 15. The grid starts
  from the kit's index plus two loads in the first load interval and gains midpoints where a
  direct run and bilinear interpolation differ by more than 3 % or 1.5 ps, up to 20 points an
  axis.
- Any ngspice error, failed measurement, unsettled output, echoed temperature or supply that
  differs from the corner, or delay or slew row that does not rise with load leaves the cell out
  at that corner. Nothing is filled in. The command then exits 3 and prints why.
- Output: `build/lib/CORNER/CELL.lib` and `build/char/CORNER/CELL.json`, which holds every
  measurement and the deck that made it. `.venv/bin/python -m egcarry liberty` writes the
  libraries again from the JSON without simulating. It checks every record first (each table
  against its index, every figure finite) and writes nothing if one is broken.
- A cell left out writes its record as `build/char/CORNER/CELL.failed.json`. The last good
  library and `CELL.json` of an earlier run stay until a run of the cell passes, which writes
  both whole and drops the failed record. char's closing lines name, one a line, each path it
  wrote, each last good file it kept and each cell it left out.
- A library and its records hold one view. char refuses a cell and corner whose record, failed
  record or library in the build folder holds another view. Give each view its own `--build`.
- `--build DIR` (default `build`) comes before the command, as in
  `.venv/bin/python -m egcarry --build build_schematic char ...`. One command at a time owns a
  build folder, and a second is refused. Each file is written whole or not at all.
- `--scheduler ADDRESS` sends the ngspice runs to a dask.distributed cluster instead of the
  local pool, for char and switching alike. The address is `HOST:PORT`, with a scheme if need
  be, as in `tcp://10.0.0.5:8786`.
- `-j N` sets the ngspice runs at once, at most 64, as each has a worker folder of its own. The
  default is the cores this process may use, at most 64. Progress goes to stderr, a line per
  refinement pass and per arc.
- `--watchdog SECONDS` (default 900) ends a run that has not returned after that long, and the
  run fails. It never passes a run (the reason for the watchdog is in `doc/char.rst`). A run
  still going at half the watchdog prints a line on stderr naming its deck. char, switching and
  paths all take it.
- Ctrl-C or SIGTERM ends every ngspice run, starts no other and writes nothing more, in char,
  switching and paths alike. The command then exits 130.
- An option given an empty value is refused by name, as `--corners ""`, `--corners typ_nom_25,`,
  `--process ""` or `--scheduler ""`. None of them stands for the option left out.

## switching

```
.venv/bin/python -m egcarry switching --cells sg13g2_inv_1,sg13g2_a21oi_1 --corners typ_nom_25 -j 8
```

It reads each written library again and runs ngspice at three points a table that char never
ran. Rise plus fall internal energy from the table must lie within 5 % or 1 fJ of the direct run,
whichever is larger. A miss, a missing or garbled table, or a group missing for an arc or state
fails the command with exit 1. It prints the worst point of each cell and corner and keeps every
point in `build/switching/CORNER/CELL.json`. Its last line on stderr says "the switching-energy
gate missed" on a miss and "the switching-energy gate could not judge" where a table or cell
could not be judged, both lines when both hold. CI runs it on the seven cells at the three
shipped corners.

## paths

```
.venv/bin/python -m egcarry paths --corners typ_nom_25,slow_nom_125,fast_nom_-40 -j 8
```

It times every path of `tests/cases/paths/` (four choosing paths, four showing paths and the
six-stage chain) by OpenSTA on `build/lib/CORNER` and by ngspice on the extracted netlists, with
the corner's FO4 slews at the input and the driver shape of the configuration that judges the
corner. Each whole path must lie within 10 % of ngspice, an accuracy gate. A stage past 10 %, and
a stage-1 fanout whose written capacitance lies more than 5 % off the plain capacitor that gives
stage 1 the path's own 80 % crossing, must stand in `signoff/pending` with its figure at that
corner. It prints every stage and keeps each path in `build/paths/CORNER/NAME.json`.

OpenSTA 3.1.0 leaves an edge that the tied inputs disable out of the arrival search but still
merges its slew into the output pin's. The walker (`tcl/path.tcl`) therefore disables those
edges as timing constraints before it walks the paths, and each whole path also prints, not
gated, the arrival that OpenSTA gives without that step (design review, finding 37).

## effort

```
.venv/bin/python -m egcarry effort --corners typ_nom_25,slow_nom_125,fast_nom_-40 -j 8
```

It fits logical effort with the tutorial's setup (architecture section 6). A shaping stage, a
copy of the gate under test, drives the gate, which drives h = 1, 2, 3, 4, 6 and 8 times its pin's
written capacitance in loaded sg13g2_inv_1 inputs. For each arc and output edge it fits d = a h + b
and gives g and p in units of the inverter's own line of that edge, with p / p_inv, in
`build/effort/CORNER.csv`, and each cell's range beside the tutorial's Inverter, Mux and XOR rows
in `build/effort/CORNER.md`. A line whose worst residual passes 5 % of d is left out and must stand
in `signoff/pending`. It reads the char records for the pin capacitances (`doc/effort.rst`).

The edge corner takes its own configuration, `signoff/egcarry_edges.toml`, for char, switching,
paths and effort alike, and `signoff run signoff/egcarry_edges.toml` judges it, with
`signoff/egcarry_edges_corner_libs.toml` for its one-library file. CI runs it beside the three
shipped corners. `signoff run` on a configuration of `signoff/grid/`
judges its corners once char has built them. `reports/corner_grid.py -j N` runs the whole grid
and every configuration and writes `reports/corner_grid.md`.

## adders

```
.venv/bin/python -m egcarry adders --width 32 --corners typ_nom_25,slow_nom_125,fast_nom_-40,slow_0.6_-55
```

It writes the Kogge-Stone and sparse-tree adders as structural Verilog of the seven cells in
`build/adders/W/`, runs 1,000 random vectors through each, proves each equal to a + b with
Yosys's SAT, binds each to every corner's written libraries, maps a small behavioural adder with
ABC onto each corner's one-library file `build/lib/egcarry_CORNER.lib` (which char and liberty
write at the end of each command), and recounts the structure into
`build/adders/W/structure.csv`. A corner lacking a cell's library fails by that cell's name.

Then it times both designs at every corner (`--without-timing` stops before this):
- a wire model from the kit's tech LEF, one cell row a bit, written as `build/adders/W/DESIGN.spef`;
- OpenSTA's slowest path over every output and both edges, walked by `tcl/adders_sta.tcl` into
  `build/adders/W/DESIGN.CORNER.path.json` with each stage's `when` and arc slew, the SDF written
  and read back, the worst corner over the declared list, and `build/adders/W/timing.csv`;
- the path deck of that path from the view's cell netlists and the SPEF, which must lie within
  10 % of OpenSTA's arrival or the command fails (`build/adders/W/reference.csv`);
- the logical-effort estimate D = sum of tau_e (g h + p) against the path deck, a finding and
  never a gate, which needs `egcarry effort` at the same corners (`build/adders/W/estimate.csv`).

CI runs the timing at 32 bits at all four CI corners (`doc/adders.rst`).

The method and the figures of the CI run (kit median per corner, points per axis, run times) are
in `doc/char.rst`. The deck templates are in `egcarry/spice/decks/`. A rendered deck in
`build/run/workerN/` runs on its own with `ngspice -b DECK.sp` in that folder, with `PDK_ROOT` set
and `PDK=ihp-sg13g2`.

## Layout

```
egcarry/        package: cli, kit, corners, cells, spice/ (decks, runner, parsing),
                char/ (timing, energy, capacitance, leakage, refinement), liberty/ (writer,
                interpolation, corner_library), switching (the energy gate), waveform (the
                driver shape), paths (path decks and STA of a path, stage by stage), effort,
                adders/ (graphs, netlists, reader, simulation, Yosys, recount)
tcl/            OpenSTA scripts
signoff/        egcarry.toml, egcarry_edges.toml (slow_0.6_-55), the two corner_libs
                configurations, grid/ (the other grid corners), the locked egcarry.limits.toml,
                the driver shapes, pending
tests/          pytest; cases/ (inputs the project writes), fixtures/, faults/ (deliberate test bugs)
doc/            engineering notes and the design review table
reports/        short committed reports, each naming the run that made it
```

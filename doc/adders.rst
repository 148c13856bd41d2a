adders: the Kogge-Stone and sparse-tree netlists
================================================

We build the two adders of the study as structural Verilog of the seven cells, read the Verilog
back, simulate it against Python's ``+`` and recount its structure from the netlist alone
(architecture section 8). The sparse tree is the one of "A 4-GHz 130-nm Address Generation Unit
With 32-bit Sparse-Tree Adder Core", sections IV.A to IV.C. Widths are 8, 16, 32 and 64 bits;
any other width is refused with the list of allowed ones.

- ``egcarry/adders/graph.py``: the radix-2 prefix graphs.
- ``egcarry/adders/netlist.py``: the cell mapping and the writer,
  ``python -m egcarry.adders.netlist --width W --output FOLDER`` (files ``DESIGN_W.v``), or
  ``write`` and ``generate`` for ``build/adders/W/DESIGN.v``.
- ``egcarry/adders/verilog.py``: the reader, ``parse(text)``.
- ``egcarry/adders/simulate.py``: vectorised simulation, ``random_check`` and
  ``exhaustive_check``.
- ``egcarry/adders/recount.py``: the structure recount and ``build/adders/W/structure.csv``.

``egcarry adders --width W --corners LIST`` writes both netlists to ``build/adders/W/``, runs
1,000 random vectors through each (fixed seed), proves each equal to a + b with Yosys's SAT on
the cell functions of the first corner's library, binds each to the per-cell libraries of every
corner, maps a small behavioural 8-bit adder with ABC onto each corner's one-library file, and
writes the recount. A corner that lacks a cell's library fails the command by that cell's name
before anything runs (design review, finding 10). CI runs it at 8, 16, 32 and 64 bits at the three
shipped corners, about 2 to 3 s a width.

**Netlist form.** One module a file, ports ``a``, ``b``, ``s`` and ``co``, only the seven cells,
one instance a line with named connections, tied pins as ``1'b0`` or ``1'b1``, instances named
``ROLE_BIT_LEVEL`` (roles ``gn``, ``pn``, ``h``, ``gm``, ``pm``, ``inv``, ``buf``, ``sum``, ``cs``,
``mx``), and a first comment line that names the generator and its choices.

**Libraries for Yosys.** Yosys 0.69's ABC refuses a library of fewer than three cell classes, so
char and liberty also write ``build/lib/egcarry_CORNER.lib`` at the end of each command, under the
build folder's lock, from every per-cell file at that corner, with template names prefixed by the
cell. ``signoff/egcarry_corner_libs.toml`` judges these files in CI, and
``signoff/egcarry_edges_corner_libs.toml`` the edge corner's outside it (design review, findings
22 and 36).

The 8-bit netlists ``tests/cases/adders/kogge_stone_8.v`` and ``sparse_tree_8.v`` are written by
``python -m egcarry.adders.netlist --width 8 --output tests/cases/adders``, and a test holds them
equal to what the generator writes now.

Designs
-------

Both adders have ports ``a``, ``b`` and ``s`` of W bits and ``co``, no carry-in, and
{co, s} = a + b.

- **Kogge-Stone.** Level k (1 to log2 W) merges, in every bit i of at least 2^(k-1), the group
  of bit i with the group that ends at bit i - 2^(k-1). Every bit gets its carry, and the sum of
  bit i is H(i) xor C(i-1).
- **Sparse tree.** Levels 1 and 2 build the 4-bit groups (4k+3 : 4k), pairs in the odd bits and
  then pairs of pairs. Levels 3 to log2 W take the prefix of the W/4 groups by the Sklansky rule,
  so the tree gives the carry out of every fourth bit in log2 W levels.
- **Side path.** Each 4-bit block has a conditional-sum generator with two rails, carry-in 0 and
  carry-in 1. With the optimisation of section IV.C the first bit needs no merge: the inverted
  rail carries are G# (rail 0) and P# (rail 1) of that bit, as P = A + B covers G. The next two
  bits ripple (sg13g2_o21ai_1 from the inverted carries, then sg13g2_a21oi_1 from the true ones),
  and each rail's sum is an xor2 of H and the rail's carry. A sg13g2_mux2_1 per bit, selected by
  the tree carry into the block, delivers the sum.
- **Group propagate.** A group from bit 0 is a carry and never needs its propagate, so merges
  that reach bit 0 have no ``pm`` and bit 0 has no ``pn``.

Cell mapping
------------

The mapping is static and inverting, as architecture section 8 sets it.

- Level 0 gives G# = nand2(a, b), P# = NOR2(a, b) and H = xor2(a, b). A NOR2 is
  sg13g2_a21oi_1 with A2 tied to 1'b1.
- Merge level k reads the polarity of level k-1. Odd levels take inverted inputs and give true
  outputs, with G = o21ai(A1 = Ph#, A2 = Gl#, B1 = Gh#) and P = NOR2(Ph#, Pl#). Even levels take
  true inputs and give inverted outputs, with G# = a21oi(A1 = Ph, A2 = Gl, B1 = Gh) and
  P# = nand2_2(Ph, Pl).
- A group that skips to a level of the other polarity goes through a sg13g2_inv_1, one per group
  and polarity, shared by every merge that needs it.
- Where a sum's carry is inverted, the sum is xor2(H#, C#) with H# from an inv_1. The inverter
  sits on H, which settles at level 0, and not on the carry. A mux2 takes its select in the
  carry's own polarity, and the rails swap where it is inverted. co gets an inv_1 where the top
  level is even (16 and 64 bits).
- **Fanout limit: 6 input pins on one cell output**, an output port counting as one pin in the
  recount. Past it the net keeps its tree loads, earliest level first, and sg13g2_buf_8s take the
  rest (sum stage and side path first), as few buffers as bring every net within the limit.
  Kogge-Stone never passes 6 at any width (5 at most, the carry of bit 0). The sparse tree passes
  it only at the top of its tree, at (15:0) from 32 bits on (4 merges and 4 muxes) and at (31:0)
  at 64 bits (8 merges and 4 muxes, two buffers).
  We set no wire limit, and the wire model of the next issue takes the spans as they are.
- Instances are named ``ROLE_BIT_LEVEL`` as the netlist form below says, with ``_K`` counting
  from 1 for a second instance of one role, bit and level (rail 1 of a side-path gate, the P
  inverter beside the G one). In the side path LEVEL is the gate's step in the block: 1 and 2
  for the ripple carries of the block's second and third bits, 3 for the rails' sums.

Each file's first line names the command, the width, the polarity rule, the fanout limit and the
choices below.

Choices that section IV leaves open
-----------------------------------

- **Which nodes take the higher fanout.** Section IV.A names GG7:0 in CM3 and GG15:0 in CM4 at 32
  bits. The Sklansky prefix of the 4-bit groups puts the higher fanout on exactly those two:
  (7:0) feeds the level-4 merges (11:0) and (15:0), and (15:0) the four level-5 merges. A tree
  with generate fanout 1 everywhere else cannot give all eight group carries in five levels
  without copying nodes: the group (19:16) must reach four carries that (15:0) does not contain.
  The Sklansky prefix adds no copies, and its carry-merge gate saving comes within a point of
  section VI's (table below). The price is a generate fanout of 2 on (19:16) at level 2 and on
  (23:16) at level 3.
- **Placement.** Every gate sits in the top bit of its group, the bit-sliced rule of the
  netlist form. A placement that moved (15:0) up the datapath would shorten its wires, but the
  paper gives no placement.
- **The rails.** We build the rails of section IV.C as above. The rail-0 carry of the block's
  second bit computes the same function as the tree's level-1 merge of that bit. We keep it as a
  separate gate, since section IV.B builds the side path apart from the critical tree.
- **The first block.** The adder has no carry-in, so block 0 builds rail 0 only and its sums drive
  ``s[0..3]`` without a mux. co comes from the tree's top merge in bit W-1.

Reading and simulation
----------------------

``parse`` reads the generator's Verilog line by line: comments, the module line, ``input``,
``output`` and ``wire`` declarations, one instance a line with named connections, constants
1'b0 and 1'b1, and ``endmodule``. It fails with a ``VerilogError`` (a ``ValueError``) naming
the line or net for a line it cannot read, an unknown cell, a pin the cell lacks, an unconnected
pin, an undeclared net, a net with two drivers or a net read with none. The cells' pins and
functions come from the cell table.

``simulate`` orders the instances by their drivers (a combinational loop is an error naming the
instances on it) and evaluates each cell from a truth table built from its Liberty function, on
numpy arrays over all vectors at once. ``random_check`` draws 1,000 operand pairs with seed 14
and ``exhaustive_check`` takes all 2^16 pairs of an 8-bit netlist. Each returns the number of
vectors, the number of mismatches against Python's a + b and the first mismatch.

Structure recount
-----------------

The recount reads only the parsed netlist and the instance names.

- **Carry-merge gates.** ``gm`` and ``pm`` instances per level, apart and in total.
- **Fanout.** Per level, for the nets of ``gn`` and ``gm`` (generate) and of ``pn`` and ``pm``
  (propagate): the largest and the distribution. "Fanout" counts every input pin on the net,
  "merge fanout" only the pins of ``gm`` and ``pm`` gates, the figure the paper's "generate and
  propagate fanouts" compare with.
- **Stages.** The longest chain of gates from an input bit to a bit of ``s`` or to ``co``,
  counting every gate, inverters and buffers included.
- **Wire span.** A net spans from the lowest to the highest BIT among its driver's and loads'
  instances, ``a[i]`` and ``b[i]`` sitting in bit i. We give the longest span, the total over all
  nets, and the total over the nets that feed a carry merge ("carry-merge wire span").
- **Cells.** The count of each cell.

``recount.table(W, build)`` reads ``build/adders/W/kogge_stone.v`` and ``sparse_tree.v``, writes
``build/adders/W/structure.csv`` (columns width, design, figure, value, detail) and returns its
rows, with the sparse tree's savings against Kogge-Stone as three more rows. A missing or
unreadable netlist fails the table.

Results at 32 bits
------------------

The recount is structural and has no corner or netlist view. The paper's figures are for
comparison only and are no pass mark.

.. list-table:: Recount at 32 bits (egcarry.adders.recount.table on the netlists of egcarry.adders.netlist, width 32) beside the sparse-tree paper
   :header-rows: 1

   * - figure
     - Kogge-Stone
     - paper, section III
     - sparse tree
     - paper, section IV.A
   * - stages, input to sum or co
     - 7 (pn, 5 merges, xor2)
     - 7
     - 7 (pn, 4 merges, buf_8, mux2)
     - 7, as Kogge-Stone (PG, CM1-CM5, mux)
   * - largest generate merge fanout
     - 2 (3 on bit 0's G#)
     - 2
     - 1; 2 on (7:0), (19:16), (23:16); 4 on (15:0)
     - 1; higher on GG7:0 and GG15:0
   * - largest propagate merge fanout
     - 3
     - 3
     - 2
     - 2
   * - largest fanout of any net
     - 5 (gn_0_0)
     - not given
     - 6 (gm_7_3, gm_15_4)
     - not given
   * - longest wire span (bits)
     - 16
     - 16
     - 16 (gm_15_4 to gm_31_5, which makes only co); 12 without it
     - 12
   * - carry-merge gates (gm + pm)
     - 227 (129 + 98)
     - not given
     - 63 (36 + 27)
     - not given
   * - carry-merge gate saving
     - -
     - -
     - 72.2 %
     - 73 % (section VI)
   * - carry-merge wire span (bits)
     - 940
     - -
     - 129, a saving of 86.3 %
     - 80 % less wiring complexity
   * - total wire span (bits)
     - 955
     - -
     - 179, a saving of 81.3 %
     - -
   * - side-path gates (cs)
     - 0
     - -
     - 82
     - -
   * - cells
     - 372
     - -
     - 307 (1 buf_8, 28 mux2)
     - -

Carry merges per level at 32 bits, generate / propagate:

.. list-table:: gm / pm per level (same run as above)
   :header-rows: 1

   * - design
     - level 1
     - level 2
     - level 3
     - level 4
     - level 5
   * - Kogge-Stone
     - 31 / 30
     - 30 / 28
     - 28 / 24
     - 24 / 16
     - 16 / 0
   * - sparse tree
     - 16 / 15
     - 8 / 7
     - 4 / 3
     - 4 / 2
     - 4 / 0

- Our ports include co. The net of (15:0) reaches the merge in bit 31 that makes co, 16 bits
  away. Without that load it spans 12 bits, the paper's figure, and no other net spans more
  than 8.
- Kogge-Stone's bit 0 generate feeds merges at levels 1, 3 and 5 directly and levels 2 and 4
  through its inverter, so its merge fanout is 3 where the paper gives 2.
- The paper's wiring figure is a "wiring complexity" without a definition. We give two sums of
  spans beside it.

Other widths
------------

Stages, input to sum or co: Kogge-Stone 5, 6, 7 and 8 at 8, 16, 32 and 64 bits; sparse tree 5,
6, 7 and 9. At 64 bits the sparse tree's (31:0) feeds eight level-6 merges and four muxes, so
two buf_8s take part of its load and the path through them gains a stage. Carry-merge gates:
Kogge-Stone 27, 83, 227 and 579; sparse tree 11, 27, 63 and 143.

Timing
------

``egcarry adders`` times both designs at every declared corner unless ``--without-timing`` is
given. CI times the 32-bit designs at the four CI corners.

- **Wires** (``egcarry/adders/wires.py``, slides "Wiring Load" and "Modeling interconnect cap."
  of "Speed and Power Trade-offs: Applied to Adder Design"). One cell row a bit, the bit pitch the
  core site's row height (3.78 um). A net spanning k bits is k pitches of Metal2, the trunk, plus
  one cell width of Metal3 at the driver, the stub. R and C per um come from the tech LEF at
  minimum width (both layers 0.515 ohm/um, Metal2 0.0930 fF/um, Metal3 0.0920 fF/um). The trunk
  is one pi segment under 4 bits and four from 4 bits, and the stub is a pi of its own. Each sink
  taps the trunk node nearest its bit. ``build/adders/W/DESIGN.spef`` carries it, with the taps
  as 0 ohm resistors.
- **OpenSTA** (``tcl/adders_sta.tcl``, ``egcarry/adders/sta.py``). The corner's per-cell
  libraries, the netlist and the SPEF, every input at sg13g2_inv_1's FO4 slews from its char
  record, every output loaded by four sg13g2_inv_1 A pins (the larger of the written rise and
  fall capacitance). Any warning fails the corner. The walker records the arrival and each
  output pin's slew as OpenSTA gives them, disables the edges that the ties disable (design
  review, finding 37), takes the largest arrival over every output and both edges, and writes
  each stage with the ``when`` of every arc whose delay matches its step and that arc's slew from
  ``report_dcalc``. It writes the SDF and reads it back. The worst corner is taken over the
  declared list, and a corner without a result or with a cell left out fails by name.
- **Path deck** (``egcarry/adders/reference.py`` with the one-edge deck of ``egcarry/paths.py``,
  template ``edge_path.sp``). Every on-path cell from the view's netlist in the state of the arc
  OpenSTA took, every off-path cell on an on-path net with its other inputs non-controlling and
  its output into a capacitor of its STA load, the SPEF's RC of every on-path net, the driver
  shape of the corner's configuration at OpenSTA's input slew and the output load. Each stage is
  driven by its own simulated edge. Where several states match a stage, each combination gets its
  deck and the slowest is kept. OpenSTA's arrival must lie within 10 % of the deck's delay, or
  the command fails after writing ``build/adders/W/reference.csv``.
- **LE estimate.** D = sum of tau_e (g h + p), g and p from ``build/effort/CORNER.csv`` for the
  stage's input, state and output edge, tau of that edge, and h = (C on-path + C off-path + C wire)
  / C in with the written pin capacitances. A stage without its effort row leaves the estimate
  empty and says so in ``build/adders/W/estimate.csv``. It is a finding and never a gate.

``tests/test_adders_wires.py`` holds one net's R and C to a hand calculation on a made-up LEF whose
layers differ, and reads a two-net SPEF in OpenSTA with its total capacitance asserted.
``tests/test_adders_sta.py`` holds a tied NOR2 stage on a made-up library to a hand calculation.
``tests/test_adders_reference.py`` holds the builder's deck of three stages of the 8-bit
Kogge-Stone to a second deck written apart in ``tests/cases/adders_deck/`` within 0.5 %, and
``tests/faults/deck_drops_off_path_cells.patch`` must miss that second deck.

Results at 32 bits
~~~~~~~~~~~~~~~~~~

Both designs had seven stages on their slowest path at every corner. The figures below are the CI
run of 03adeba, extracted view. slow_0.6_-55 rests on an extrapolation of the models.

.. list-table:: OpenSTA against the path deck, and the LE estimate against the deck (CI run of 03adeba)
   :header-rows: 1

   * - design
     - corner
     - OpenSTA
     - path
     - path deck
     - STA off the deck
     - worst stage
     - LE off the deck
   * - Kogge-Stone
     - typ_nom_25
     - 1.0376 ns
     - b[0] rise to s[24] rise
     - 1017.4 ps
     - +2.0 %
     - +14.9 %, gm_23_5 o21ai A2
     - +7.2 %
   * - Kogge-Stone
     - slow_nom_125
     - 1.6525 ns
     - b[0] rise to s[24] rise
     - 1601.6 ps
     - +3.2 %
     - +16.2 %, gm_23_5 o21ai A2
     - +8.1 %
   * - Kogge-Stone
     - fast_nom_-40
     - 0.6734 ns
     - a[0] rise to s[24] rise
     - 670.2 ps
     - +0.5 %
     - +12.1 %, gm_23_5 o21ai A2
     - +6.7 %
   * - Kogge-Stone
     - slow_0.6_-55
     - 24.3032 ns
     - a[2] rise to s[31] rise
     - 23245.4 ps
     - +4.6 %
     - +9.6 %, gm_30_5 o21ai A2
     - +20.9 %
   * - sparse tree
     - typ_nom_25
     - 1.4215 ns
     - a[1] rise to s[31] fall
     - 1465.6 ps
     - -3.0 %
     - -14.7 %, gm_15_4 a21oi A2
     - +6.9 %
   * - sparse tree
     - slow_nom_125
     - 2.2566 ns
     - a[1] rise to s[31] fall
     - 2304.2 ps
     - -2.1 %
     - -12.6 %, gm_15_4 a21oi A2
     - +7.2 %
   * - sparse tree
     - fast_nom_-40
     - 0.9341 ns
     - a[1] rise to s[31] fall
     - 973.8 ps
     - -4.1 %
     - -14.0 %, gm_15_4 a21oi A2
     - +6.5 %
   * - sparse tree
     - slow_0.6_-55
     - 32.1393 ns
     - a[1] rise to s[31] fall
     - 33183.7 ps
     - -3.1 %
     - +10.5 %, gm_3_2 a21oi A2
     - +5.9 %

- The worst corner is slow_0.6_-55 for both designs.
- Our sparse tree is slower than our Kogge-Stone at every corner. At typ_nom_25 its path deck
  takes 1465.6 ps against 1017.4 ps, 44 % more. Its tree carries drive the select pins of the
  side path's mux2s as well as the next merges, so gm_3_2, gm_7_3 and gm_15_4 see 21.7 to 29.4 fF
  (h of 8.4 to 11.3), and our cells come in one size. The paper sizes its gates, and we do not.
- The tied NOR2 stages on these paths are entered on A1, so the slew bias of design review
  finding 14 does not arise there. The largest is pm_2_1 of Kogge-Stone at slow_0.6_-55, whose pin
  slew before the disable was 0.52 % over its arc's.
- The LE estimate lies 5.9 to 8.1 % over the deck at the shipped corners. At slow_0.6_-55 it is
  20.9 % over for Kogge-Stone, whose path there starts at a[2] into a tied NOR2.

.. =============================================================================
.. doc/design_review.rst : review findings and what covers them
.. =============================================================================

=============
Design review
=============

1. Design
=========

Before the library's first cell was drawn, a design review of its plan raised
eight findings (R1 to R8), and a second reading of the plan added two cases
about the switch-box tile. A second round of the review, after the latch, the
MUX4 and the routed tile were built, raised five more (R9 to R13). Each one
changed the design. This document ties every finding to its fix and to the
test or run that must show the fix holds.

A finding is in one of three states. It is covered when its test or run is
part of the present build and runs in CI. It is partly covered when some of its
fix is tested now and the rest waits for a later part. It is open when the part
that covers it is not built yet, and the issue that builds it is named. A state
says what exists, not what a run returned. The outcome of every covered test is
printed by each CI run and is not recorded here.

The present build holds the height study (``tarn/template.py`` with
``tests/test_template.py``, and ``make study`` with ``tarn/height.py``), the
PCells with ``EulerPair``, the Euler placement (``tarn/euler.py``) and the
column search of the MUX4 (``tarn/floorplan.py``), the
hit-point count (``tarn/access.py``), the cells ``tl_inv_1``, ``tl_tap_1``,
``tl_cfglat_1``, ``tl_mux4_1`` and ``tl_fill_1`` with their LEF, Verilog and
Liberty, the characteriser (``tarn/characterise``), the retention, tap and
filler benches, the switch-box tile with its generator, testbench, platform
and flow (``block/``), and ``signoff run signoff/tarn.toml`` in CI with the
drc, abutment, lvs, pex, lef, original, routed, logic, liberty, arcs, spec,
rebuilt and faults checks.

2. Findings
===========

The findings, their fixes and their coverage are listed in the next table. Rule
names refer to the SG13G2 Layout Rules, sections 5.1 (NWell), 5.8 (GatPoly),
5.14 (Cont) and 5.16 (Metal1).

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 18 17

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - State
   * - R1
     - A transmission gate, clocked inverter or tri-state column has separate
       gate nets on its N and P devices. Its poly is cut in the N to P gap,
       and two stacked gate contacts widen the gap from 0.62 um to 0.92 um.
       At five tracks with a 0.30 um rail no Metal1 track is left for the
       internal nets of the MUX4 and the latch, and Metal3 is kept out of
       cells.
     - high
     - The height study computes the common-gate gap and the split-gate gap
       with stacked and with side-by-side gate contacts, and draws the MUX4
       and the latch at five and at six tracks. The height is the one that
       gives the smaller MUX4 area with two hit-points on every signal pin.
       Five tracks (2.10 um) won, because the cells carry their select and
       clock nets in poly and keep the gap's two Metal1 tracks for the nets
       between the columns, so the finding's premise (no Metal1 track left)
       did not make five tracks unroutable.
     - ``tests/test_template.py`` for the split-gate gap. The MUX4 and latch
       drawn at five and six tracks, with both areas in
       ``doc/template.rst``.
     - Covered by this build. ``make study`` in CI builds the MUX4, the
       latch and the tap at both heights, signs each height off with drc,
       abutment, lvs and lef, counts the hit-points, and fails unless the
       smaller MUX4 is at the template's height. The areas are in
       ``doc/template.rst``, section 10.
   * - R2
     - With a 0.16 um rail the Metal1 stack puts the N Activ 0.26 um from the
       shared edge. The gate end cap (Gat.c, 0.18 um) then stops 0.08 um
       short of the edge, and the poly of the flipped row is 0.16 um away,
       under Gat.b (0.18 um).
     - medium
     - The rail-side term is the larger of the Metal1 stack and
       Gat.c + Gat.b/2 (0.27 um) from the shared edge to the Activ.
     - ``tests/test_template.py`` for the rail-side term. The abutment check
       of ``signoff run signoff/tarn.toml`` for every pair of row cells in
       every flip.
     - Covered by this build for ``tl_inv_1`` and ``tl_tap_1``. Every later
       row cell joins the abutment check when it is listed.
   * - R3
     - A run of the MUX4 alone with 7 x 7 tables at tt and ss and 2 ps steps
       took about 1,520 core-seconds. The whole library was estimated at
       8,000 to 12,000 core-seconds, which would push CI well past its
       60 minutes.
     - high
     - The time step follows the expected output transition, each arc's side
       state is searched at one grid point, constraints use the kit's 4 x 4
       grid with bisection seeded from the neighbouring point, and two
       corners must fit in 2,400 core-seconds. The characteriser prints the
       core-seconds it spent.
     - Core-seconds printed for each cell and corner in CI, written with
       their run in ``doc/characterisation.rst``. A miss stands in
       ``signoff/pending`` with the measured figure.
     - Covered. ``make liberty`` in CI prints the core-seconds of each cell
       and corner, and ``tarn/characterise/budget.py`` fails it when the
       estimate for the first-release library passes 2,400. The figures are
       in ``doc/characterisation.rst``, section 5, with their run.
   * - R4
     - signoff copies ``build/`` with the clean GDS, so a fault patched into
       a cell's Python source still passes LVS. With ``make`` as the build,
       ``signoff extract`` refuses the changed layout, and a failed build
       counts as no catch. Full rebuilds would also repeat the
       characterisation once for each fault.
     - high
     - Every fault builds with ``make gds``, which remakes the layouts and
       nothing else.
     - The four fault entries, each caught in ``signoff run``. A test that
       ``make gds`` leaves the LEF and Liberty files untouched.
     - Covered by this build. The four faults (MUX4 selects swapped in the
       layout, and in schematic and layout; latch feedback cut in the
       layout, and in schematic and layout) build with ``make gds`` and are
       ``[[fault]]`` entries of ``signoff run signoff/tarn.toml``.
       ``tests/test_build.py`` runs ``make gds`` in a copy of the project and
       compares the committed LEF, Liberty and Verilog files before and
       after.
   * - R5
     - Every configuration bit is random at power-up. Two ``tl_ebufn_1`` on
       one long line can fight, and a line with no driver floats into its
       reader. A run with the kit's tri-state buffers drew 121 to 366 uA in a
       fight and 13 to 32 uA in a reader on a floating line.
     - high
     - The tile has a CFG_DONE input. While it is low, each long line is
       held low by its designated driver and every other driver is off,
       through ``tl_mux2_1`` gates on the enables and the data. After it
       rises, each line has exactly one enabled driver (section 3). The
       supply current of one long line with its drivers, gating and reader
       is held to 5 uA from every start state of the bits.
     - Power-up bench with the locked row ``tile_powerup`` at tt and ss.
       Bitstream generator tests with two enabled drivers and with none.
     - Open. The tile has no long line yet, because the gating and the bench
       need ``tl_mux2_1`` and ``tl_ebufn_1``, which no open issue builds
       yet. As far as the cells exist, ``block/bitstream.py`` refuses two
       paths onto one outgoing track (``tests/test_bitstream.py``) and
       writes every frame, so no select is left at its power-up value.
   * - R6
     - ORFS synthesis runs a Yosys check that stops on a net with two
       tri-state drivers. The tile then has no routed database, and the
       routed check fails.
     - high
     - The tile generator writes a mapped netlist, which ORFS reads through
       SYNTH_NETLIST_FILES, so Yosys synthesis does not run. At least one
       long line has two or more ``tl_ebufn_1`` drivers.
     - The tile flow in CI and the routed check of ``signoff run``.
     - Partly covered. ``make tile`` in CI reads the mapped netlist of
       ``make tile-netlist`` (``block/switchbox.py``) through
       SYNTH_NETLIST_FILES, and the routed check of ``signoff run`` judges
       its 6_final.odb and 6_final.gds. The line with two drivers needs
       ``tl_ebufn_1``, which no open issue builds yet.
   * - R7
     - signoff's arcs check does not simulate three-state disable arcs. A
       characteriser that wrote the 1 to Z delay into cell_rise (0 to Z in
       Liberty) would pass CI. With a purely capacitive load, Z never crosses
       50 %.
     - medium
     - The disable delay is measured to a stated change of Z against a
       resistive pull to the opposite rail, with cell_rise as 0 to Z and
       cell_fall as 1 to Z. The datasheet states that signoff does not
       simulate these arcs.
     - A product test that compares one grid point of a disable arc with a
       second ngspice deck.
     - Open. The characteriser (``tarn/characterise``) writes no
       three-state arc yet, and the only three-state cell, ``tl_ebufn_1``, is
       built by no open issue yet (``release1:test:disable-arc``).
       ``doc/characterisation.rst`` states that signoff does not simulate
       these arcs.
   * - R8
     - The retention row at 10 MHz on D with a 1 ns step took about 570 s
       of simulation for each millisecond held on an 18-device latch. The
       row and its fault run would take about 38 minutes on two cores.
     - medium
     - D toggles at 1 MHz, the maximum step is 10 ns, a stored 1 and a
       stored 0 are held in one run for each corner, and the figure is the
       worse of the two.
     - Retention bench with the locked row ``cfglat_retention``, its time
       printed in CI. The feedback-cut fault caught by that row.
     - Covered by this build. ``benches/cfglat_retention.sp`` runs in CI
       with the row at tt and ss, and the fault ``latch-feedback-both`` is
       caught by that row at both corners. The deck uses Gear integration,
       because the floating store node of the faulty latch stopped the
       trapezoidal run at tt with a time step too small.
   * - R9
     - A long line leaves the tile, but one driver a line was checked over
       one tile's bitstream. With two tiles joined on LONG[0], a route driven
       from the first tile leaves the second without a driver, so the second
       bitstream is refused, or its designated driver holds the line at 0
       and fights the first tile's driver whenever the data is 1.
     - high
     - Each tile states for every LONG bit whether it holds the line's
       designated driver. A tile's bitstream enables at most one driver of a
       line, a check over the joined tiles requires exactly one in all, and
       only the designated tile drives the line low while CFG_DONE is low.
     - Two tiles joined on LONG, with one driver in all accepted and none or
       two refused.
     - Open. The tile has no long line yet. Issue 16 builds ``tl_mux2_1``,
       ``tl_ebufn_1``, the long lines, the CFG_DONE gating and the power-up
       bench, and with them the check over joined tiles.
   * - R10
     - The fault "designated driver gated off while CFG_DONE is low" must
       fail the power-up bench, but the bench was a deck with its own copy of
       the gating, and the fault's build (``make gds``) never runs the tile
       generator. A slip in the generator passes both bench rows and the
       fault is not caught.
     - high
     - The tile generator writes the bench's line circuit from the tile's
       netlist, and the fault's build writes that deck again. The Verilog
       testbench holds CFG_DONE low with every latch at X and requires every
       LONG bit at 0.
     - The fault entry, caught by the power-up bench. The testbench phase
       with CFG_DONE low.
     - Open. Neither the bench nor the gating exists yet. Issue 16 builds
       them with the fault entry and the testbench phase.
   * - R11
     - With ``tl_buf_1`` in the library, ORFS's port buffering puts a buffer
       after every input and before every output. The worst hop then passes
       three cells, the path sum that ``make tile-sta`` checks it against
       refuses it and ``make check`` fails, and the kit's tile, whose ports stay unbuffered, would
       be compared against a hop with two more buffers.
     - medium
     - The tile's ports stay unbuffered. ``tl_buf_1`` enters through timing
       repair and the clock tree, and the generator gives it a role (fan-out
       of CLK, LOAD and CFG_DONE), because the routed check needs every row
       cell placed.
     - ``make tile-sta`` in CI. The routed check with every row cell placed.
     - Open. ``make tile-sta`` runs in ``make check`` on the present tile,
       whose flow has no timing repair, port buffers or clock tree
       (``release1:tile:no-repair``). Issue 15 builds ``tl_buf_1``, the tie
       cells, timing repair and the clock tree.
   * - R12
     - The antenna diode would be placed only by antenna repair, on a net
       that breaks the ratio. The smallest gate load (0.156 um2 on a latch's
       GATE) allows 31 um2 of metal at the kit's ratio of 200, and the
       longest route in the 44.8 um tile is about 18 um2, so no diode is
       placed and the routed check fails for a row cell that the tile does
       not use.
     - medium
     - The generator places the diode on every input port of the tile,
       whose outside route it cannot know. The flow's antenna repair is shown
       on a test case with a long route.
     - The routed check with the diode placed. The repair test case.
     - Open. The tile flow skips antenna repair and the LEF views carry no
       antenna areas (``release1:tile:antenna-repair``,
       ``release1:lef:antenna``). Issue 17 builds the antenna diode and the
       flow's antenna repair.
   * - R13
     - The CI budget counted every stage at two cores, while the tile flow,
       pytest and most of signoff run on one. Counted at one core, the
       planned stages come to about 57 minutes on two cores, and the fast
       corner and a run-to-run spread of 10 % take it past 60.
     - high
     - The budget is kept in wall minutes on two cores, with serial stages
       at one core. The tile flow runs beside the characterisation, and the
       fast corner lands only with a measured line that keeps a two-core run
       under 60 minutes.
     - A two-core CI run with its minutes written down. The budget test of
       the characteriser.
     - Partly covered. The characteriser prints its core-seconds, and
       ``tarn/characterise/budget.py`` fails ``make liberty`` when the
       first-release estimate passes 2,400 (``tests/test_budget.py``).
       ``make tile`` prints the flow's core-seconds and ``tarn/flowtime.py``
       fails it past 400. ``.ci/run`` prints the wall seconds of its stages,
       and ``make check`` runs its stages one after another. One run of
       ``.ci/run`` held to two cores (``taskset -c 0,1``) on a clean clone
       of commit 27ba3dd, with an empty HOME, took 358 s of wall time and
       was green, with characterisation 129 s on two workers and pytest
       56 s. CI does not repeat the two-core run, and each issue that adds
       a cell or corner must measure it again.

3. Switch-box cases
===================

Two further cases were found by reading the plan, without simulation. Both
hold for the plan as it stood, so the design adopts the rules below. The tile
is not built yet, so neither case has been simulated, and each is tracked by a
pending row until the tile's benches and generator exist. The rules are
written into the tile's description in ``doc/switchbox.rst``. The cases are
listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 32 18 12

   * - No.
     - Failing case
     - Rule adopted
     - Pending row
     - State
   * - S1
     - The generator refused only a bitstream with two enabled drivers on a
       line. A long line left unused by a design has all its enable bits off,
       so the bitstream is accepted. The line is held low while CFG_DONE is
       low and floats once it rises, for as long as the configuration holds,
       drawing static current in every reader. The power-up row runs with
       CFG_DONE low and the testbench checks configured paths only, so
       neither would show it.
     - The bitstream generator refuses any bitstream in which a long line's
       count of enabled drivers is not exactly one. On an unused line it
       enables the designated driver and gives it a defined data source.
     - ``release1:case:unused-line-floats``
     - Not built yet
   * - S2
     - The power-up row measures supply current only. If the designated
       driver's gating held TE_B high instead of low (an easy slip with an
       active-low enable), every driver would be off with its data low. Each
       off output stage leaks to VSS through one NMOS against two PMOS in
       series to VDD, so the simulated line settles near VSS, the reader
       draws leakage only, and the row passes in every bit state while
       nothing drives the line. Coupling on silicon can lift such a line to
       mid-supply.
     - The same power-up deck also starts the line at VDD for every start
       state of the bits, and fails unless the line falls below 10 % of VDD
       within 100 ns at tt and ss.
     - ``release1:case:powerup-floating-line``
     - Not built yet

Both cases are built by the issue "Switch-box tile placed and routed by
OpenROAD, signed off by the routed check", once ``tl_mux2_1`` and
``tl_ebufn_1`` exist.

4. Figures not measured yet
===========================

The fixes above set budgets and limits that no run of this project has
measured yet. They are listed in the next table, and each figure is to be
written with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Planned value or limit
     - Measured
   * - Characterisation of the library at tt and ss (R3)
     - at most 2,400 core-seconds
     - 797 core-seconds measured for the five cells built, and an estimate
       of 1,674 for the first release, in ``make views`` on commit 821674b
       (``doc/characterisation.rst``, section 5)
   * - Retention bench with its fault (R8)
     - about 5 minutes on two cores
     - 104 s of wall time, 197 core-seconds, for both corners in
       ``signoff sim signoff/tarn.toml retention`` on the five-track latch.
       In ``make check`` on an 8-core machine, at the move to five tracks,
       the spec check took 110 s with both corners and the faults check
       205 s for all five faults, the latch's two among them.
   * - Power-up supply current of one long line (R5)
     - at most 5 uA at tt and ss
     - not measured yet
   * - Long line started at VDD, time to fall below 10 % of VDD (S2)
     - at most 100 ns at tt and ss
     - not measured yet
   * - ``.ci/run`` on two cores (R13)
     - at most 60 minutes of wall time
     - 358 s, one run held to two cores at commit 27ba3dd
   * - Tile through ORFS (R6)
     - at most 400 core-seconds
     - 18.9 core-seconds in ``make tile`` on the generator's tile at commit
       3903640, as
       ``doc/switchbox.rst`` gives with its run. ``tarn/flowtime.py``
       fails ``make tile`` past 400.

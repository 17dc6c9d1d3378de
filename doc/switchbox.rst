.. =============================================================================
.. doc/switchbox.rst : requirements of the switch-box tile
.. =============================================================================

================
Switch-box tile
================

1. Design
=========

The switch-box tile shows that the library's cells place and route in a real
block. It is not built yet. It will be built by the issue "Switch-box tile
placed and routed by OpenROAD, signed off by the routed check", and its
CFG_DONE gating needs ``tl_mux2_1`` and ``tl_ebufn_1``, which no open issue
builds yet. This description holds the rules that the tile must meet.

``block/switchbox.py`` writes the tile as a mapped structural Verilog netlist.
Each side has four tracks. Every outgoing track is driven by a ``tl_mux4_1``
from tracks of the other sides, and its selects are held by ``tl_cfglat_1``
bits. The bits are loaded from a scan chain of ``tl_cfgff_1`` by a load
strobe, or through frame data and frame strobe ports until ``tl_cfgff_1``
exists. Long lines are driven through ``tl_ebufn_1``, and at least one long
line has two or more of them. ``tl_mux2_1``, ``tl_buf_1``, ``tl_inv_1``, the
tie cells, ``tl_tap_1`` and ``tl_fill_1`` serve in their ordinary roles, and
every row cell of the library is placed in the tile. The same generator can
emit the tile from ``sg13g2_stdcell`` cells, so that area, wire length and hop
delay are compared with the kit's at block level.

2. Ports
========

The tile's ports are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Port
     - Direction
     - Function
   * - N_IN, E_IN, S_IN, W_IN [3:0]
     - input
     - incoming tracks of each side
   * - N_OUT, E_OUT, S_OUT, W_OUT [3:0]
     - output
     - outgoing tracks, each from a ``tl_mux4_1``
   * - LONG
     - inout
     - long lines, one bit for each, driven through ``tl_ebufn_1``
   * - CFG_DONE
     - input
     - low from power-up until the bitstream is loaded
   * - FRAME_DATA, FRAME_STROBE
     - input
     - writes the configuration bits until ``tl_cfgff_1`` exists
   * - SCAN_IN, SCAN_EN, CLK, LOAD
     - input
     - scan chain of ``tl_cfgff_1`` and the load strobe into the latches
   * - SCAN_OUT
     - output
     - end of the scan chain
   * - VDD, VSS
     - supply
     - Metal1 rails joined by the power grid

3. Long lines and CFG_DONE
==========================

Every configuration bit is random at power-up, so the drivers of each long line
are gated by CFG_DONE through ``tl_mux2_1`` cells on their TE_B and A inputs.
One driver of each line is its designated driver. The driver states are shown
in the next table.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - CFG_DONE
     - Designated driver
     - Every other driver
   * - low
     - TE_B low (on) and A low, so the line is held low
     - TE_B high (off)
   * - high
     - TE_B and A from the configuration bits
     - TE_B and A from the configuration bits

Note that TE_B is active low. A designated driver gated with TE_B high leaves
the line undriven while CFG_DONE is low, and only the floating-line test of
section 5 shows it.

4. Bitstream generator
======================

After CFG_DONE rises, exactly one driver of each long line must be enabled.
The bitstream generator counts the enabled drivers of every long line and
refuses any bitstream in which a count is not exactly one, naming the line and
its count. A line that the user's design leaves unused would otherwise have no
enabled driver and float for as long as the configuration holds. On such a
line the generator enables the designated driver and gives it a defined data
source.

Its tests must include a bitstream with two enabled drivers on one line and a
bitstream with none, each refused with a clear message, and a design with an
unused line, whose bitstream enables the designated driver. A Verilog
testbench loads fixed bitstreams and checks every configured path. Until the
generator holds the rule, the case stands in ``signoff/pending`` as
``release1:case:unused-line-floats``.

5. Power-up bench
=================

The power-up bench is an ngspice deck in ``benches/`` of one long line with its
``tl_ebufn_1`` drivers, their CFG_DONE gating and a reader, run on the
extracted netlists with CFG_DONE low from every start state of the
configuration bits. It prints ``supply_ua``, the supply current, as the figure
``powerup.supply_ua``. The same deck also starts the line at VDD for every
start state and fails unless the line falls below 10 % of VDD (0.12 V at tt,
0.108 V at ss) within 100 ns. The supply current alone can pass with the line
undriven, because the leakage of the off drivers settles it near VSS in
simulation. The limits are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 26 12 32

   * - Test
     - Limit
     - Corners
     - Row
   * - Supply current, every start state
     - at most 5 uA
     - tt, ss
     - ``tile_powerup``, locked
   * - Line started at VDD, every start state
     - below 10 % of VDD within 100 ns
     - tt, ss
     - ``release1:case:powerup-floating-line``, pending

6. Flow
=======

The tile goes through OpenROAD-flow-scripts (ORFS) with a platform of the
project's own. ``make platform`` assembles it in ``build/platform/``. The
kit's ORFS platform files under ``$FLOW_HOME/platforms/ihp-sg13g2`` are
linked where they lie, the scripts of ``block/platform/`` and the library's
LEF and typical Liberty are linked beside them, and the cells' layouts are
merged into one GDS. ``make tile`` then runs ORFS on ``block/config.mk``. The
mapped netlist is read through SYNTH_NETLIST_FILES. ORFS works in
``build/block/orfs/``, and its final views are copied to ``build/block/``,
where signoff's routed check reads ``6_final.odb`` and ``6_final.gds`` and
runs the kit's DRC and LVS on the routed tile. The flow
runs on one thread with a fixed router seed, and ``make tile`` fails when it
spends more than 400 core-seconds. Until the generator exists, ``make tile``
reads a small mapped netlist, ``tests/cases/tile_stand_in.v``. The flow needs
``tl_fill_1`` in the library and stops in ``make platform`` without it.

The files of the platform are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - File
     - Made by
     - Contents
   * - ``config.mk``
     - ``block/platform``
     - PLACE_SITE TarnSite, FILL_CELLS ``tl_fill_1``, no kit cell, no
       buffering or repair step
   * - ``library.mk``
     - ``tarn/platform.py``
     - cells, tap cell, tap distance and rail width
   * - ``pdn.tcl``
     - ``block/platform``
     - Metal1 follow-pins of the rail width, Metal4 straps over the tap
       columns, Metal5 straps with the supply pins
   * - ``tapcell.tcl``, ``tap_columns.tcl``
     - ``block/platform``
     - ``tl_tap_1`` as end cap and in columns
   * - ``make_tracks.tcl``
     - ``block/platform``
     - Metal1 to Metal5 tracks every 0.48 um in x from the site column
       centres and every 0.42 um in y from the row origin
   * - ``fastroute.tcl``
     - ``block/platform``
     - routing on Metal2 to Metal5
   * - ``no_buffers.tcl``
     - ``block/platform``
     - stubs of the repair helpers and of the clock tree
   * - ``sg13g2.lyt``
     - ``tarn/platform.py``
     - the kit's KLayout technology with its layer map named by full path
   * - ``gds/tarn_lattice.gds``
     - ``tarn/gdsmerge.py``
     - every cell, with a subcell renamed wherever two files share its name
   * - ``lef/sg13g2_tech.lef``, ``sg13g2.lyp``, ``sg13g2.map``,
       ``setRC.tcl``, ``rcx_patterns.rules``, ``drc/``
     - the kit, linked
     - technology LEF, layers, parasitics and DRC decks

The taps stand in columns. A column is two ``tl_tap_1`` wide in every row,
and the columns repeat from the left end of the rows at twice the tap
distance. The tap distance is LU.a or LU.b, whichever is smaller, less one tap
width, on the site grid (18.72 um, SG13G2 Layout Rules, section 7.2.2). A
``tl_tap_1`` also ends every row on the right. No point of a row is then more
than 19.2 um from a tap's centre. The VDD strap on Metal4 runs over the first
tap of each column and the VSS strap over the second, so the via stacks from
the rails land where no cell has Metal2.

The flow met the traps in the next table. The first six were found by a flow
probe of the plan.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Trap
     - Handling
   * - ORFS synthesis runs a Yosys check that stops on a net with two
       tri-state drivers.
     - The generator writes a mapped netlist, so Yosys only copies it.
   * - The stock platform sets PLACE_SITE to CoreSite unconditionally and
       points its tie, buffer and fill settings at kit cells.
     - The tile uses its own platform through PLATFORM_DIR, with the
       library's site and FILL_CELLS set to ``tl_fill_1`` alone.
   * - A Metal1 rail narrower than a Via1 cut with its enclosure gets no vias
       from the power grid (PDN-0110).
     - The follow-pins are the template's 0.30 um rails, which hold a
       0.29 um Via1 landing (V1.a plus twice V1.c1, SG13G2 Layout Rules,
       section 5.19).
   * - KLayout merges subcells of the same name when it reads several GDS
       files, without a warning.
     - The library GDS is one file, and ``tarn/gdsmerge.py`` renames every
       subcell whose name another file uses.
   * - Without buffers in the library, floorplan and placement stop on
       RSZ-0022, and CTS stops on RSZ-0110 even with a virtual clock.
     - Until ``tl_buf_1`` exists, GPL_TIMING_DRIVEN is 0, ports are not
       buffered, incremental and CTS repair are skipped, and
       ``no_buffers.tcl`` stubs the repair helpers and the clock tree. The
       stub stops the flow if a clock drives pins.
   * - A cell at a row end breaks NW.c without an end cap.
     - ``tl_tap_1`` is also the end cap.
   * - Taps staggered from row to row, as ``tapcell -distance`` places them,
       leave a cell's Metal2 beside the via stacks under the Metal4 straps.
       The cells' Metal2 comes to 0.27 um from the rail's centre line and the
       stack's Metal2 to 0.145 um, so the stand-in tile broke M2.b (0.21 um)
       23 times.
     - The taps stand in columns under the straps, as described above.
   * - ``place_endcaps -endcap`` also fills the top and bottom rows with end
       caps.
     - The end caps are placed with ``-left_edge`` and ``-right_edge``.
   * - ORFS looks for the layer map only in its own ``platforms/PLATFORM``
       folder, and the kit's ``.lyt`` names it without a path, so a platform
       elsewhere would stream the DEF without the map.
     - ``tarn/platform.py`` writes the ``.lyt`` with the map's full path.
   * - The routed check requires every row cell of the library in the tile.
     - The generator places every row cell, and the tile grows with the
       library.

7. Status
=========

The tile, its generator, its testbench and its power-up bench are not built
yet. Its open items stand in ``signoff/pending`` under ``release1:``,
including the two pending rows of sections 4 and 5.

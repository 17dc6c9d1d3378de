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

The tile goes through OpenROAD-flow-scripts with a platform of the project's
own, assembled at build time in ``build/platform/`` from the kit's ORFS
platform files where they lie and the files in ``block/platform/``. The
mapped netlist is read through SYNTH_NETLIST_FILES. signoff's routed check
reads ``build/block/6_final.odb`` and ``6_final.gds`` and runs the kit's DRC
and LVS on the routed tile. The flow must fit in 400 core-seconds.

A flow probe of the plan met the traps in the next table, and the tile flow
must handle each of them.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Trap
     - Handling
   * - ORFS synthesis runs a Yosys check that stops on a net with two
       tri-state drivers.
     - The generator writes a mapped netlist, so Yosys synthesis does not
       run.
   * - The stock platform sets PLACE_SITE to CoreSite unconditionally and
       points its tie, buffer and fill settings at kit cells.
     - The tile uses its own platform through PLATFORM_DIR, with the
       library's site and FILL_CELLS set to ``tl_fill_1`` alone.
   * - A Metal1 rail narrower than a Via1 cut with its enclosure gets no vias
       from the power grid (PDN-0110).
     - The template's 0.30 um rail holds a 0.29 um Via1 landing (V1.a plus
       twice V1.c1, SG13G2 Layout Rules, section 5.19), or the follow-pins
       are drawn wider than the cells' rails.
   * - KLayout merges subcells of the same name when it reads several GDS
       files, without a warning.
     - The library GDS is one file whose subcells have unique names.
   * - Without buffers in the library, floorplan and placement stop on
       RSZ-0022 and CTS on RSZ-0110.
     - Until ``tl_buf_1`` exists, GPL_TIMING_DRIVEN is 0 and the repair
       steps are stubbed.
   * - A cell at a row end breaks NW.c without an end cap.
     - ``tl_tap_1`` is also the end cap. ``tapcell -distance d`` places a
       tap every 2d in a row, so d is half the tap pitch that keeps LU.a
       and LU.b (SG13G2 Layout Rules, section 7.2.2).
   * - The routed check requires every row cell of the library in the tile.
     - The generator places every row cell, and the tile grows with the
       library.

7. Status
=========

The tile, its generator, its testbench and its power-up bench are not built
yet. Its open items stand in ``signoff/pending`` under ``release1:``,
including the two pending rows of sections 4 and 5.

.. =============================================================================
.. doc/switchbox.rst : switch-box tile, bitstream, testbench, timing and area
.. =============================================================================

================
Switch-box tile
================

1. Design
=========

The switch-box tile shows that the library's cells place and route in a real
block. ``block/switchbox.py`` writes it as a mapped structural Verilog netlist
from a tile description (``block/switchbox.toml``), which gives the number of
tracks on each of the four sides N, E, S and W. Each side has four incoming
and four outgoing tracks. Every outgoing track is driven by a ``tl_mux4_1``
whose four inputs are incoming tracks of the other three sides, and its two
selects are held by ``tl_cfglat_1`` bits. The bits are written through the
frame data and frame strobe ports, so a bitstream is a sequence of frames.
``tl_inv_1`` buffers each frame strobe, and ``tl_tap_1`` and ``tl_fill_1`` are
placed by the flow. The generator reads the cell list of
``signoff/tarn.toml`` and stops on any row cell of class CORE that has no
role in the tile, because the routed check needs every row cell placed, so
the tile grows with the library.

The tile of four tracks a side holds the instances in the next table.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Cell
     - Count
     - Role
   * - ``tl_mux4_1``
     - 16
     - one for each outgoing track
   * - ``tl_cfglat_1``
     - 32
     - S0 and S1 of each MUX4
   * - ``tl_inv_1``
     - 8
     - two in series on each frame strobe

The long lines, their ``tl_ebufn_1`` drivers, the CFG_DONE gating of
section 3, the scan chain of ``tl_cfgff_1`` and the tie cells come once those
cells exist. Until then the tile has no long line and no CFG_DONE input.

A description with a side missing, a track count that is zero, negative or
not a whole number, sides of different counts or an unknown side is refused
with a message that names the side. ``block/switchbox.py --cells stdcell``
writes the same tile from ``sg13g2_mux4_1``, ``sg13g2_dlhq_1`` and
``sg13g2_inv_1``, whose pins are read from the kit's Verilog models under
``$PDK_ROOT``, so that area, wire length and hop delay can be compared with
the kit's at block level.

1.1 Connection pattern
----------------------

The pattern is disjoint, with one added input. Track t of each side reaches
track t of the other three sides, and the fourth input takes the opposite
side's next track, so that a signal going straight across can change track.
Each incoming track feeds four MUX4 inputs and none is left unused. The
inputs of the MUX4 that drives outgoing track t of a side are given in the
next table, with T tracks a side and the sides in the clockwise order N, E,
S, W.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Input
     - S1 S0
     - Incoming track
   * - A0
     - 0 0
     - opposite side, track t
   * - A1
     - 0 1
     - the side that follows clockwise, track t
   * - A2
     - 1 0
     - the side that precedes clockwise, track t
   * - A3
     - 1 1
     - opposite side, track (t + 1) mod T

For example, N_OUT[0] takes S_IN[0], E_IN[0], W_IN[0] and S_IN[1]. With one
track a side, A3 repeats A0.

1.2 Configuration bits
----------------------

The latches form a grid of 2T rows and four columns. The latch of row r and
column c has D = FRAME_DATA[r] and GATE from FRAME_STROBE[c] through two
``tl_inv_1``. Column c holds the selects of side c (N 0, E 1, S 2, W 3), and
rows 2t and 2t + 1 hold S0 and S1 of track t. One frame is therefore one
side's selects. The inverters bound the slew on the GATE pins of the
column's eight latches (19 fF of pin capacitance at tt), which the latch's
setup time needs (``release1:cfglat:slow-gate``).

A frame is written by setting FRAME_DATA and then pulsing FRAME_STROBE[c]
high. The latches are transparent while the strobe is high and hold once it
falls. FRAME_DATA must be held past the fall of the strobe by the delay of
the two inverters. The testbench's timing is given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Step
     - Time
   * - FRAME_DATA set before the strobe rises
     - 2 ns
   * - FRAME_STROBE[c] high
     - 4 ns
   * - FRAME_DATA held after the strobe falls
     - 2 ns

2. Ports
========

The tile's ports are listed in the next table, for T tracks a side.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - Port
     - Direction
     - Function
   * - N_IN, E_IN, S_IN, W_IN [T-1:0]
     - input
     - incoming tracks of each side
   * - N_OUT, E_OUT, S_OUT, W_OUT [T-1:0]
     - output
     - outgoing tracks, each from a ``tl_mux4_1``
   * - FRAME_DATA [2T-1:0]
     - input
     - one row of configuration bits
   * - FRAME_STROBE [3:0]
     - input
     - writes one column of configuration bits while high
   * - VDD, VSS
     - supply
     - Metal1 rails joined by the power grid

The ports that the planned cells add are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - Port
     - Direction
     - Function
   * - LONG
     - inout
     - long lines, one bit for each, driven through ``tl_ebufn_1``
   * - CFG_DONE
     - input
     - low from power-up until the bitstream is loaded
   * - SCAN_IN, SCAN_EN, CLK, LOAD
     - input
     - scan chain of ``tl_cfgff_1`` and the load strobe into the latches,
       in place of the frame ports
   * - SCAN_OUT
     - output
     - end of the scan chain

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

``block/bitstream.py`` writes the bitstream for a stated set of paths. A path
file holds one path a line, written ``N_IN[0] -> E_OUT[0]``, and ``#`` starts
a comment. The generator writes every frame, so no bit is left at its
power-up value, and an outgoing track without a path takes A0. One incoming
track may drive several outgoing tracks. The generator refuses a path that
the pattern of section 1.1 cannot make, two paths onto one outgoing track, a
track past the tile's count and a garbled line, each with a message that
names the line and the tracks.

The bitstream file lists the frames in writing order as ``frame C DATA``,
with FRAME_DATA most significant bit first, and then the configured paths as
``path IN OUT`` for the testbench, where a track's line number is its side
number times T plus its track. The frames for N_IN[0] to E_OUT[0] are shown
in the next table. E_OUT[0] takes N_IN[0] on A2, so S1 of track 0 (row 1 of
column 1) is set.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Frame
     - FRAME_DATA
   * - 0 (N)
     - 00000000
   * - 1 (E)
     - 00000010
   * - 2 (S)
     - 00000000
   * - 3 (W)
     - 00000000

Once long lines exist, exactly one driver of each long line must be enabled
after CFG_DONE rises. The bitstream generator must then count the enabled
drivers of every long line and refuse any bitstream in which a count is not
exactly one, naming the line and its count. A line that the user's design
leaves unused would otherwise have no enabled driver and float for as long
as the configuration holds. On such a line the generator must enable the
designated driver and give it a defined data source.

Its tests must then include a bitstream with two enabled drivers on one line
and a bitstream with none, each refused with a clear message, and a design
with an unused line, whose bitstream enables the designated driver. Until the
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
spends more than 400 core-seconds. It reads the generator's netlist,
``build/block/switchbox.v``, which ``make tile-netlist`` writes first. The
small mapped netlist ``tests/cases/tile_stand_in.v`` serves the platform's
tests. The flow needs ``tl_fill_1`` in the library and stops in ``make
platform`` without it.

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

7. Testbench
============

``block/switchbox_tb.v`` is an Icarus Verilog 13 testbench (``-g2012``) on
the cells' Verilog models. It loads each bitstream of a fixed set through the
frame ports, one after the other without a reset, so that every select bit
is written both ways. After each load it drives 32 random vectors on every
incoming track from a fixed seed, checks every configured path on each, and
fails on any outgoing track that is not 0 or 1. It then toggles the input of
each path and reports the rise and fall delay to its output. The set, in
writing order, is listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Path file
     - Paths
     - Content
   * - ``straight``
     - 16
     - every outgoing track from A0
   * - ``shifted``
     - 16
     - every outgoing track from A3
   * - ``following``
     - 16
     - every outgoing track from A1
   * - ``preceding``
     - 16
     - every outgoing track from A2
   * - ``mixed``
     - 8
     - two inputs fanned out to two tracks each, and four single hops

The first four sets make every connection of the pattern. The testbench runs
with ``make tile-sim``, which writes both netlists (``make tile-netlist``)
and runs the three cases in the next table. A run that cannot compile, prints
a line that is not one of the testbench's records, runs fewer bitstreams than
given, or reports an error fails.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Run
     - Netlist and models
   * - ``tarn``
     - library tile on ``verilog/``, zero delay
   * - ``tarn_specify``
     - library tile on ``verilog/`` with ``-gspecify``. Every path delay
       equals the ``tl_mux4_1`` model's arc from its A pin to X (0.407 to
       0.417 ns rising, 0.313 to 0.318 ns falling at tt).
   * - ``stdcell``
     - kit tile on the kit's Verilog models, zero delay. Their specify
       delays are all zero, so no ``-gspecify`` run is made.

Icarus Verilog ignores ``$setuphold`` and ``$width``, so a frame written
against the latch's setup or hold is not flagged
(``release1:verilog:timing-checks``). The tests in
``tests/test_tile_bench.py`` run the testbench, and a deliberately wrong
bitstream (``tests/cases/switchbox/wrong.bits``) must fail it. The fault
``bitstream_selects_swapped`` swaps S0 and S1 in the bitstream writer and is
caught by the same tests.

8. Timing and area
==================

8.1 Hop delay
-------------

A hop is the path from an incoming track's port through one ``tl_mux4_1``
to an outgoing track's port. ``make tile-sta`` runs OpenSTA
(``block/sta.tcl``, driven by ``block/timing.py``) on the routed tile's
``6_final.v`` and ``6_final.spef``, with the Liberty of one corner loaded at
a time. The clock is virtual and the port delays are zero, so an output's
arrival is the hop delay between the 50 % points. Every hop of the tile is
reported, which is 64 connections on each output edge. The conditions are
given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Input transition on every port
     - 0.0966 ns, the second point of the Liberty's slew index
   * - Load on every output port
     - the largest data-pin capacitance of ``tl_mux4_1`` at the corner
       (10.07 fF at tt, 10.14 fF at ss)
   * - Parasitics
     - ``6_final.spef`` of the flow, coupling taken to ground

The run fails when the SPEF leaves a driver unannotated or partly annotated,
when no path runs from a ``*_IN`` port to a ``*_OUT`` port, when either
output edge has no hop, and when a record of OpenSTA cannot be read. The
flow's SPEF annotates all 84 nets of the tile. Each run also adds up its
worst hop in the way of a hand calculation, and fails when OpenSTA differs
from that sum by more than 2 %. The sum is the Elmore delay of the two wires
from the SPEF, with the pin capacitances from the Liberty, plus the MUX4's
``cell_rise`` or ``cell_fall`` interpolated at the stated slew and the output
net's whole capacitance. The Elmore delay is an upper bound of a wire's 50 %
delay, and the wires add less than 2 ps in the library's tile, where the sum
and OpenSTA differ by 0.07 %. The MUX4's rise and fall delays lie within
5 % of each other at the tile's slew, so the tolerance is kept below that
to avoid passing a swapped edge. The tests in ``tests/test_tile_sta.py``
compare the same sum, worked out term by term, with OpenSTA on a one-MUX4
case (``tests/cases/sta/hop.spef``) whose wires have an Elmore delay of
14 ps, at a slew of 0.03 ns, where the two edges differ by about 10 % and
the sum agrees with OpenSTA within 0.5 %.

The worst hops of the tile, from ``make tile-sta``, are given in the next
table.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 32 20

   * - Corner
     - Rise (ns)
     - Fall (ns)
     - Worst path
     - Hand sum (ns)
   * - tt, 1.20 V, 25 C
     - 0.272
     - 0.262
     - S_IN[1] to N_OUT[0] through A3 of ``mux_N0``, rising
     - 0.273
   * - ss, 1.08 V, 125 C
     - 0.440
     - 0.417
     - S_IN[1] to N_OUT[0] through A3 of ``mux_N0``, rising
     - 0.441

The worst falling hop at both corners is S_IN[1] to W_OUT[1] through A2 of
``mux_W1``. The MUX4's output inverter is drawn at the drive of
``sg13g2_mux4_1`` (N 0.90 um and P 1.47 um as three fingers), so the hop is
mostly the delay of the transmission-gate tree and the first buffer stage.

8.2 Area
--------

``make tile-sta`` also reads the areas from ``6_final.odb`` through OpenROAD
(``block/area.py``). The cell area counts the instances of LEF class CORE,
and the utilisation counts them together with the taps against the core.
The areas of the tile are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Size
     - Area (um\ :sup:`2`)
   * - Die
     - 45.67 x 45.67 um
     - 2086.2
   * - Core (19 rows of 85 sites)
     - 40.80 x 39.90 um
     - 1627.9
   * - Cells (16 MUX4, 32 latches, 8 inverters)
     -
     - 774.1
   * - Taps (95 ``tl_tap_1``, five a row)
     -
     - 191.5
   * - Fill (657 ``tl_fill_1``)
     -
     - 662.3
   * - Utilisation, cells and taps
     -
     - 59.3 %

The rows are 40.80 um long, which leaves room for a second tap column at
37.44 um besides the left one and the right end cap, so every row holds five
taps. At 39.84 um, before the MUX4 gained its output fingers, a row held
three.

The cell area equals the sum of the cells' Liberty areas.
``tests/test_tile_sta.py`` checks this on a copy of the run's records, and
checks the areas of a small placed case against its LEF sizes.

8.3 Comparison with the kit's tile
----------------------------------

``make tile-kit`` takes ``build/block/switchbox_stdcell.v`` through ORFS with
the stock ihp-sg13g2 platform in ``build/block/kit/``
(``block/kit/config.mk``), then measures it as above with the kit's Liberty
and the same slew and load. The configuration keeps the tile's utilisation,
density, seed and single thread, leaves the ports unbuffered so that a hop
is the same three nets and one MUX4 in both tiles, and takes the 0.48 um by
0.42 um tracks and the layer adjustment of the tile's own platform. The
stock margin of 17.5 um is kept because the platform's TopMetal ring needs
it, so the kit's die is mostly margin and the core is the fair comparison.
The stock repair steps run and add no cell. The kit's tile ends detailed
routing with no violation, but signoff's routed check is not run on it.

The two tiles are compared in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tarn-lattice
     - sg13g2_stdcell
     - Ratio
   * - Die (um\ :sup:`2`)
     - 2086.2
     - 9096.4
     - 0.23
   * - Core (um\ :sup:`2`)
     - 1627.9
     - 3402.0
     - 0.48
   * - Cells (um\ :sup:`2`)
     - 774.1
     - 1640.2
     - 0.47
   * - Cells and taps (um\ :sup:`2`)
     - 965.6
     - 1640.2
     - 0.59
   * - Utilisation
     - 59.3 %
     - 48.2 %
     -
   * - Worst hop at tt (ns)
     - 0.272 (rise)
     - 0.282 (fall)
     - 0.96
   * - Worst hop at ss (ns)
     - 0.440 (rise)
     - 0.431 (fall)
     - 1.02
   * - Flow (core-seconds)
     - 18.9
     - 45.4
     -

The kit's worst hops are S_IN[2] to W_OUT[2] through A2 of ``mux_W2`` at tt
and E_IN[3] to W_OUT[2] through A3 of the same MUX4 at ss, both falling. Its
rising hops are 0.257 ns at tt and 0.393 ns at ss. The library's tile meets
the kit tile's worst hop at tt (0.272 against 0.282 ns) and is 2 % slower at
ss (0.440 against 0.431 ns). The library's rising hop stays the slower edge,
against the kit's falling one. ``make tile-kit`` took
170 and 185 core-seconds in two earlier runs and 45.4 in the run of this
table, and it is not part of ``make check``. Detailed routing took 15.7 s in
the kit's tile against 2.7 s in the library's, in the runs of this table.

8.4 Runs
--------

The figures of this section were made by the commands in the next table, on
the netlists of ``block/switchbox.toml`` and the committed Liberty files. The
library's tile was run at commit 3903640, the first with the resized MUX4.
The kit's tile was run again with ``make tile-kit`` at commit de624c1 and
gave the hop delays and areas of its first run at commit fa4cc72, with its
hand sums within 0.4 % of OpenSTA.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Figures
   * - ``make gds lef verilog extract`` then ``make tile``
     - routed tile in ``build/block``, 18.9 core-seconds
   * - ``make tile-sta``
     - hop delays and areas of sections 8.1 and 8.2, in
       ``build/block/sta/tarn_hops.txt`` and ``tarn_area.txt``
   * - ``make tile-kit``
     - kit's tile in ``build/block/kit``, its figures in
       ``build/block/sta/kit_hops.txt`` and ``kit_area.txt``

9. Status
=========

The generator, the bitstream writer and the testbench are built. The long
lines, CFG_DONE and the power-up bench need ``tl_ebufn_1`` and ``tl_mux2_1``,
and the scan chain needs ``tl_cfgff_1``. Open items stand in
``signoff/pending`` under ``release1:``, including the two pending rows of
sections 4 and 5.

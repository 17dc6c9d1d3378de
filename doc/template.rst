.. =============================================================================
.. doc/template.rst : row template and height study of the library
.. =============================================================================

============
Row template
============

1. Design
=========

Every tarn-lattice cell sits in one row template. The row is five Metal1 tracks
high, 2.10 um at the kit's Metal1 pitch of 0.42 um, and a site is one Metal2
pitch (0.48 um) wide. The VSS and VDD rails are 0.30 um of Metal1 centred on
the bottom and top edges, and each is shared with the flipped row beyond it.
The N devices sit above the VSS rail and the P devices below the VDD rail.
NWell and pSD run from the NWell edge to the top edge, so that the wells of
two flipped rows merge over the VDD rail. DigiBnd covers every cell (SG13G2
Layout Rules, section 8.1), which sets the Activ enclosure of Cont to 0.05 um
instead of 0.07 um.

The numbers are derived from the SG13G2 Layout Rules, Rev. 0.4, by the height
study in ``tarn/template.py`` and are fixed once in its ``TEMPLATE``. Every
PCell and cell reads them from there, so a change of the track count rebuilds
the whole library. Every rule value is read from the kit under ``$PDK_ROOT``,
from the technology file of the kit's KLayout DRC deck
(``sg13g2_tech_default.json``), which holds the values that the deck signs
off with. Mn.c1 is not in that file and is read from the kit's PCell
technology file (``sg13g2_tech.json``). ``tarn/sg13g2_rules.toml`` keeps only
what the kit's files lack: each rule's name, section and description for the
citations, and its key in the kit's file (Cnt.c is ``Cnt_c``, and inside
DigiBnd ``Cnt_c_digibnd``). The drawing grid, the layer numbers and the
routing pitches are read from the kit in the same way, from the same JSON
file, the KLayout layer table and the technology LEF.

2. Method
=========

The height is counted in horizontal Metal1 tracks, as in the near-threshold
library paper (Hesham, Nassar, Mostafa), section 2.1. The paper takes its
minimum-height equation from an earlier paper of the same authors, so the
study derives its own stack from the SG13G2 rules.

The stack crosses one column of transistors. It runs from the VSS edge to the
inner edge of the narrowest contacted N Activ (the rail-side term), crosses
the N to P gap, and runs from the VDD edge to the narrowest contacted P Activ
(the same term, mirrored). The track count N is the smallest number of 0.42 um
tracks that holds the stack. What is left over is slack for Metal1 wiring
inside the cell, and each free Metal1 track is counted as M1.a + M1.b = 0.34
um of slack (SG13G2 Layout Rules, section 5.16). A slack of 0.30 um therefore
leaves no free track.

3. Rail-side term
=================

The rail-side term is the larger of two stacks, both measured from the shared
edge to the inner edge of a contacted Activ.

The Metal1 stack is half the rail width, the Metal1 space from the rail to the
pad over the first Cont (M1.b), the Metal1 end cap over that Cont (M1.c1), the
Cont (Cnt.a) and the Activ enclosure of the Cont (Cnt.c). Above a rail width
of 0.30 um the space is M1.e (0.22 um) instead of M1.b (SG13G2 Layout Rules,
section 5.16). The rail runs the length of the row, so its parallel run with
the next Metal1 is taken as longer than 1.0 um.

The gate stack keeps the gate end caps of two flipped rows apart. A gate ends
Gat.c beyond its Activ and the mirrored gate of the next row does the same, so
the Activ must sit Gat.c + Gat.b/2 = 0.27 um from the shared edge (SG13G2
Layout Rules, section 5.8). A contacted Activ of Cnt.a + 2 Cnt.c follows it.

The outer Activ edge is rounded up to the 0.005 um grid. With the 0.30 um rail
the Metal1 stack sets the term (0.59 um inside DigiBnd). With a 0.16 um rail
the gate stack sets it (0.53 um against 0.52 um inside DigiBnd).

4. N to P gap
=============

A common-gate column, as in an inverter or a NAND, carries one gate net across
the gap and contacts it there. Its gap is the largest of three terms. NW.c +
NW.d places the NWell edge between the N and the P Activ (SG13G2 Layout Rules,
section 5.1). pSD.i + pSD.j places the pSD edge between the P and the N gate
(SG13G2 Layout Rules, section 5.10). 2 Cnt.e + Cnt.a holds the gate Cont with
its space to both Activ bands (SG13G2 Layout Rules, section 5.14). The NWell
term sets the gap at 0.62 um. The study also checks the poly pad of that Cont
(Cnt.a + 2 Cnt.d with Gat.d to each Activ), which gives the same 0.44 um as
the Cont term.

A split-gate column, as in a transmission gate or a clocked or tri-state
inverter, has different gate nets on its N and P devices. Its poly is cut in
the gap and needs two gate contacts. Stacked one above the other they need
Gat.d + (Cnt.a + 2 Cnt.d) + Gat.b + (Cnt.a + 2 Cnt.d) + Gat.d = 0.92 um. Gat.d
+ Cnt.d equals Cnt.e in SG13G2, and the study takes the larger of the two in
case either moves.

Placed side by side, the two contacts keep the 0.62 um gap of the common-gate
column, and the gate pitch widens instead. Each gate's stub runs up to its own
pad, past the other gate's pad, so each poly pad sits (Cnt.a + 2 Cnt.d)/2 +
Gat.b + Gat.a/2 from the gate line and keeps Gat.b from the other stub.
Between two such columns the shared source or drain node crosses the gap on a
Metal1 strap of M1.a, and the Metal1 pad over each gate Cont (Cnt.a + 2 M1.c1
wide, as the PCells draw it) keeps M1.b from that strap. The terms of the
pitch are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Term
     - Rules
     - Value (um)
   * - Gate line to contact centre
     - (Cnt.a + 2 Cnt.d)/2 + Gat.b + Gat.a/2
     - 0.395
   * - Half the gate Metal1 pad
     - Cnt.a/2 + M1.c1
     - 0.13
   * - Pad to strap
     - M1.b
     - 0.18
   * - Half the strap
     - M1.a/2
     - 0.08
   * - Gate pitch
     - twice the sum of the above
     - 1.57
   * - Poly pad to poly pad of the next column
     - 2 x 0.395 + (Cnt.a + 2 Cnt.d) + Gat.b
     - 1.27
   * - Contacted gate pitch, for comparison
     - Gat.a + 2 Cnt.f + Cnt.a
     - 0.51

The same figures as printed by the study command are shown below.

::

    Contact offset  (Cnt.a + 2 Cnt.d) / 2 + Gat.b + Gat.a / 2 = 0.15 + 0.18 + 0.065 = 0.395 um
    Gate pitch      2 x (offset + Cnt.a/2 + M1.c1 + M1.b + M1.a/2)
                    2 x (0.395 + 0.13 + 0.18 + 0.08) = 1.57 um
    Pad to pad      2 x offset + (Cnt.a + 2 Cnt.d) + Gat.b = 1.27 um
    Contacted       Gat.a + 2 Cnt.f + Cnt.a = 0.13 + 0.11 + 0.11 + 0.16 = 0.51 um

5. Study
========

The study covers rails of 0.16, 0.20 and 0.30 um, outside DigiBnd (Cnt.c 0.07
um) and inside it (Cnt.c 0.05 um), for each column kind. It is printed by the
command below, run in the repository root.

.. code-block:: console

   $ $PYTHON_EXE -m tarn.template

The printed table follows, with every length in um. N is the smallest track
count, Free the number of free Metal1 tracks at N, "N, 1 free" the smallest
track count that leaves one free Metal1 track, and Via1 tells whether the rail
takes the power grid's Via1 landing of section 7.

::

    Rail  Cnt.c  Column               Rail term  Gap   Stack  N  Height  Free  N, 1 free  Via1
    0.16  0.07   common gate          0.57       0.62  1.76   5  2.10    1     5          no
    0.16  0.07   split, stacked       0.57       0.92  2.06   5  2.10    0     6          no
    0.16  0.07   split, side by side  0.57       0.62  1.76   5  2.10    1     5          no
    0.16  0.05   common gate          0.53       0.62  1.68   4  1.68    0     5          no
    0.16  0.05   split, stacked       0.53       0.92  1.98   5  2.10    0     6          no
    0.16  0.05   split, side by side  0.53       0.62  1.68   4  1.68    0     5          no
    0.20  0.07   common gate          0.57       0.62  1.76   5  2.10    1     5          no
    0.20  0.07   split, stacked       0.57       0.92  2.06   5  2.10    0     6          no
    0.20  0.07   split, side by side  0.57       0.62  1.76   5  2.10    1     5          no
    0.20  0.05   common gate          0.54       0.62  1.70   5  2.10    1     5          no
    0.20  0.05   split, stacked       0.54       0.92  2.00   5  2.10    0     6          no
    0.20  0.05   split, side by side  0.54       0.62  1.70   5  2.10    1     5          no
    0.30  0.07   common gate          0.61       0.62  1.84   5  2.10    0     6          yes
    0.30  0.07   split, stacked       0.61       0.92  2.14   6  2.52    1     6          yes
    0.30  0.07   split, side by side  0.61       0.62  1.84   5  2.10    0     6          yes
    0.30  0.05   common gate          0.59       0.62  1.80   5  2.10    0     6          yes
    0.30  0.05   split, stacked       0.59       0.92  2.10   5  2.10    0     6          yes
    0.30  0.05   split, side by side  0.59       0.62  1.80   5  2.10    0     6          yes

The table gives three results. First, with the 0.30 um rail inside DigiBnd the
common-gate column needs 1.80 um and the split-gate column with stacked
contacts 2.10 um. Both fit five tracks, but neither leaves a free Metal1 track
there, and six tracks leave two and one. The stacked gap counts poly and Activ
rules only. At five tracks the Metal1 over a stacked gate contact comes
0.147 um from the source and drain pads, under M1.b, so the EulerPair PCell
refuses stacked contacts there and the five-track cells use one contact a
split column or side-by-side contacts. Second, the 0.16 um rail reaches four
tracks for the common-gate column, with no free track and no Via1 landing.
Third, only the 0.30 um rail takes the Via1 landing, and a rail of 0.16 or
0.20 um would need follow-pins in the tile wider than the cells' rails.

6. Worked stack
===============

The stack of the 0.30 um rail inside DigiBnd with a common-gate column is
worked out below as printed by the study command.

::

    Metal1 side   rail/2 + M1.b + M1.c1 + Cnt.a + Cnt.c
                  0.15 + 0.18 + 0.05 + 0.16 + 0.05 = 0.59 um
    Gate side     Gat.c + Gat.b/2 + Cnt.a + 2 Cnt.c
                  0.18 + 0.09 + 0.16 + 0.05 + 0.05 = 0.53 um
    Rail term     larger of the two, Activ edge on the 0.005 um grid = 0.59 um
    Gap           larger of NW.c + NW.d, pSD.i + pSD.j, 2 Cnt.e + Cnt.a
                  0.31 + 0.31, 0.30 + 0.30, 2 x 0.14 + 0.16 = 0.62, 0.60, 0.44, so 0.62 um
    Stack         0.59 + 0.62 + 0.59 = 1.80 um
    Tracks        1.80 / 0.42 rounded up = 5, 2.10 um, 0 free Metal1 tracks

On each side the rail-side term is 0.15 + 0.18 + 0.05 + 0.16 + 0.05 = 0.59 um,
that is half the rail, M1.b, M1.c1, Cnt.a and Cnt.c. The gate stack is 0.53 um
and does not bind. The gap is 0.62 um from NW.c + NW.d, so the stack is 0.59 +
0.62 + 0.59 = 1.80 um. Five tracks (2.10 um) hold it with 0.30 um of slack,
which is less than one free Metal1 track.

The split-gate column with stacked contacts on the same rail is worked out in
the same way below. It fills five tracks exactly.

::

    Metal1 side   rail/2 + M1.b + M1.c1 + Cnt.a + Cnt.c
                  0.15 + 0.18 + 0.05 + 0.16 + 0.05 = 0.59 um
    Gate side     Gat.c + Gat.b/2 + Cnt.a + 2 Cnt.c
                  0.18 + 0.09 + 0.16 + 0.05 + 0.05 = 0.53 um
    Rail term     larger of the two, Activ edge on the 0.005 um grid = 0.59 um
    Gap           Gat.d + (Cnt.a + 2 Cnt.d) + Gat.b + (Cnt.a + 2 Cnt.d) + Gat.d
                  0.07 + 0.30 + 0.18 + 0.30 + 0.07 = 0.92 um
    Stack         0.59 + 0.92 + 0.59 = 2.10 um
    Tracks        2.10 / 0.42 rounded up = 5, 2.10 um, 0 free Metal1 tracks

7. Rail width
=============

The rail is 0.30 um wide, the widest Metal1 line that still keeps M1.b to its
neighbours (M1.e applies above 0.30 um, SG13G2 Layout Rules, section 5.16). A
0.31 um rail would raise each rail-side term from 0.59 um to 0.635 um, and the
split-gate column with stacked contacts from 2.10 um to 2.19 um.

The rail must also take the power grid's Via1. Where a Metal2 or Metal4 strap
crosses the row, the grid drops a Via1 cut of V1.a = 0.19 um onto the rail.
The kit's technology LEF prefers 0.05 um of enclosure on every side of Via1
(PREFERENCLOSURE), so the landing is V1.a + 2 V1.c1 = 0.29 um (SG13G2 Layout
Rules, section 5.19). ``fix_template()`` refuses a narrower rail.

The electromigration and IR estimate takes one row between two power straps at
pitch P. The straps feed the rail from both ends, the cells load it evenly
with a current j per um of row, and a rail on a shared edge feeds the row and
its mirror. The largest rail current flows beside a strap, where the rail
carries half of what the two rows draw over one pitch, that is j P. The
largest drop is at mid-span and is (R / w) x 2 j x P\ :sup:`2` / 8, where R is
the Metal1 sheet resistance and w the rail width. The inputs are given in the
next table.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Input
     - Value
     - Source
   * - Strap pitch P
     - 100 um
     - stated here, the tile's straps must be at most this far apart
   * - Row current j
     - 2 uA per um of row
     - stated here, 2.4 uW per um of row at 1.20 V, about 1.14 uW per um2
       over a 2.10 um row
   * - Metal1 sheet resistance R
     - 0.135 ohm per square
     - kit technology LEF of sg13g2_stdcell, RESISTANCE RPERSQ. The kit's
       typical ITF gives 0.110, and the larger is used.
   * - Metal1 DC current limit
     - 1 mA per um of width
     - kit technology LEF of sg13g2_stdcell, DCCURRENTDENSITY AVERAGE
   * - Drop allowed on one rail
     - 1 % of 1.20 V
     - stated here

The kit values are read from the kit's files where they lie, and the estimate
is ``rail_estimate()``, whose inputs are named arguments. Its printed result
follows.

::

    Input                     Value
    Strap pitch               100 um
    Row current               2 uA per um of row
    Rows fed by one rail      2
    Metal1 sheet resistance   0.135 ohm/sq (LEF RESISTANCE RPERSQ), typical 0.11 ohm/sq (ITF RPSQ)
    Metal1 DC current limit   1 mA per um of width (LEF DCCURRENTDENSITY AVERAGE)
    Drop allowed on one rail  1 % of 1.20 V

    Rail  Current mA  Limit mA  EM    Drop mV  Limit mV  IR    Via1 landing  Via1
    0.16  0.200       0.160     fail  4.22     12.0      pass  0.29          fail
    0.20  0.200       0.200     pass  3.38     12.0      pass  0.29          fail
    0.30  0.200       0.300     pass  2.25     12.0      pass  0.29          pass

    Widest strap pitch for the 0.30 um rail: 150 um by EM, 231 um by IR drop

The 0.30 um rail carries 0.20 mA against a limit of 0.30 mA and drops 2.25 mV
against 12 mV. At this row current it holds up to a strap pitch of 150 um by
electromigration and 231 um by drop, so the tile's power grid must keep its
straps within 150 um. At the same inputs the 0.20 um rail sits exactly at its
current limit and the 0.16 um rail fails it. The kit's LEF gives no
temperature for its DC limit, and the Via1 current at a strap is not estimated
here.

8. Fixed template
=================

The fixed numbers are listed in the next table. Heights are in um from the VSS
edge, the bottom of the cell. The N and P Activ widths are shared in the ratio
1 to 1.5 (``P_TO_N``), as in ``sg13g2_inv_1``, and rounded to 0.01 um.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Field
     - Value
     - Derivation
   * - ``tracks``
     - 5
     - chosen by the height study, section 10
   * - ``height``
     - 2.10
     - 5 x 0.42
   * - ``site_width``
     - 0.48
     - one Metal2 pitch
   * - ``rail_layer``, ``rail_width``
     - Metal1, 0.30
     - section 7
   * - ``nact_bottom``
     - 0.33
     - rail/2 + M1.b + M1.c1 - Cnt.c
   * - ``nact_top``
     - 0.66
     - N Activ of 0.33
   * - ``nwell_edge``
     - 0.97
     - nact_top + NW.d
   * - ``pact_bottom``
     - 1.28
     - nwell_edge + NW.c
   * - ``pact_top``
     - 1.77
     - height - 0.33, P Activ of 0.49
   * - ``psd_bottom``
     - 0.97
     - midway between nact_top + pSD.j and pact_bottom - pSD.i
   * - ``psd_top``
     - 2.10
     - top edge
   * - ``gate_contact_y``
     - 0.97
     - midway between nact_top and pact_bottom
   * - ``activ_inset``
     - 0.105
     - Act.b/2, rounded up to the grid
   * - ``poly_inset``
     - 0.09
     - Gat.b/2
   * - ``metal1_inset``
     - 0.09
     - M1.b/2
   * - ``metal2_inset``
     - 0.105
     - Mn.b/2, rounded up to the grid
   * - ``pin_width``
     - 0.20
     - Mn.a
   * - ``pin_length``
     - 0.72
     - larger of 0.42 + Vn.a + 2 Vn.c1 (0.71) and Mn.d / Mn.a (0.72)
   * - ``free_tracks``
     - 0
     - common-gate column, 0.30 um of slack
   * - ``split_free_tracks``
     - 0
     - split-gate column with stacked contacts, no slack
   * - ``split_nact_top``
     - 0.59
     - split-gate N Activ of 0.26
   * - ``split_pact_bottom``
     - 1.51
     - split_nact_top + 0.92, split-gate P Activ of 0.26

The widest devices of each column kind follow from these numbers. A
common-gate column takes an N device of 0.33 um and a P device of 0.49 um, and
a wider device is drawn as parallel fingers. A split-gate column with stacked
contacts takes 0.26 um in both rows, so the cells cut split gates in the gap
with one contact each or with side-by-side contacts instead. At six tracks,
the study's other height, the same numbers give 0.50 um and 0.74 um, and
0.38 um and 0.56 um.

9. Implants at the edges and the tap
=====================================

The pSD band runs from ``psd_bottom`` to the top edge of every cell and joins
the band of the flipped row over the VDD rail. It cannot stop short of the
edge, because the P Activ ends at 1.77 um and pSD.i needs the pSD to reach
0.30 um beyond the PFET gate, that is 2.07 um, and the 0.06 um left to the
band of the flipped row would break pSD.b (SG13G2 Layout Rules, section
5.10). No Activ lies under the rails, since the cells carry no ties.

The tap ``tl_tap_1`` is two sites (0.96 um) wide, which is 2.4 % of a row at
a 40 um tap pitch. Its NWell tie is N+ Activ and must keep pSD.d1 from every
pSD, so it sits in a notch of the pSD band. The band of the neighbours is
carried into the tap as two strips of pSD.a (0.31 um) at its sides, so that
a neighbour's P+ Activ keeps pSD.c, and a tap at the end of a row keeps a
strip of legal width. A bar of pSD.a along the top edge closes the notch, so
that a flipped tap one site along leaves no pSD neck narrower than pSD.a
across the shared edge, and the tie keeps pSD.d1 from that bar. The substrate tie is P+
Activ on a pSD island below the NWell edge. The island keeps pSD.b to the
strips and to the island of a tap beside it, and pSD.d to the N Activ of a
neighbour. The numbers are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Shape
     - Span (um)
     - Rule that binds
   * - pSD strips
     - x 0 to 0.31 and 0.65 to 0.96, y 0.97 to 2.10
     - pSD.a, pSD.c of the neighbour
   * - pSD bar
     - x 0.31 to 0.65, y 1.79 to 2.10
     - pSD.a across the shared edge
   * - NWell tie Activ
     - x 0.34 to 0.62, y 1.21 to 1.76
     - pSD.d1, NW.e
   * - pSD island
     - x 0.155 to 0.805, y 0.275 to 0.66
     - pSD.k, pSD.b between taps and to the strips, pSD.d
   * - Substrate tie Activ
     - x 0.185 to 0.775, y 0.33 to 0.63
     - pSD.c1, NW.f

At five tracks the pSD edge is at 0.97 um, and an island from 0.30 um to
0.66 um would hold 0.234 um2, under pSD.k (0.25 um2). The island is then
carried down towards the VSS edge until it holds pSD.k, to 0.275 um, where it
holds 0.2503 um2. At six tracks it runs from 0.30 um to 0.83 um. It may
reach pSD.b / 2 (0.155 um) from the edge, where it still keeps
pSD.b from the island of a tap in the flipped row, and a tap that needs more
than that is refused. The tap stays two sites wide at both heights.

The tap is also the end cap of every row, because its NWell spans its whole
width and encloses the P Activ of its neighbour by more than NW.c.

10. Height
==========

The template is five tracks (2.10 um), the height that gives the smaller
MUX4 with two hit-points on every signal pin. The MUX4 and the latch are drawn
at five and at six tracks from the same schematics, and ``make study``, which
``make check`` runs, builds both at both heights with ``TARN_TRACKS``, signs
each height off with ``signoff run signoff/height.toml`` (drc, abutment, lvs
and lef), counts the hit-points and runs ``python -m tarn.height
build/study``. That command chooses the height of the smaller clean MUX4 whose
latch is clean too, and fails if the choice is not the template's
``TRACKS``.

The plan expected six tracks, because at five tracks with the 0.30 um rail no
column kind leaves a free Metal1 track in the gap, while six tracks leave two
for the common-gate column and one for the split-gate column with stacked
contacts. Metal3 is not used inside cells. At five tracks the MUX4 and the
latch instead carry their select and clock nets in poly and keep the two
Metal1 tracks of the gap for the nets between the columns, and that made both
cells narrower as well as lower.

At five tracks ``tl_cfglat_1`` is drawn from the same schematic in another
column order. The storage inverter sits at the left end, so that STORE_B
reaches the buffer and the feedback data gate, whose three gates are joined
in poly. GATE is one poly net from the clock gate's P gate under the input
gate's N gate to the GATE inverter, where the pin lands. Each split-gate column
has one gate contact, and the two sit side by side in the gap on the two
Metal1 tracks, which carry GATE_B. STORE crosses the gap on Metal2. The bands
hold 0.33 um of N and 0.49 um of P, so the buffer is drawn as two parallel
fingers in each row (N 0.26 and 0.24 um, P 0.30 and 0.40 um), which the lvs
check merges before it compares sizes. The narrower N finger takes its Cont in
the bands of its neighbours.

At five tracks ``tl_mux4_1`` is drawn from the same schematic in 26 sites,
in the column order that ``tarn/floorplan.py`` finds for it. The transmission gates of one select polarity share two poly bars in the gap,
the N gates on the lower bar and the P gates on the upper one. S0 runs from
its inverter's gate along the upper bar of the S0_B and S0 gates (A0 and A2)
and the lower bar of the S0 and S0_B gates (A1 and A3). Between the two groups
a diffusion break leaves a field, where S0 steps from the upper bar to the
lower one in poly and S0_B leaves the lower bar through a gate Cont at the N
Cont row, crosses on Metal2 to the P Cont row and joins the upper bar. S1 and
S1_B cross the same way in a second field between the two second-level
gates. Both Metal1 tracks stay free through the fields, the lower one for LOW
and then TREE and the upper one for HIGH. Every diffusion net shared by the N
and P rows crosses the gap on Metal2, and the pins A0 to A3 and X span both
Cont rows. The devices keep their schematic widths (N 0.30 um, P 0.34 um),
except the output inverter (N 0.90 um, P 1.47 um), which is drawn as three
equal fingers of N 0.30 um and P 0.49 um. Its gates take a contact each on
the lower track, which carries TREE_B, and X joins its two diffusions on the
upper track, which is free past the S1 pin.

At six tracks ``tl_mux4_1`` is drawn in 29 sites from the schematic whose
output inverter has the drive of ``sg13g2_mux4_1`` (N 0.90 um, P 1.47 um). The
six-track bands hold N 0.50 um and P 0.74 um, so the inverter is drawn as two
equal parallel fingers of N 0.45 um and P 0.735 um, which the lvs check merges.
Two fingers put VSS at both ends of the stage, so it shares a diffusion with
the S1 inverter on its left and the TREE inverter on its right. Three fingers
of N 0.30 um and P 0.49 um would end the stage on X, which takes a diffusion
break, and add a gate, so the same floor plan would take 32 sites by a count
of its columns (it was not drawn). The Activ of the fingers reaches the height
of the T1 and T3 tracks, so no poly row or gate contact sits beside them.
TREE_B takes a contact on each finger's gate on T2, S1 reaches its inverter on
the lower poly row, and TREE crosses over the fingers on T3 to a contact beyond
its gate. Each diffusion has one Cont row, the top one in the wide P fingers,
which keeps the P pads clear of T3.

The cells at both heights are listed in the next table. Area is
the cell boundary, as in the kit's LEF, and Drawn adds the rail halves beyond
it. The hit-points are those of ``tarn/access.py``. Every cell at both heights
passed drc, abutment, lvs and lef in ``signoff run signoff/height.toml``.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 12 14 14 22

   * - Cell
     - Tracks
     - Sites
     - Width (um)
     - Area (um2)
     - Drawn (um2)
     - Hit-points
   * - ``tl_cfglat_1``
     - 5
     - 10
     - 4.80
     - 10.0800
     - 11.5200
     - D 4, GATE 2, Q 4
   * - ``tl_cfglat_1``
     - 6
     - 12
     - 5.76
     - 14.5152
     - 16.2432
     - D 5, GATE 3, Q 2
   * - ``tl_mux4_1``
     - 5
     - 26
     - 12.48
     - 26.2080
     - 29.9520
     - A0 to A3 and X 4, S0 2, S1 2
   * - ``tl_mux4_1``
     - 6
     - 29
     - 13.92
     - 35.0784
     - 39.2544
     - A0 to A3 and X 5, S0 2, S1 2
   * - ``tl_tap_1``
     - 5
     - 2
     - 0.96
     - 2.0160
     - 2.3040
     - no signal pins
   * - ``tl_tap_1``
     - 6
     - 2
     - 0.96
     - 2.4192
     - 2.7072
     - no signal pins

The rows are those of ``make study`` at commit de624c1, which passed drc,
abutment, lvs and lef for the three cells at both heights. The MUX4 decides
the height, and the study chooses five tracks, 26.208 um2 against 35.0784
um2, with at least two hit-points on every signal pin. The first study, at
the merge of the five-track MUX4 and before the library was moved, chose five
tracks with the output inverter at N 0.30 um and P 0.34 um (24 sites against
28). ``tarn/template.py`` was then fixed at five tracks, and ``tl_inv_1`` and
``tl_tap_1`` were rebuilt from it. The five-track MUX4 has internal Metal2
columns off the site grid and select nets in poly bars up to about 3 um long.
Neither is judged by the study, and both stand in ``signoff/pending``.

The study cells are not in the library, so the specification's area limit of
the nearest kit cell applies to the five-track cells alone. The six-track MUX4
(39.2544 um2 drawn) would exceed the 38.1024 um2 of ``sg13g2_mux4_1``.

11. Rules
=========

The rule values read by the study command are listed below as it prints them,
each with the kit's file and key that it was read from.
M1.e (0.22 um, section 5.16) is read only for a rail wider than 0.30 um and is
therefore not in the list.

::

    Rule        Value  Section  Kit file and key                        Description
    Act.b       0.21   5.5      sg13g2_tech_default.json Act_b          Activ space or notch
    Cnt.a       0.16   5.14     sg13g2_tech_default.json Cnt_a          Cont width
    Cnt.b       0.18   5.14     sg13g2_tech_default.json Cnt_b          Cont space
    Cnt.c       0.07   5.14     sg13g2_tech_default.json Cnt_c          Activ enclosure of Cont
    Cnt.c       0.05   8.1.2    sg13g2_tech_default.json Cnt_c_digibnd  Activ enclosure of Cont inside DigiBnd
    Cnt.d       0.07   5.14     sg13g2_tech_default.json Cnt_d          GatPoly enclosure of Cont
    Cnt.e       0.14   5.14     sg13g2_tech_default.json Cnt_e          Cont on GatPoly space to Activ
    Cnt.f       0.11   5.14     sg13g2_tech_default.json Cnt_f          Cont on Activ space to GatPoly
    Gat.a       0.13   5.8      sg13g2_tech_default.json Gat_a          GatPoly width
    Gat.b       0.18   5.8      sg13g2_tech_default.json Gat_b          GatPoly space or notch
    Gat.c       0.18   5.8      sg13g2_tech_default.json Gat_c          GatPoly extension over Activ (end cap)
    Gat.d       0.07   5.8      sg13g2_tech_default.json Gat_d          GatPoly space to Activ
    M1.a        0.16   5.16     sg13g2_tech_default.json M1_a           Metal1 width
    M1.b        0.18   5.16     sg13g2_tech_default.json M1_b           Metal1 space or notch
    M1.c1       0.05   5.16     sg13g2_tech_default.json M1_c1          Metal1 endcap enclosure of Cont
    M1.e.width  0.30   5.16     sg13g2_tech_default.json M1_e_w         Metal1 width above which M1.e applies
    Mn.a        0.20   5.17     sg13g2_tech_default.json Mn_a           Metal(n) width
    Mn.b        0.21   5.17     sg13g2_tech_default.json Mn_b           Metal(n) space or notch
    Mn.d        0.144  5.17     sg13g2_tech_default.json Mn_d           Metal(n) area
    NW.c        0.31   5.1      sg13g2_tech_default.json NW_c           NWell enclosure of P+Activ
    NW.d        0.31   5.1      sg13g2_tech_default.json NW_d           NWell space to external N+Activ
    V1.a        0.19   5.19     sg13g2_tech_default.json V1_a           Via1 width
    V1.c1       0.05   5.19     sg13g2_tech_default.json V1_c1          Metal1 endcap enclosure of Via1
    Vn.a        0.19   5.20     sg13g2_tech_default.json Vn_a           Via(n) width
    Vn.c1       0.05   5.20     sg13g2_tech_default.json Vn_c1          Metal(n) endcap enclosure of Via(n)
    pSD.i       0.30   5.10     sg13g2_tech_default.json pSD_i          pSD enclosure of PFET gate
    pSD.j       0.30   5.10     sg13g2_tech_default.json pSD_j          pSD space to NFET gate

12. References
==============

The template is derived from the documents below.

- SG13G2 Layout Rules, Rev. 0.4 (IHP open PDK), sections 5.1, 5.5, 5.8, 5.10,
  5.14, 5.16, 5.17, 5.19, 5.20 and 8.1.
- Hesham, Nassar, Mostafa, "Design and implementation of energy-efficient
  near-threshold standard cell library for IoT applications", section 2.1.

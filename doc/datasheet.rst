.. =============================================================================
.. doc/datasheet.rst : cells of the library, their pins and model limits
.. =============================================================================

=========
Datasheet
=========

1. tl_mux4_1
============

``tl_mux4_1`` is the routing multiplexer of the fabric, X = A[S1 S0], with the
pins and function of ``sg13g2_mux4_1``. It is a two-level transmission-gate
tree with its own select inverters and a non-inverting output buffer. S0
picks one input of each pair (A0 or A1, A2 or A3) in the first level, and S1
picks the pair in the second, so a data input reaches the buffer through two
transmission gates in series.

The output inverter drives like that of ``sg13g2_mux4_1`` (N 0.90 um and P
1.47 um, drawn as three fingers in each row), and the cell takes 26 sites
(26.208 um2, 0.69 times the kit cell's 38.1024 um2). Its delays and
transitions against the kit cell's are given in ``doc/characterisation.rst``
section 3. The figures of section 1.3 are read from the committed tt Liberty
(``lib/tarn_lattice_tt_1p20V_25C.lib``), written by ``make views`` on the
commit named with each.

1.1 Function
------------

The selected input for each state of the selects is given in the next table.

==== ==== ====
S1   S0   X
==== ==== ====
0    0    A0
0    1    A1
1    0    A2
1    1    A3
==== ==== ====

1.2 Pins
--------

The pins are listed in the next table.

======= ========= ==============================================================
Pin     Direction Role
======= ========= ==============================================================
A0      input     data, selected when S1 S0 = 00
A1      input     data, selected when S1 S0 = 01
A2      input     data, selected when S1 S0 = 10
A3      input     data, selected when S1 S0 = 11
S0      input     select of the first level, within each pair
S1      input     select of the second level, between the pairs
X       output    buffered output, non-inverting
VDD     inout     supply, Metal1 rail on the upper row edge
VSS     inout     ground, Metal1 rail on the lower row edge
======= ========= ==============================================================

1.3 Limits of the table model
-----------------------------

A data pin drives a pass-gate path rather than a gate, and two of its
figures in the Liberty must be read with that in mind.

The pin capacitance of the Liberty is the charge drawn over one edge divided
by VDD (``doc/characterisation.rst``, section 1.3). With S0 and S1 low, A0
charges the selected path of the tree and the buffer's input, and carries
9.22 fF at tt (commit 3903640). A review run with a source through 20 kOhm saw 3.9 to 5.3 fF
by the 50 % point of the edge, because the pin charges the selected path
behind two transmission gates. The Liberty's pin capacitance is therefore
pessimistic for the driving cell's delay, as is usual for a pass-gate input,
and a driver's delay computed from it is an upper bound.

The internal energy of an edge is the energy drawn from VDD, less leakage and
less the energy that charges the load where the output rises. An input edge
of a pass-gate cell charges the tree's nodes from the input's own source, and
their charge can return into VDD through the output stage, so the energy
drawn from VDD over the edge can be less than the load's share. With the
earlier output stage (N 0.30 um, P 0.34 um, commit 821674b) the
``rise_power`` of X's ``internal_power`` group related to A0 was -2.34 fJ at
slew 0.174 ns and load 0.039 pF (entry [2][2]) at tt. With the present stage
it is 1.89 fJ there (commit 3903640), and no entry of the MUX4's energy
tables is negative at tt or ss, while 37 of the 49 ``fall_power`` entries of
``tl_inv_1`` at tt are, down to -0.67 fJ. The input's own charge is counted
in the driving net's switching power through the pin capacitance. A power
tool should expect negative internal energy on the data inputs of a
pass-gate cell and on small cells, and sum internal energy over all pins of
an event rather than clamp it at zero.

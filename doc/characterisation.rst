.. =============================================================================
.. doc/characterisation.rst : Liberty of the library and the views made from it
.. =============================================================================

================
Characterisation
================

1. Method
=========

``tarn/characterise`` (``make liberty``) writes the library's Liberty file of
each corner from ngspice runs on the netlists that ``signoff extract`` writes
to ``build/extracted``. These hold the devices and the Metal1 and wire
capacitance (``parasitics = "c"``). ``parasitics = "rc"`` cannot extract a
tapless cell, because Magic's resistance path does not join the wells, so the
library is characterised and signed off on C-only netlists. The models are the
kit's ``cornerMOSlv.lib`` sections of each corner, with the kit's OSDI PSP
models. Each ngspice process runs one thread in its own folder under
``build/char``, and as many processes run at once as there are cores that the
characteriser may run on (its affinity mask), unless ``--jobs`` sets another
count.

The corners are those of the specification, and every convention is read from
the kit's Liberty file of the same corner, so that each figure compares point
for point with ``sg13g2_stdcell``. The conventions are listed in the next
table.

========================= =====================================================
Convention                Value
========================= =====================================================
Corners                   tt (mos_tt, 1.20 V, 25 C) and ss (mos_ss, 1.08 V, 125 C)
Delay                     50 % of the input to 50 % of the output
Transition                20 % to 80 %, rise and fall
Input waveform            a straight ramp, lasting the slew over 0.6
Delay and energy tables   the kit's 7 x 7 index, slew 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF
Constraint tables         the kit's 4 x 4 index of slews, 0.0186 to 2.5074 ns
Header                    the kit's units, thresholds and defaults
========================= =====================================================

1.1 Arcs and side states
------------------------

The arcs follow from each cell's function table in ``tarn/cells``. An input
whose effect on an output has one sense for every state of the other inputs
gives one arc without a ``when``. An input with both senses, such as a select
of ``tl_mux4_1``, gives one arc of each sense, whose ``when`` is the smallest
cover of its side states (``!A2&A3&S1|!A0&A1&!S1``). The latch gives D to Q
(combinational) and GATE to Q (rising_edge).

Each arc takes the slowest side state that its ``when`` allows. Every allowed
state is simulated once at one grid point (slew 0.3294 ns, load 0.0648 pF),
and the state with the greatest delay is chosen for each output edge, the
first of equal ones. The table is then swept in that state alone, and where
the two edges choose different states each is swept in its own.

1.2 Sweeps and step control
---------------------------

One ngspice process sweeps a whole table. Each point is a transient in which
the input moves up and then down, so one point gives both edges. The
latch's GATE arc writes a 1 and then a 0, with D set up in short segments
between. Between points the control block alters the sources and the load in
place, because a reset reads the kit's models again, which took 85 ms a
point on ``tl_mux4_1`` in a one-off timing. A probe whose measurement fails
ends the deck at once.

Two probes at the smallest slew, one at the smallest and one at the largest
load, give the output's delay and transition as lines in load. Each point's
segment then holds its ramp and four times its expected delay and
transition, and its maximum time step is a 25th of the expected transition,
or of a 20th of the input ramp or half the expected delay where these are
longer. ngspice breaks its step at the ramp's corners. The probes' windows
and steps are kept off round numbers, because ngspice 45 stops with
"Timestep too small" where a step lands within rounding of a ramp's corner,
which round values made happen in the latch.

``tests/test_tables.py`` holds rows 0 and 6 of ``tl_inv_1``, rows 0 and 2
of ``tl_mux4_1`` and rows 0 and 3 of ``tl_cfglat_1`` at tt to runs with a
tenth of the step, within 0.5 % or 1 ps. A one-off run of ``tl_mux4_1`` and
``tl_cfglat_1`` at both corners with a tenth of the step, outside CI, on the
extracted netlists of commit 3903640, found no entry beyond 5 % or 2 ps and
no MUX4 entry beyond 0.5 % or 1 ps, but 8 of the 392 latch entries at tt and
9 at ss beyond it, the worst 1.01 % (GATE to Q ``cell_rise`` at slew 0.3294
ns and 0.3 pF, which the latch's test shows as an expected failure,
``release1:characterise:step-multistage``). Before the MUX4's output stage
was resized, 112 of its 1,568 entries at tt and 111 at ss missed 0.5 % or
1 ps.

1.3 Energy, leakage and capacitance
-----------------------------------

The internal energy of an edge is the energy drawn from VDD over its segment,
less the leakage of the states before and after it, and less the energy that
charges the load where the output rises. Both charges are integrated by the
trapezoid rule over the simulator's own time points, as the simulator
integrates them, so their step errors cancel. ``meas INTEG`` is not used,
because it takes Simpson's rule over equal steps, which the step-to-step
ringing of trapezoidal currents threw off by up to 0.8 % of the load's
charge, more than the internal energy at the largest loads.
An input edge that pushes charge back into VDD through the gate overlap gives
a small negative ``fall_power`` for ``tl_inv_1``, which a second deck shows too.

Leakage is given for every input state, and in the latch for each closed
state with either stored level. It is the power given by every source, VDD
and the inputs, because an input that holds a transmission gate's far side
supplies leakage through it. One transient walks through the states, holding
each 1 ms, because the inner node of the latch's clocked inverter floats while
its clock is off and settles over microseconds. ``cell_leakage_power`` is the
mean of the states.

Pin capacitance is the charge drawn from the pin's source over a rise or a
fall, divided by VDD, with the pin ramped at the smallest slew, the output
loaded with 0.001 pF, and the other inputs in the first side state of the
pin's arc. In that state the MUX4's data pins drive the selected path of the
tree and the buffer's input, 9 to 10 fF, while a data pin whose first-level
gate is off shows about 1.3 fF.

1.4 Setup, hold and pulse width
-------------------------------

The latch's setup and hold of D against GATE's falling edge, and the least
high pulse of GATE, are found by bisection at each point of the 4 x 4 grid.
Each point starts from the neighbouring point's answer and widens its step
until one trial passes and another fails, then halves the bracket to 1 ps.
The table holds the passing end plus a margin of 3 ps and 0.5 % of the
point's larger slew. A setup passes when the latch stores the new D, with Q
within 10 % of VDD of the new rail from 0.5 ns after the later edge to the end
of the run. A hold passes when Q stays within 10 % of the old rail throughout.
A pulse passes when it writes a 1 over a stored 0 and a 0 over a stored 1.
Setup and hold of one D edge share one process, and each hold point starts
from its setup point.

1.5 Greatest load
-----------------

The ``max_capacitance`` of an output is the load at which its transition at
the largest input slew reaches the library's ``max_transition`` (2.5074 ns,
the kit's ``default_max_transition``), interpolated linearly in load, taken
as the least over the output's transition tables, and the largest load of
the index where no table reaches it.

2. Verilog models
=================

The Verilog model of every cell (``verilog/NAME.v``) holds the cell's function
and a ``specify`` block of delays and timing checks. ``tarn/verilog.py``
writes both, the function from the cell's table in ``tarn/cells`` and the
specify block from the cell's group in the tt Liberty file, when it is given
that file with ``--liberty``. Without it the models carry no specify block. A
cell without pins (``tl_tap_1``, ``tl_fill_1``) needs no Liberty group and gets
no block.

Every number in a specify block is one entry of one Liberty table, in ns at
``timescale 1ns / 1ps``, rounded to the nearest picosecond with halves away
from zero. The entry of each kind of value is given in the table below,
counted from zero on each axis. It is fixed in ``tarn/verilog.py``
(``DELAY_ENTRY``, ``CONSTRAINT_ENTRY``, ``WIDTH_ENTRY``), where each position
is keyed by the template's variable name, so a template that lists the load
before the slew still gives the same point.

============== ============================================= =============================== =================================
Value          Liberty tables                                Entry                           Point on the kit's index
============== ============================================= =============================== =================================
Path delay     ``cell_rise``, ``cell_fall``                  input slew 1, load 1            0.0966 ns, 0.0234 pF
Setup, hold    ``rise_constraint``, ``fall_constraint``      constrained slew 0, related 0   0.0186 ns, 0.0186 ns
Pulse width    ``rise_constraint``, ``fall_constraint``      constrained slew 0              0.0186 ns
============== ============================================= =============================== =================================

The delay entry is an ordinary edge into a few gate loads. The constraint
grid has only four slews, and its first is the one nearest the delay entry's
slew, so setup, hold and pulse width are taken there.

Each Liberty timing group is written as shown in the next table. Rise and
fall always follow the output (delays) or the constrained pin (limits), so
``cell_rise`` is the first delay of a path and ``rise_constraint`` belongs to
``posedge D``.

=========================================== =========================================================
Liberty                                     Verilog
=========================================== =========================================================
``combinational``, ``positive_unate``       ``(A +=> X) = (rise, fall);``
``combinational``, ``negative_unate``       ``(A -=> Y) = (rise, fall);``
``combinational``, ``non_unate``            ``(S0 => X) = (rise, fall);``
an arc with ``when``                        ``if (COND) (S0 +=> X) = (rise, fall);``
the arc without ``when`` beside such arcs   ``ifnone (S0 => X) = (rise, fall);``
``rising_edge`` of a latch or flip-flop     ``(posedge GATE => (Q +: D)) = (rise, fall);``
``setup_falling`` with ``hold_falling``     ``$setuphold(negedge GATE, posedge D, setup, hold);`` and the same for ``negedge D``
a setup or hold alone                       ``$setup(posedge D, negedge GATE, setup);`` or ``$hold(negedge GATE, posedge D, hold);``
``min_pulse_width``                         ``$width(posedge GATE, width);`` from ``rise_constraint``, ``negedge`` from ``fall_constraint``
=========================================== =========================================================

A ``when`` is rewritten with ``!``, ``&&``, ``||`` and ``^`` over the cell's
input pins, and every grouping is put in parentheses, so Liberty's precedence
(``!`` above ``^`` above ``&`` above ``|``) never depends on Verilog's. The
data source of an edge path is the ``data_in`` of the latch group or the
``next_state`` of the ff group, and its polarity is ``+`` where the output's
function is the stored state. A hold or setup may be negative only inside
``$setuphold``, so a negative limit without its partner is refused, as are
``when`` on a constraint, three-state, clear, preset, recovery and removal
arcs, buses and any table too small for its entry. Each refusal names the
Liberty file and line.

Icarus Verilog 13 with ``-gspecify`` simulates the path delays, including the
conditions and edge paths. It parses the timing checks and ignores them with
a warning, so a setup, hold or width violation is not flagged in an Icarus
simulation.

3. Figures
==========

The next table compares one grid point of each central cell with its nearest
``sg13g2_stdcell`` cell, from the committed Liberty files and the kit's own.
The rows of ``tl_mux4_1`` come from ``make views`` on commit 3903640, the
others from commit 821674b, whose figures the later run left unchanged. The delays are at slew 0.3294 ns and load
0.0648 pF, as rise and fall. Capacitance is that of the arc's input pin, and
leakage is ``cell_leakage_power``. The kit's figures are in parentheses.

=============== ============== ====== ============= ============== ============ ============
Cell            Arc            Corner Delay (ns)    Kit delay (ns) Pin (fF)     Leakage (pW)
=============== ============== ====== ============= ============== ============ ============
tl_inv_1        A to Y         tt     0.424 / 0.363 0.363 / 0.337  2.44 (2.87)  34.7 (63.0)
tl_mux4_1       A0 to X        tt     0.467 / 0.460 0.443 / 0.440  9.22 (2.78)  176 (465)
tl_cfglat_1     D to Q         tt     0.506 / 0.456 0.444 / 0.388  4.30 (2.28)  86.6 (369)
tl_cfglat_1     GATE to Q      tt     0.516 / 0.422 0.420 / 0.396  2.42 (2.28)  86.6 (369)
tl_inv_1        A to Y         ss     0.596 / 0.524 0.489 / 0.460  2.36 (2.70)  174 (307)
tl_mux4_1       A0 to X        ss     0.685 / 0.682 0.662 / 0.664  9.26 (2.56)  1015 (2354)
tl_cfglat_1     D to Q         ss     0.758 / 0.687 0.673 / 0.601  4.30 (2.13)  439 (1701)
tl_cfglat_1     GATE to Q      ss     0.803 / 0.675 0.634 / 0.614  2.36 (2.13)  439 (1701)
=============== ============== ====== ============= ============== ============ ============

The cells are smaller than the kit's (4.032, 26.208 and 10.08 um2 against
5.4432, 38.1024 and 30.8448) and leak less. ``tl_mux4_1`` is within 6 % of
``sg13g2_mux4_1`` at this point, because its output inverter is drawn at the
kit's drive (N 0.90 um and P 1.47 um against the kit's 0.74 and 1.12, as
three fingers in each row), while its data pins see the tree's selected path
and the buffer's input. Its ``max_capacitance`` is 0.3 pF at both corners, as
the kit's. The inverter and the latch are slower than their kit cells. With
slow GATE and D edges the latch's setup for a falling D grows to 1.48 ns at
tt (``release1:cfglat:slow-gate``).

The MUX4's output stage must drive like the kit's, with the A0 to X delays
and both X transitions within 1.2 times those of ``sg13g2_mux4_1`` at slew
0.174 ns and load 0.039 pF (entry [2][2]) at tt, which
``tests/test_drive.py`` holds. ``python -m tarn.drive`` reads both Liberty
files at that entry and at [0][4] (slew 0.0186 ns, load 0.108 pF) of each
corner, taking the worst timing group of each arc. Its run on the Liberty of
commit 3903640 is given in the next table, as ours against the kit's in ns
with the ratio in parentheses. Every table meets the limit at tt, and the
largest ratio at either corner is 1.092 (ss, ``cell_rise`` at [2][2]).

====== ====== ===================== ===================== ===================== =====================
Corner Entry  cell_rise             cell_fall             rise_transition       fall_transition
====== ====== ===================== ===================== ===================== =====================
tt     [2][2] 0.345 / 0.324 (1.065) 0.342 / 0.336 (1.018) 0.132 / 0.173 (0.763) 0.121 / 0.143 (0.849)
tt     [0][4] 0.436 / 0.454 (0.960) 0.414 / 0.436 (0.951) 0.337 / 0.448 (0.752) 0.292 / 0.341 (0.856)
ss     [2][2] 0.531 / 0.486 (1.092) 0.531 / 0.508 (1.044) 0.207 / 0.267 (0.776) 0.204 / 0.231 (0.882)
ss     [0][4] 0.713 / 0.718 (0.994) 0.698 / 0.699 (0.998) 0.526 / 0.692 (0.761) 0.494 / 0.561 (0.881)
====== ====== ===================== ===================== ===================== =====================

Before the resize (commit 821674b) the output stage was N 0.30 um and P
0.34 um, and the ratios at tt and [2][2] were 1.785, 1.297, 2.946 and 2.145.

signoff simulates every delay and slew table, setup, hold and pulse width,
capacitance, leakage and energy at grid points of its own. It does not
simulate three-state disable arcs, which no cell has yet.

4. Cross-checks
===============

Each kind of figure that signoff does not simulate again, and one point of
each of those it does, is compared with a second simulation or a hand
calculation by a test that CI runs. The comparisons are listed in the next
table.

========================= ============================================================== ==============================
Figure                    Second method                                                  Test
========================= ============================================================== ==============================
Delay and transition      a separate deck of ``tl_inv_1`` at tt, both edges, 2 % or 1 ps ``tests/test_tables.py``
Energy                    the supply energy of a separate deck less CV2, at 1 fF         ``tests/test_tables.py``
Step control              a tenth of the step, 0.5 % or 1 ps                             ``tests/test_tables.py``
``max_capacitance``       the transition at that load in a separate deck, 2 %            ``tests/test_tables.py``
Setup                     a 1 ps sweep of D's arrival in a separate deck                 ``tests/test_constraints.py``
Leakage                   the power of every source at a DC operating point, 2 %         ``tests/test_static.py``
Pin capacitance           a separate charge deck, 3 %                                    ``tests/test_static.py``
Core-seconds              the operating system's count for the child processes           ``tests/test_characterise.py``
Verilog delays and limits the named entry of each Liberty table                          ``tests/test_specify.py``
========================= ============================================================== ==============================

5. Budget
=========

The whole first-release library at two corners must be characterised within
2,400 core-seconds. The characteriser prints its core-seconds for each cell
and corner and writes them to ``build/lib/core_seconds.csv``.
``tarn/characterise/budget.py`` adds the cells not built yet, each as a
measured cell times the ratio of its sweeps, and fails ``make liberty`` over
the budget. The figures of the run that made the committed Liberty (``make
views`` on commit 3903640, 8 workers on an 8-core machine, 39 s of wall
time) are given in the next table.

============== ====================== ==============
Cell           Source                 Core-seconds
============== ====================== ==============
tl_inv_1       measured, tt and ss    2.9
tl_cfglat_1    measured, tt and ss    41.0
tl_mux4_1      measured, tt and ss    199.7
tl_tap_1       no ngspice run         0
tl_fill_1      no ngspice run         0
tl_cfgff_1     3 x tl_cfglat_1        123.0
tl_mux2_1      0.4 x tl_mux4_1        79.9
tl_ebufn_1     4 x tl_inv_1           11.6
tl_buf_1       1.5 x tl_inv_1         4.3
tl_tiehi       0.2 x tl_inv_1         0.6
tl_tielo       0.2 x tl_inv_1         0.6
Library                               463.6
============== ====================== ==============

``tl_mux4_1`` takes four fifths of the measured time. It has eight arcs,
and for six of them the slowest side states of the rise and the fall differ,
so each of those arcs is swept twice. The same sweeps took 797 core-seconds
for the five cells (597.6 for the MUX4 with its earlier output stage) in the
run of commit 821674b, on an 8-core machine shared with other work, and 915
in a run before the sweeps altered their sources in place (commit da5d81a, 6
workers). ``tl_cfglat_1`` and ``tl_inv_1``, which have not changed since,
took 185.6 and 13.8 core-seconds in the run of commit 821674b against 41.0
and 2.9 here, so the core-seconds of the same sweeps differ by up to about
4.8 times between machines and loads. In
a run of ``.ci/run`` held to two cores at commit 27ba3dd the characteriser
took 129 s of wall time on two workers.

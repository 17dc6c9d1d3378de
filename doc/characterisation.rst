.. =============================================================================
.. doc/characterisation.rst : Liberty of the library and the views made from it
.. =============================================================================

================
Characterisation
================

1. Verilog models
=================

The Verilog model of every cell (``verilog/NAME.v``) holds the cell's function
and a ``specify`` block of delays and timing checks. ``tarn/verilog.py``
writes both, the function from the cell's table in ``tarn/cells`` and the
specify block from the cell's group in the tt Liberty file, when it is given
that file with ``--liberty``. Without it the models carry no specify block. A
cell without pins (``tl_tap_1``) needs no Liberty group and gets no block.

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

* tap_ties : tl_tap_1 between its rails, coupling and leakage
*
* VDD carries a small signal over its operating point, and the current that
* the VSS source takes is read at 1 MHz and at 1 mHz. At 1 MHz every piece of
* the tap couples the rails by its wire capacitance. At 1 mHz a piece tied to
* neither rail has settled to ground through the 1e15 Ohm that the extracted
* netlist gives every floating net, so it no longer couples them. split_pct
* is the coupling lost between the two. The in-phase current at 1 mHz, times
* VDD, is what a path between the rails would draw at the operating point.

xtap vdd vss tl_tap_1
vvdd vdd 0 dc {vdd} ac 1
vvss vss 0 0

* the current into VSS, as a voltage that .meas can read
hvss sense 0 vvss 1
.save all

* ngspice measures only the last analysis of a deck, so this is the only one
.ac dec 1 1m 1g
.meas ac i_slow      FIND vi(sense) AT=1m
.meas ac i_fast      FIND vi(sense) AT=1meg
.meas ac g_slow      FIND vr(sense) AT=1m
.meas ac rails_af    PARAM='i_fast / (6.2831853 * 1meg) * 1e18'
.meas ac rails_dc_af PARAM='i_slow / (6.2831853 * 1m) * 1e18'
.meas ac split_pct   PARAM='100 * (rails_af - rails_dc_af) / rails_af'
.meas ac leak_pa     PARAM='abs(g_slow) * vdd * 1e12'

.end

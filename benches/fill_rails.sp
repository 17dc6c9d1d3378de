* fill_rails : tl_fill_1 between its rails, coupling, leakage and rail capacitance
*
* Two copies of the filler are driven apart: the first with a small signal on
* VDD, the second on VSS, each with the other rail held. The current that the
* held VSS of the first copy takes at 1 MHz is the coupling between the rails,
* and its in-phase part at 1 mHz, times VDD, is what a path between them would
* draw at the operating point. The current that each driven rail takes, less
* the coupling, is that rail's capacitance to the substrate.

xvdd vdd1 vss1 tl_fill_1
vvdd1 vdd1 0 dc {vdd} ac 1
vvss1 vss1 0 0

xvss vdd2 vss2 tl_fill_1
vvdd2 vdd2 0 dc {vdd}
vvss2 vss2 0 dc 0 ac 1

* currents into the sources, as voltages that .meas can read
hheld  held  0 vvss1 1
hdrive drive 0 vvdd1 1
hlower lower 0 vvss2 1
.save all

* ngspice measures only the last analysis of a deck, so this is the only one
.ac dec 1 1m 1g
.meas ac i_held      FIND vi(held)  AT=1meg
.meas ac i_vdd       FIND vi(drive) AT=1meg
.meas ac i_vss       FIND vi(lower) AT=1meg
.meas ac g_held      FIND vr(held)  AT=1m
.meas ac coupling_af PARAM='i_held / (6.2831853 * 1meg) * 1e18'
.meas ac vdd_af      PARAM='-i_vdd / (6.2831853 * 1meg) * 1e18 - coupling_af'
.meas ac vss_af      PARAM='-i_vss / (6.2831853 * 1meg) * 1e18 - coupling_af'
.meas ac rail_af     PARAM='min(vdd_af, vss_af)'
.meas ac leak_pa     PARAM='abs(g_held) * vdd * 1e12'

.end

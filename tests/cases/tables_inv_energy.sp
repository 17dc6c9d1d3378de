* tables_inv_energy : tl_inv_1, supply energy of each edge at one grid point
*
* A second deck for the energy tables, written apart from
* tarn/characterise/deck.py. The fields that start with a dollar sign are
* filled by tests/test_tables.py as in tables_inv_edges.sp. A rises at 1 ns
* (Y falls) and falls at 3 ns (Y rises). The supply charge is integrated over
* 2 ns around each edge, from a settled state to a settled state, and the
* leakage of those 2 ns is taken out with the mean of the currents at the
* window's ends. The timing holds for a point whose edges settle well
* within 1 ns.

.lib $models mos_$process
.temp $temp
.include $netlist

.param vdd=$vdd slew=$slew cl=$load
.param low=$low high=$high
.param ramp={slew / (high - low)}

xdut a y vdd vss tl_inv_1
vvdd vdd 0 {vdd}
vvss vss 0 0
cload y 0 {cl}
va a 0 pwl(0 0  1n 0  {1n + ramp} {vdd}  3n {vdd}  {3n + ramp} 0)

.tran 0.5p 5n 0 0.5p

* i(vvdd) is negative while the supply delivers charge
.meas tran q_fall  INTEG i(vvdd) FROM=0.5n TO=2.5n
.meas tran q_rise  INTEG i(vvdd) FROM=2.5n TO=4.5n
.meas tran i_start FIND  i(vvdd) AT=0.5n
.meas tran i_high  FIND  i(vvdd) AT=2.5n
.meas tran i_end   FIND  i(vvdd) AT=4.5n

* energies of each edge, leakage taken out, in J
.meas tran e_fall PARAM='-vdd * (q_fall - (i_start + i_high) / 2 * 2n)'
.meas tran e_rise PARAM='-vdd * (q_rise - (i_high + i_end) / 2 * 2n)'

.end

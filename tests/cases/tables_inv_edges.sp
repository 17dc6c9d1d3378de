* tables_inv_edges : tl_inv_1, both edges at one grid point, straight ramp
*
* A second deck for the delay and transition tables, written apart from
* tarn/characterise/deck.py. The $name fields are filled by
* tests/test_tables.py from the kit's models, the kit Liberty's index and
* thresholds, and the extracted netlist. A rises at 1 ns and falls one
* period later, each over slew / (upper - lower threshold), so that its own
* 20 to 80 % time is the Liberty slew. The period must hold the ramp and the
* output's whole transition.

.lib $models mos_$process
.temp $temp
.include $netlist

.param vdd=$vdd slew=$slew cl=$load period=$period
.param low=$low high=$high middle=$middle
.param ramp={slew / (high - low)}

xdut a y vdd vss tl_inv_1
vvdd vdd 0 {vdd}
vvss vss 0 0
cload y 0 {cl}
va a 0 pwl(0 0  1n 0  {1n + ramp} {vdd}  {1n + period} {vdd}  {1n + period + ramp} 0)

.tran $step {1n + 2 * period} 0 $step

* output fall, A rising
.meas tran fall_delay      TRIG v(a) VAL={middle * vdd} RISE=1 TARG v(y) VAL={middle * vdd} FALL=1
.meas tran fall_transition TRIG v(y) VAL={high * vdd}   FALL=1 TARG v(y) VAL={low * vdd}    FALL=1

* output rise, A falling
.meas tran rise_delay      TRIG v(a) VAL={middle * vdd} FALL=1 TARG v(y) VAL={middle * vdd} RISE=1
.meas tran rise_transition TRIG v(y) VAL={low * vdd}    RISE=1 TARG v(y) VAL={high * vdd}   RISE=1

.end

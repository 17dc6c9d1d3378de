* static_inv_charge : charge drawn by the input of tl_inv_1 at tt over one rise and one fall
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}

xdut a y vdd vss tl_inv_1
vvdd vdd 0 1.2
vvss vss 0 0
cy   y   0 1f

* 0.0186 ns from 20 % to 80 %, so 31 ps from rail to rail
va a 0 pwl(0 0  1n 0  1.031n 1.2  5n 1.2  5.031n 0)

.tran 1p 9n 0 1p
.meas tran q_rise INTEG i(va) FROM=1n TO=5n
.meas tran q_fall INTEG i(va) FROM=5n TO=9n
.meas tran y_end  FIND v(y) AT=4.9n
.end

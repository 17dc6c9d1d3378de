* static_latch_op : operating points of tl_cfglat_1 at tt with GATE high, for the leakage check
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}

xdut d gate q vdd vss tl_cfglat_1
vvdd  vdd  0 1.2
vvss  vss  0 0
vgate gate 0 1.2
vd    d    0 0

.control
op
echo "POINT d=0"
print v(vdd) v(d) v(gate) i(vvdd) i(vd) i(vgate) v(q)
alter vd dc = 1.2
op
echo "POINT d=1"
print v(vdd) v(d) v(gate) i(vvdd) i(vd) i(vgate) v(q)
.endc
.end

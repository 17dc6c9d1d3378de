* static_inv_op : operating points of tl_inv_1 at tt for the leakage and capacitance checks
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}

xdut a y vdd vss tl_inv_1
vvdd vdd 0 1.2
vvss vss 0 0
va   a   0 0

.control
op
echo "POINT a=0"
print v(vdd) v(a) i(vvdd) i(va) {probes}
alter va dc = 1.2
op
echo "POINT a=1"
print v(vdd) v(a) i(vvdd) i(va) {probes}
.endc
.end

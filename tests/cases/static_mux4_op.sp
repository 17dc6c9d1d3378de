* static_mux4_op : operating point of tl_mux4_1 at tt in state A0&A1&A2&!A3&!S0&S1, for the leakage check
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}

xdut a0 a1 a2 a3 s0 s1 x vdd vss tl_mux4_1
vvdd vdd 0 1.2
vvss vss 0 0
va0  a0  0 1.2
va1  a1  0 1.2
va2  a2  0 1.2
va3  a3  0 0
vs0  s0  0 0
vs1  s1  0 1.2

.control
op
echo "POINT"
print v(x) v(vdd) v(a0) v(a1) v(a2) v(a3) v(s0) v(s1)
print i(vvdd) i(va0) i(va1) i(va2) i(va3) i(vs0) i(vs1)
.endc
.end

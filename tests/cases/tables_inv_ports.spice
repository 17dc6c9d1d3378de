* tables_inv_ports : tl_inv_1 whose output port is named Z
.subckt tl_inv_1 A Z VDD VSS
X0 Z A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 Z A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends tl_inv_1

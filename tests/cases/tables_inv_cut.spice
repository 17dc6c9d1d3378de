* tables_inv_cut : tl_inv_1 whose netlist stops before .ends
.subckt tl_inv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u

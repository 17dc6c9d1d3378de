* tables_inv_garbled : tl_inv_1 with a line that is no device or card
.subckt tl_inv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
Y A VSS 0.50u 0.13u
.ends tl_inv_1

* lef_noinfo_1 : inverter with no PININFO line
.SUBCKT lef_noinfo_1 A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ENDS

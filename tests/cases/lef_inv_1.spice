* lef_inv_1 : inverter schematic for the LEF writer tests
.SUBCKT lef_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ENDS

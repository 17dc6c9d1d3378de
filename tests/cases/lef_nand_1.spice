* lef_nand_1 : two-input NAND, a schematic with one port more than an inverter layout
.SUBCKT lef_nand_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A net1 VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 net1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ENDS

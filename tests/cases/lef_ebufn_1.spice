* lef_ebufn_1 : tri-state buffer schematic for the LEF writer tests
* The port list is continued and PININFO is split over two lines.
.SUBCKT lef_ebufn_1 Z A TE_B
+ VDD VSS
*.PININFO A:I TE_B:I
*.PININFO Z:T VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP0 net1 A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MN1 net3 TE_B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 net3 TE_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MN2 net4 net3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN3 Z net1 net4 VSS sg13_lv_nmos w=0.50u l=0.13u
MP2 net2 TE_B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MP3 Z net1 net2 VDD sg13_lv_pmos w=0.74u l=0.13u
.ENDS

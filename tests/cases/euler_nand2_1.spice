* euler_nand2_1 : two-input NAND, Y = !(A & B), for the placement tests
.SUBCKT euler_nand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XMN1 Y A n1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP1 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMP2 Y B VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS euler_nand2_1

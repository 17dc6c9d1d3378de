* euler_buf_1 : two-inverter chain, X = A, for the placement tests
* Both rows are paths through the rail, n1 - rail - X, so no break is needed.
.SUBCKT euler_buf_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP1 n1 A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN2 X n1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP2 X n1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS euler_buf_1

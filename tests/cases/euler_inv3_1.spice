* euler_inv3_1 : three-inverter chain, Y = !A, for the placement tests
* Each row is a star of three devices on its rail. The rail has degree 3 and
* n1, n2 and Y degree 1, so four odd nets need two trails and each row has
* 1 break in 3 columns. Total 2 breaks, and every column can hold one
* inverter's pair, so 0 split columns.
.SUBCKT euler_inv3_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP1 n1 A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN2 n2 n1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP2 n2 n1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN3 Y n2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP3 Y n2 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS euler_inv3_1

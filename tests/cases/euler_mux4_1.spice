* euler_mux4_1 : four-input transmission-gate mux, X = A[S1 S0], for the placement tests
* Ten devices a row in ten columns. In each row the tree nets A0 to A3 have
* degree 1, n1 and n2 degree 3 and n3 degree 2, six odd nets that need three
* trails. The rail has degree 4 with the four inverter outputs S0_B, S1_B, n4
* and X of degree 1, four odd nets that need two more. Five trails give
* 4 breaks a row, 8 in all. Both rows hold the gates S0 three times, S0_B
* and S1 twice, S1_B, n3 and n4 once, so no column need be split.
.SUBCKT euler_mux4_1 A0 A1 A2 A3 S0 S1 X VDD VSS
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I X:O VDD:B VSS:B
XMN0 A0 S0_B n1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP0 A0 S0 n1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN1 A1 S0 n1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP1 A1 S0_B n1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN2 A2 S0_B n2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP2 A2 S0 n2 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN3 A3 S0 n2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP3 A3 S0_B n2 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN4 n1 S1_B n3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP4 n1 S1 n3 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN5 n2 S1 n3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP5 n2 S1_B n3 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN6 S0_B S0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP6 S0_B S0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN7 S1_B S1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP7 S1_B S1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN8 n4 n3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP8 n4 n3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN9 X n4 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP9 X n4 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS euler_mux4_1

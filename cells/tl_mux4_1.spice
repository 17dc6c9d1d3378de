* tl_mux4_1 : routing multiplexer, X = A[S1 S0]
.subckt tl_mux4_1 A0 A1 A2 A3 S0 S1 X VDD VSS
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I X:O VDD:B VSS:B
* select inverters
XMN0 S0_B S0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP0 S0_B S0 VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 m=1
XMN1 S1_B S1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP1 S1_B S1 VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 m=1
* first level, S0 picks within each pair
XMN2 A0 S0_B LOW VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP2 A0 S0 LOW VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 m=1
XMN3 A1 S0 LOW VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP3 A1 S0_B LOW VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 m=1
XMN4 A2 S0_B HIGH VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP4 A2 S0 HIGH VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 m=1
XMN5 A3 S0 HIGH VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP5 A3 S0_B HIGH VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 m=1
* second level, S1 picks the pair
XMN6 LOW S1_B TREE VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP6 LOW S1 TREE VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 m=1
XMN7 HIGH S1 TREE VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP7 HIGH S1_B TREE VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 m=1
* output buffer, the second stage at the drive of sg13g2_mux4_1
XMN8 TREE_B TREE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP8 TREE_B TREE VDD VDD sg13_lv_pmos w=0.34u l=0.13u ng=1 m=1
XMN9 X TREE_B VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XMP9 X TREE_B VDD VDD sg13_lv_pmos w=1.47u l=0.13u ng=1 m=1
.ends tl_mux4_1

* euler_ao21_1 : X = (A & B) | C, an AOI21 and an inverter, for the placement tests
* No gate order is an Euler path of both rows, because the P row has none.
*
* N row: VSS has degree 3 (XMN2, XMN3, XMN4), n1 2, Y 2, X 1. Only VSS and X
* are odd, so one trail covers it (X, VSS, Y, n1, VSS) and it needs 0 breaks.
* P row: p1 has degree 3 (XMP1, XMP2, XMP3), VDD 3 (XMP1, XMP2, XMP4), Y 1,
* X 1. Four odd nets need two trails, so 1 break. Total 0 + 1 = 1 break.
* N in the order XMN4 XMN2 XMN1 XMN3 over P in the order XMP4 XMP2 XMP1,
* break, XMP3 reaches it with common gates in every column (Y, B, A, C), so
* 0 split columns.
.SUBCKT euler_ao21_1 A B C X VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
XMN1 Y A n1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN3 Y C VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP1 p1 A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMP2 p1 B VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMP3 Y C p1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN4 X Y VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP4 X Y VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS euler_ao21_1

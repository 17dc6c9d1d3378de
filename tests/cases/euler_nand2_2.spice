* euler_nand2_2 : the NAND of euler_nand2_1 written in another order
* Device lines reversed, drain and source swapped, upper-case keywords and
* models, and one line continued.
.subckt EULER_NAND2_1 Y B A VDD VSS
*.PININFO Y:O B:I A:I VDD:B VSS:B
XMP2 VDD B Y VDD SG13_LV_PMOS W=0.74u L=0.13u NG=1 M=1
XMP1 VDD A Y VDD SG13_LV_PMOS W=740n
+ L=130n NG=1 M=1
XMN2 VSS B n1 VSS SG13_LV_NMOS W=0.50u L=0.13u NG=1 M=1
XMN1 n1 A Y VSS SG13_LV_NMOS W=0.50u L=0.13u NG=1 M=1
.ENDS

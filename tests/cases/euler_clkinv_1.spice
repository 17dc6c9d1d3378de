* euler_clkinv_1 : clocked inverter, Y = !A while CLK is high, for the placement tests
* Each row is a chain of two devices, so 0 breaks. The data devices share the
* gate A, and the clocked devices take CLK in N and CLK_B in P, so exactly one
* column is split.
.SUBCKT euler_clkinv_1 A CLK CLK_B Y VDD VSS
*.PININFO A:I CLK:I CLK_B:I Y:O VDD:B VSS:B
XMN1 Y CLK n1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN2 n1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP1 Y CLK_B p1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMP2 p1 A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS euler_clkinv_1

* euler_tgate_1 : transmission gate, Y follows A while S is high
* One column holds both devices, with S on the N gate and S_B on the P gate.
* 0 breaks and 1 split column.
.SUBCKT euler_tgate_1 A Y S S_B VDD VSS
*.PININFO A:B Y:B S:I S_B:I VDD:B VSS:B
XMN1 A S Y VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP1 A S_B Y VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS euler_tgate_1

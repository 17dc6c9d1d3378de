* euler_tgate_2 : transmission gate with its own select inverter
* Each row holds two devices that share no net (A Y and VSS S_B, A Y and
* VDD S_B), so each has 1 break, 2 in all. The gates are S and S in N and S
* and S_B in P, so one column must be split.
.SUBCKT euler_tgate_2 A Y S VDD VSS
*.PININFO A:B Y:B S:I VDD:B VSS:B
XMN1 A S Y VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP1 A S_B Y VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN2 S_B S VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP2 S_B S VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS euler_tgate_2

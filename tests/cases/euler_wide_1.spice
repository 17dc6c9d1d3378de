* euler_wide_1 : inverter drawn as two equal devices a row, for the placement tests
* Devices with the same nets, gate and size are interchangeable, and take
* their names in sorted order from the left whatever the order of the lines.
.SUBCKT euler_wide_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN_B Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP_B Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN_A VSS A Y VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP_A Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ENDS euler_wide_1

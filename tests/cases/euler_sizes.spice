* euler_sizes : widths at and just past the reader's size range, 0.01 to 100 um
.SUBCKT at_low A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=10n l=0.13u
.ENDS
.SUBCKT below_low A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=9.9n l=0.13u
.ENDS
.SUBCKT at_high A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=100u l=0.13u
.ENDS
.SUBCKT above_high A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=100.01u l=0.13u
.ENDS
.SUBCKT metres A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=5e-07 l=1.3e-7 $ bare numbers are metres
XMP1 Y A VDD VDD sg13_lv_pmos w=0.74U l=0.13U ; upper-case suffix
.ENDS

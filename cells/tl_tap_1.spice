* tl_tap_1 : NWell tie to VDD, substrate tie to VSS
.subckt tl_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ends tl_tap_1

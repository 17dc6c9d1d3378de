* tl_fill_1 : one-site filler, rails and wells only
.subckt tl_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ends tl_fill_1

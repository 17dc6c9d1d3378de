* lef_fill_1 : filler schematic for the LEF writer tests
.SUBCKT lef_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

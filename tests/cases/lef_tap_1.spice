* lef_tap_1 : tap schematic for the LEF writer tests
.SUBCKT lef_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

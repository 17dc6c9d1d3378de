* euler_keeper_1 : inverter with a P keeper on its input, for the placement tests
* Two P devices and one N device fill two columns, so one column holds a P
* device alone. The P row is the path A, VDD, Y with 0 breaks. The empty N
* slot counts as 1 break. Total 1 break and 0 split columns.
.SUBCKT euler_keeper_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP1 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMP2 A Y VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ENDS euler_keeper_1

* floorplan_cases : small networks for the floor plan tests

* An inverter and an N device that pairs with nothing
.SUBCKT floorplan_lone A Y Z VDD VSS
*.PININFO A:I Y:O Z:O VDD:B VSS:B
XMN1 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP1 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN2 Z Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ENDS floorplan_lone

* Two-input multiplexer: the field between the polarities of S takes a
* break, where sharing Y would save one
.SUBCKT floorplan_mux2 A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
XMN0 S_B S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP0 S_B S VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN1 A0 S_B Y VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP1 A0 S Y VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN2 A1 S Y VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP2 A1 S_B Y VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ENDS floorplan_mux2

* The select S also drives an inverter to Z, which the poly bars do not reach
.SUBCKT floorplan_outside A S Y Z VDD VSS
*.PININFO A:I S:I Y:O Z:O VDD:B VSS:B
XMN0 S_B S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP0 S_B S VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN1 A S_B Y VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP1 A S Y VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN2 Z S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP2 Z S VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ENDS floorplan_outside

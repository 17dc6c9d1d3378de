* tl_cfglat_1 : configuration latch, transparent while GATE is high
.subckt tl_cfglat_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
* GATE_B, complement of GATE
XMN1 GATE_B GATE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP1 GATE_B GATE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* input transmission gate, on while GATE is high
XMN2 STORE GATE D VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP2 STORE GATE_B D VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* storage inverter, STORE to STORE_B
XMN3 STORE_B STORE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP3 STORE_B STORE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* clocked feedback inverter, STORE_B back to STORE, off while GATE is high
XMN4 STORE GATE_B FB_N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN5 FB_N STORE_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP4 STORE GATE FB_P VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP5 FB_P STORE_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* output buffer, Q follows STORE
XMN6 Q STORE_B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP6 Q STORE_B VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
.ends tl_cfglat_1

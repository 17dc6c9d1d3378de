* euler_faults : one fault in each subcircuit, for the schematic reader tests
* Every subcircuit but the last is closed, and the last one has no .ENDS.

.SUBCKT bad_nodes A Y VDD VSS
XMN1 Y A VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS

.SUBCKT bad_model A Y VDD VSS
XMN1 Y A VSS VSS sg13_hv_nmos w=0.50u l=0.13u ng=1 m=1
.ENDS

.SUBCKT bad_width A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.50x l=0.13u ng=1 m=1
.ENDS

.SUBCKT bad_unit A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.50 l=0.13u ng=1 m=1
.ENDS

.SUBCKT no_length A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.50u ng=1 m=1
.ENDS

.SUBCKT bad_multiplier A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=2
.ENDS

.SUBCKT bad_fingers A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2 m=1
.ENDS

.SUBCKT bad_count A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=one
.ENDS

.SUBCKT bad_parameter A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ad=0.1p
.ENDS

.SUBCKT bad_equals A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w= 0.50u l=0.13u
.ENDS

.SUBCKT bad_order A Y VDD VSS
XMN1 Y A VSS w=0.50u VSS sg13_lv_nmos l=0.13u
.ENDS

.SUBCKT bad_twice A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u w=0.60u
.ENDS

.SUBCKT bad_element A Y VDD VSS
R1 A Y 1k
.ENDS

.SUBCKT bad_control A Y VDD VSS
.param size=1
.ENDS

.SUBCKT same_name A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
xmn1 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ENDS

.SUBCKT same_net A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMP1 y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ENDS

.SUBCKT empty_cell A Y VDD VSS
.ENDS

.SUBCKT defined_twice A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ENDS
.SUBCKT defined_twice A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ENDS

.SUBCKT nested_outer A Y VDD VSS
.SUBCKT nested_inner A Y VDD VSS
.ENDS
.ENDS

.SUBCKT no_ends A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u

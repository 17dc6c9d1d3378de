* tables_inv_open : tl_inv_1 whose output pin is not connected to its devices
*
* The inverter drives an inner net, and Y is held at VSS through 1 MOhm, so a
* measurement of Y never crosses its thresholds.
.subckt tl_inv_1 A Y VDD VSS
X0 inner A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 inner A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
Rhold Y VSS 1e6
.ends tl_inv_1

* A diode card like the kit's antenna cell, and an X instance of a model that is nowhere

.subckt antenna_like A VDD VSS
XD1 VSS A dantenna l=780n w=780n m=1
.ends

.subckt inv_ok Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

.subckt resistor_card Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
R0 Y A 1k
.ends

.subckt high_voltage_device Y A VDD VSS
XN0 Y A VSS VSS sg13_hv_nmos w=640.00n l=450.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

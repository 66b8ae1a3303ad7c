* Two levels of hierarchy, parent ahead of child, net3 local to both top and buf2

.subckt top Z A B VDD VSS
XB0 net3 A VDD VSS buf2
XI0 Z net3 VDD VSS inv
XN9 Z B VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
.ends

.subckt buf2 X A VDD VSS
X1 net3 A VDD VSS inv
X2 X net3 VDD VSS inv m=2
.ends

.subckt inv y a vdd vss
XN0 Y A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=2 m=1
.ends

.subckt wrong_port_count Y A VDD VSS
X1 Y A VDD inv
.ends

.subckt instance_parameter Y A VDD VSS
X1 Y A VDD VSS inv wn=1u
.ends

.subckt ground_node Y A VDD
XN0 Y A 0 0 sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

.subckt top_of_ground Y A VDD
X1 Y A VDD ground_node
.ends

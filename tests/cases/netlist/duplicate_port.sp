* A port named twice, and a port named twice with different case

.subckt nand_twice Y A A VDD VSS
XN0 Y A net1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XN1 net1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

.subckt rail_twice Y A VDD vdd VSS
XN0 Y A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

* Hand-made cells for arc discovery tests

* Pull-up on A and pull-down on B: A=0 B=1 fights, A=1 B=0 floats
.subckt fight_1 Y A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n ng=1 m=1
XN0 Y B VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
.ends

* Tri-state inverter enabled while EN is high
.subckt einv_en Z A EN VDD VSS
XP0 ENB EN VDD VDD sg13_lv_pmos w=1u l=130n ng=1 m=1
XN0 ENB EN VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
XP1 n1 ENB VDD VDD sg13_lv_pmos w=1u l=130n ng=1 m=1
XP2 Z A n1 VDD sg13_lv_pmos w=1u l=130n ng=1 m=1
XN2 Z A n2 VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
XN1 n2 EN VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
.ends

* Cross-coupled NOR latch
.subckt srlatch Q QN R S VDD VSS
XP0 p0 R VDD VDD sg13_lv_pmos w=1u l=130n ng=1 m=1
XP1 Q QN p0 VDD sg13_lv_pmos w=1u l=130n ng=1 m=1
XN0 Q R VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
XN1 Q QN VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
XP2 p2 S VDD VDD sg13_lv_pmos w=1u l=130n ng=1 m=1
XP3 QN Q p2 VDD sg13_lv_pmos w=1u l=130n ng=1 m=1
XN2 QN S VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
XN3 QN Q VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
.ends

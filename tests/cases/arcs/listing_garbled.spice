* The listing cells with a transistor of three nodes in anand2, which must
* fail the listing rather than refuse one cell

.subckt zinv Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
.ends

.subckt fill VDD VSS
.ends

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

.subckt anand2 Y A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n ng=1 m=1
XP1 Y B VDD sg13_lv_pmos w=1u l=130n ng=1 m=1
XN0 Y A n1 VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
XN1 n1 B VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
.ends

.subckt decap VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=420n l=1u ng=1 m=1
XP0 VDD VSS VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends

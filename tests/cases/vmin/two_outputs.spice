* Y = !A and X = A on one cell, and the Y stage alone
.subckt sg13g2_two_1 X Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 X Y VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 X Y VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
.subckt sg13g2_one_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

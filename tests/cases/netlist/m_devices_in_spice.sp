* M cards of the kit models next to X cards

.subckt inv_m Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

.subckt inv_x Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

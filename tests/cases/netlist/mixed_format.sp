* CDL pin annotation over SPICE-style X transistors

.subckt inv_mixed Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XN0 Y A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

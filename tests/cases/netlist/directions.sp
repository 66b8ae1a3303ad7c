* Port directions from connectivity

.subckt gate_then_channel Y A VDD VSS
XN1 net1 Y VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP1 net1 Y VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

.subckt channel_then_gate Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XN1 net1 Y VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP1 net1 Y VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

.subckt source_port Y A VDD VSS
XN0 net1 A Y VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

.subckt spare_port Y A NC VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

.subckt bulk_port Y A VB VDD VSS
XN0 Y A VSS VB sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

.subckt lower_case_rails Y A vdd vss
XN0 Y A vss vss sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 Y A vdd vdd sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

.subckt no_vdd Y A VPWR VSS
XN0 Y A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 Y A VPWR VPWR sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

.subckt no_vss Y A VDD GND
XN0 Y A GND GND sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

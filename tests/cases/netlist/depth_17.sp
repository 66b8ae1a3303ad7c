* Instance chain 17 levels deep below chain_17

.subckt chain_17 Y A VDD VSS
X1 Y A VDD VSS chain_17_1
.ends

.subckt chain_17_1 Y A VDD VSS
X1 Y A VDD VSS chain_17_2
.ends

.subckt chain_17_2 Y A VDD VSS
X1 Y A VDD VSS chain_17_3
.ends

.subckt chain_17_3 Y A VDD VSS
X1 Y A VDD VSS chain_17_4
.ends

.subckt chain_17_4 Y A VDD VSS
X1 Y A VDD VSS chain_17_5
.ends

.subckt chain_17_5 Y A VDD VSS
X1 Y A VDD VSS chain_17_6
.ends

.subckt chain_17_6 Y A VDD VSS
X1 Y A VDD VSS chain_17_7
.ends

.subckt chain_17_7 Y A VDD VSS
X1 Y A VDD VSS chain_17_8
.ends

.subckt chain_17_8 Y A VDD VSS
X1 Y A VDD VSS chain_17_9
.ends

.subckt chain_17_9 Y A VDD VSS
X1 Y A VDD VSS chain_17_10
.ends

.subckt chain_17_10 Y A VDD VSS
X1 Y A VDD VSS chain_17_11
.ends

.subckt chain_17_11 Y A VDD VSS
X1 Y A VDD VSS chain_17_12
.ends

.subckt chain_17_12 Y A VDD VSS
X1 Y A VDD VSS chain_17_13
.ends

.subckt chain_17_13 Y A VDD VSS
X1 Y A VDD VSS chain_17_14
.ends

.subckt chain_17_14 Y A VDD VSS
X1 Y A VDD VSS chain_17_15
.ends

.subckt chain_17_15 Y A VDD VSS
X1 Y A VDD VSS chain_17_16
.ends

.subckt chain_17_16 Y A VDD VSS
X1 Y A VDD VSS chain_17_17
.ends

.subckt chain_17_17 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

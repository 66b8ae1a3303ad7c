* Instance chain 16 levels deep below chain_16

.subckt chain_16 Y A VDD VSS
X1 Y A VDD VSS chain_16_1
.ends

.subckt chain_16_1 Y A VDD VSS
X1 Y A VDD VSS chain_16_2
.ends

.subckt chain_16_2 Y A VDD VSS
X1 Y A VDD VSS chain_16_3
.ends

.subckt chain_16_3 Y A VDD VSS
X1 Y A VDD VSS chain_16_4
.ends

.subckt chain_16_4 Y A VDD VSS
X1 Y A VDD VSS chain_16_5
.ends

.subckt chain_16_5 Y A VDD VSS
X1 Y A VDD VSS chain_16_6
.ends

.subckt chain_16_6 Y A VDD VSS
X1 Y A VDD VSS chain_16_7
.ends

.subckt chain_16_7 Y A VDD VSS
X1 Y A VDD VSS chain_16_8
.ends

.subckt chain_16_8 Y A VDD VSS
X1 Y A VDD VSS chain_16_9
.ends

.subckt chain_16_9 Y A VDD VSS
X1 Y A VDD VSS chain_16_10
.ends

.subckt chain_16_10 Y A VDD VSS
X1 Y A VDD VSS chain_16_11
.ends

.subckt chain_16_11 Y A VDD VSS
X1 Y A VDD VSS chain_16_12
.ends

.subckt chain_16_12 Y A VDD VSS
X1 Y A VDD VSS chain_16_13
.ends

.subckt chain_16_13 Y A VDD VSS
X1 Y A VDD VSS chain_16_14
.ends

.subckt chain_16_14 Y A VDD VSS
X1 Y A VDD VSS chain_16_15
.ends

.subckt chain_16_15 Y A VDD VSS
X1 Y A VDD VSS chain_16_16
.ends

.subckt chain_16_16 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ends

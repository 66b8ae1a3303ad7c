************************************************************************
* CDL hierarchy with the slash form of subcircuit calls
************************************************************************

.SUBCKT inv_cdl Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
.ENDS

.SUBCKT buf_cdl X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
XI0 net1 A VDD VSS / inv_cdl $PINS Y=net1 A=A VDD=VDD VSS=VSS
XI1 X net1 VDD VSS /inv_cdl
.ENDS

* ring_a and ring_b instantiate each other, self_loop instantiates itself

.subckt ring_a Y A VDD VSS
X1 Y A VDD VSS ring_b
.ends

.subckt ring_b Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
X1 Y A VDD VSS ring_a
.ends

.subckt self_loop Y A VDD VSS
X1 Y A VDD VSS self_loop
.ends

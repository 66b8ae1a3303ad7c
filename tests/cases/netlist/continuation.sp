* Continuation lines, comment lines, inline comments, case and spacing

.SUBCKT Nand2_Cont Y A
+ B VDD VSS
XN0 Y A net1 VSS
* a comment line between a card and its continuation
+ SG13_LV_NMOS W = 640.00N L=130.00n
+	NG=2 $ fingers
+ M=1 ; multiplier
XN1 net1 B vss VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1 $ rail spelt in lower case
	XP0 Y A VDD VDD sg13_lv_pmos w =1.000U l= 130.00N ng=1 m=1
XP1 y B VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
.ENDS Nand2_Cont

* probearc reference net of the driver waveform, at tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option num_threads=1

* SUPPLIES AND INPUT
* The input is a straight ramp of 50 ps from 20% to 80%. Four stages of the
* chain lie between it and the net that is read, n4.
.param vstart=0 vend=1.2
VDD vdd 0 1.2
VSS vss 0 0
VIN n0 0 PWL(0 {vstart} 100p {vstart} 183.333p {vend})

* CHAIN
* Seven sg13g2_inv_1. Every net after the first stage drives the next stage
* and three copies of it, each copy drives one more sg13g2_inv_1 with its
* output open, and the end net carries the same fanout.
XS1 n1 n0 vdd vss sg13g2_inv_1
XS2 n2 n1 vdd vss sg13g2_inv_1
XS3 n3 n2 vdd vss sg13g2_inv_1
XS4 n4 n3 vdd vss sg13g2_inv_1
XS5 n5 n4 vdd vss sg13g2_inv_1
XS6 n6 n5 vdd vss sg13g2_inv_1
XS7 n7 n6 vdd vss sg13g2_inv_1
XC1_1 c1_1 n1 vdd vss sg13g2_inv_1
XL1_1 l1_1 c1_1 vdd vss sg13g2_inv_1
XC1_2 c1_2 n1 vdd vss sg13g2_inv_1
XL1_2 l1_2 c1_2 vdd vss sg13g2_inv_1
XC1_3 c1_3 n1 vdd vss sg13g2_inv_1
XL1_3 l1_3 c1_3 vdd vss sg13g2_inv_1
XC2_1 c2_1 n2 vdd vss sg13g2_inv_1
XL2_1 l2_1 c2_1 vdd vss sg13g2_inv_1
XC2_2 c2_2 n2 vdd vss sg13g2_inv_1
XL2_2 l2_2 c2_2 vdd vss sg13g2_inv_1
XC2_3 c2_3 n2 vdd vss sg13g2_inv_1
XL2_3 l2_3 c2_3 vdd vss sg13g2_inv_1
XC3_1 c3_1 n3 vdd vss sg13g2_inv_1
XL3_1 l3_1 c3_1 vdd vss sg13g2_inv_1
XC3_2 c3_2 n3 vdd vss sg13g2_inv_1
XL3_2 l3_2 c3_2 vdd vss sg13g2_inv_1
XC3_3 c3_3 n3 vdd vss sg13g2_inv_1
XL3_3 l3_3 c3_3 vdd vss sg13g2_inv_1
XC4_1 c4_1 n4 vdd vss sg13g2_inv_1
XL4_1 l4_1 c4_1 vdd vss sg13g2_inv_1
XC4_2 c4_2 n4 vdd vss sg13g2_inv_1
XL4_2 l4_2 c4_2 vdd vss sg13g2_inv_1
XC4_3 c4_3 n4 vdd vss sg13g2_inv_1
XL4_3 l4_3 c4_3 vdd vss sg13g2_inv_1
XC5_1 c5_1 n5 vdd vss sg13g2_inv_1
XL5_1 l5_1 c5_1 vdd vss sg13g2_inv_1
XC5_2 c5_2 n5 vdd vss sg13g2_inv_1
XL5_2 l5_2 c5_2 vdd vss sg13g2_inv_1
XC5_3 c5_3 n5 vdd vss sg13g2_inv_1
XL5_3 l5_3 c5_3 vdd vss sg13g2_inv_1
XC6_1 c6_1 n6 vdd vss sg13g2_inv_1
XL6_1 l6_1 c6_1 vdd vss sg13g2_inv_1
XC6_2 c6_2 n6 vdd vss sg13g2_inv_1
XL6_2 l6_2 c6_2 vdd vss sg13g2_inv_1
XC6_3 c6_3 n6 vdd vss sg13g2_inv_1
XL6_3 l6_3 c6_3 vdd vss sg13g2_inv_1
XC7_1 c7_1 n7 vdd vss sg13g2_inv_1
XL7_1 l7_1 c7_1 vdd vss sg13g2_inv_1
XC7_2 c7_2 n7 vdd vss sg13g2_inv_1
XL7_2 l7_2 c7_2 vdd vss sg13g2_inv_1
XC7_3 c7_3 n7 vdd vss sg13g2_inv_1
XL7_3 l7_3 c7_3 vdd vss sg13g2_inv_1
XC7_4 c7_4 n7 vdd vss sg13g2_inv_1
XL7_4 l7_4 c7_4 vdd vss sg13g2_inv_1

.control
set noaskquit
set wr_singlescale
tran 0.1p 3n 0 0.1p
wrdata rise.txt v(n4)
alterparam vstart=1.2
alterparam vend=0
reset
tran 0.1p 3n 0 0.1p
wrdata fall.txt v(n4)
quit
.endc
.end

* Timed-path chain of xnor2_1, nor4_2, a221oi_1 and mux4_1 at transistor level
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option num_threads=1

* SUPPLIES AND CONSTANTS
VDD vdd 0 1.2
VSS vss 0 0
VONE one 0 1.2
VZERO zero 0 0

* INPUT
* Rail-to-rail ramp of 0.1 ns / 0.6 = 166.67 ps, so 20% to 80% takes 0.1 ns.
VIN in 0 PWL(0 0 1n 0 1.16667n 1.2 6n 1.2 6.16667n 0)

* SHORT CHAIN
* Side inputs are tied as in chain.v.
Xs1 s1 in one vdd vss sg13g2_xnor2_1
Xs2 s2 s1 zero zero zero vdd vss sg13g2_nor4_2
Xs3 s3 s2 one one zero zero vdd vss sg13g2_a221oi_1
Xs4 out s3 zero zero zero zero zero vdd vss sg13g2_mux4_1
Cout out 0 10f

* LONG CHAIN
Xl1 l1 in one vdd vss sg13g2_xnor2_1
Xl2 l2 l1 zero zero zero vdd vss sg13g2_nor4_2
Xl3 l3 l2 one one zero zero vdd vss sg13g2_a221oi_1
Xl4 l4 l3 zero zero zero zero zero vdd vss sg13g2_mux4_1
Xl5 l5 l4 one vdd vss sg13g2_xnor2_1
Xl6 l6 l5 zero zero zero vdd vss sg13g2_nor4_2
Xl7 l7 l6 one one zero zero vdd vss sg13g2_a221oi_1
Xl8 out_long l7 zero zero zero zero zero vdd vss sg13g2_mux4_1
Cout_long out_long 0 10f

.control
tran 2p 11n 0 10p
meas tran path_rise trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1
meas tran path_fall trig v(in) val=0.6 fall=1 targ v(out) val=0.6 fall=1
meas tran path_long_rise trig v(in) val=0.6 rise=1 targ v(out_long) val=0.6 rise=1
meas tran path_long_fall trig v(in) val=0.6 fall=1 targ v(out_long) val=0.6 fall=1
echo probearc path rise = $&path_rise
echo probearc path fall = $&path_fall
echo probearc path long_rise = $&path_long_rise
echo probearc path long_fall = $&path_long_fall
quit
.endc
.end

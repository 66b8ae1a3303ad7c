* nor4_2 Y rising as A falls from 1.2 V, B C D low, 285 ps slew, 3.65 fF, fixed 0.2 ps step.
* A follows the edge given by the test from 100 ps, 475 ps per rail-to-rail ramp.
.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25
.option num_threads=1

VPOWER vdd 0 1.2
VA a 0 PWL(0 1.2 {{edge}})
VB b 0 0
VC c 0 0
VD d 0 0
CY y 0 3.65f
XNOR4 y a b c d vdd 0 sg13g2_nor4_2

.control
set noaskquit
echo probearc begin hand
tran 0.2p 1.5n 0 0.2p
meas tran a_half when v(a)=0.6 fall=1
meas tran y_half when v(y)=0.6 rise=1
meas tran y_low when v(y)=0.24 rise=1
meas tran y_high when v(y)=0.96 rise=1
let delay = y_half - a_half
let transition = y_high - y_low
echo probearc hand delay = $&delay
echo probearc hand transition = $&transition
echo probearc end hand
quit
.endc
.end

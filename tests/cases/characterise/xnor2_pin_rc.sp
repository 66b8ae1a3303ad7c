* xnor2_1 pin A charged through 20 kohm, B high, Y loaded with 1 fF
.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25
.option num_threads=1

VDD vdd 0 1.2
VSS vss 0 0
VSTEP drive 0 PWL(0 0 50p 0 51p 1.2)
RDRIVE drive a 20k
VB b 0 1.2
CY y 0 1f
XDUT y a b vdd vss sg13g2_xnor2_1

.control
set noaskquit
echo probearc begin rc
tran 0.2p 3n 0 0.2p
meas tran t_charged when v(a)=0.758496 rise=1
let capacitance = (t_charged - 50.5p) / 20k
echo probearc rc capacitance = $&capacitance
echo probearc end rc
quit
.endc
.end

* xnor2_1 single rising edge at a fixed fine step, B high
.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25
.option num_threads=1

VDD vdd 0 1.2
VSS vss 0 0
VA a 0 PWL(0 0 100p 0 433.333p 1.2)
VB b 0 1.2
CY y 0 50f
XDUT y a b vdd vss sg13g2_xnor2_1

.control
set noaskquit
echo probearc begin single
tran 0.5p 2n 0 0.5p
meas tran t_in when v(a)=0.6 rise=1
meas tran t_out when v(y)=0.6 rise=1
meas tran t_low when v(y)=0.24 rise=1
meas tran t_high when v(y)=0.96 rise=1
let delay = t_out - t_in
let transition = t_high - t_low
echo probearc single delay = $&delay
echo probearc single transition = $&transition
echo probearc end single
quit
.endc
.end

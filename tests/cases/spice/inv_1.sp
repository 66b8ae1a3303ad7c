* sg13g2_inv_1 falling output at two loads
.option num_threads=1
.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.param cl={{load_p1}}
.temp 27

VDD vdd 0 1.2
VSS vss 0 0
VIN a 0 PWL(0 0 100p 0 130p 1.2)
XDUT y a vdd vss sg13g2_inv_1
CL y vss {cl}
.tran 1p 500p

.control
echo probearc begin p1
run
meas tran tphl trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran tf trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
let load = @cl[capacitance]
echo probearc p1 echo_load = $&load
echo probearc p1 tphl = $&tphl
echo probearc p1 tf = $&tf
echo probearc end p1

echo probearc begin p2
alterparam cl={{load_p2}}
reset
run
meas tran tphl trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran tf trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
let load = @cl[capacitance]
echo probearc p2 echo_load = $&load
echo probearc p2 tphl = $&tphl
echo probearc p2 tf = $&tf
echo probearc end p2
quit
.endc
.end

* ebufn_2 output Z with the driver disabled, small-signal capacitance at VDD/2
.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25
.option num_threads=1
.param level_a=0

VDD vdd 0 1.2
VSS vss 0 0
VTE te_b 0 1.2
VA a 0 {level_a}
VZ z 0 DC 0.6 AC 1
XDUT z a te_b vdd vss sg13g2_ebufn_2

* ngspice counts i(vz) from z through the source, so the current into the pin
* is -i(vz) and C = -Im(i(vz)) / (2 pi f) at 10 MHz.
.control
set noaskquit
echo probearc begin a0
ac lin 1 10meg 10meg
let capacitance = -imag(i(vz)) / (2 * pi * frequency)
echo probearc a0 capacitance = $&capacitance
echo probearc end a0

echo probearc begin a1
alterparam level_a = 1.2
reset
ac lin 1 10meg 10meg
let capacitance = -imag(i(vz)) / (2 * pi * frequency)
echo probearc a1 capacitance = $&capacitance
echo probearc end a1
quit
.endc
.end

* probearc design-path {{name}}: {{description}}
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
* noopiter: the operating point starts with gmin stepping. A path deck holds
* many cells whose outputs are open, and on the release chain with a fanout
* of four at slow_1p08V_125C the first plain Newton iteration found a singular
* matrix before gmin stepping reached the same solution as it does here.
* rshunt: 1 Tohm from every node to ground keeps the matrix regular while gmin
* stepping runs, because on the nor4_2 D chain's fully loaded twin at
* slow_1p08V_125C (hundreds of open outputs) dynamic gmin stepping met a
* singular matrix. It draws about 1 pA at the rail.
.option num_threads=1 noopiter rshunt=1e12

* SUPPLIES AND TIES
VDD vdd 0 {{vdd}}
VSS vss 0 0
VTIE_HIGH tie_high 0 {{vdd}}
VTIE_LOW tie_low 0 0

* PATH INPUT
* The library's driver waveform, scaled by {{ramp}} s per rail-to-rail ramp,
* spends the set transition of {{slew}} s between the slew thresholds. The run
* starts from the DC operating point.
VIN p0 0 PWL(0 {{from_level}} {{edge}})

* PATH CELLS
{{stages}}
* OTHER CELLS ON PATH NETS AND THEIR FAN-OUT
{{others}}
* OUTPUT PORTS
{{output_loads}}
{{held}}
.control
set noaskquit
echo probearc begin {{tag}}
stop when time > {{edge_end}} when v({{endpoint}}) {{stop_condition}}
tran {{step}} {{stop}} 0 {{step}}
meas tran input_low when v(p0)={{input_low}} {{input_edge}}=1
meas tran input_high when v(p0)={{input_high}} {{input_edge}}=1
meas tran cross_0 when v(p0)={{input_mid}} {{input_edge}}=1
{{crossings}}
let echo_slew = abs(input_high - input_low) / {{derate}}
let echo_vdd = v(vdd)[0]
let output_start = v({{endpoint}})[0]
let output_end = v({{endpoint}})[length(v({{endpoint}})) - 1]
{{arrivals}}
echo probearc {{tag}} echo_slew = $&echo_slew
echo probearc {{tag}} echo_vdd = $&echo_vdd
echo probearc {{tag}} output_start = $&output_start
echo probearc {{tag}} output_end = $&output_end
{{prints}}
destroy all
echo probearc end {{tag}}
quit
.endc
.end

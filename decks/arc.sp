* probearc {{cell}} arc {{related}} to {{output}} at {{corner}}
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.option num_threads=1
.param vdd={{vdd}} ramp=10p t0=20p load=1f v_from=0 v_to={{vdd}}
{{side_params}}

VDD vdd 0 {vdd}
VSS vss 0 0
VIN {{related}} 0 PWL(0 {v_from} {{input_pwl}})
{{side_sources}}
CLOAD {{output}} 0 {load}
{{hold}}XDUT {{ports}} {{cell}}

* Each point ends with a drain: after `delete all`, a 2 ps transient takes
* the stop that ngspice keeps pending when a stop condition is met on the last
* step of a transient, which would otherwise stop the next point's transient
* at time zero. With no stop pending the drain runs to its end.
.control
set noaskquit
{{points}}
quit
.endc
.end

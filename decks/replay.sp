* probearc replay of {{cell}} {{related}} to {{output}} at {{corner}}
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.option num_threads=1
.param supply={{vdd}}
.param edge_from=0 edge_to={{vdd}} edge_delay=25p edge_ramp=100p load_cap=1f
{{side_params}}

VSUPPLY vdd 0 {supply}
VEDGE {{related}} 0 PWL(0 {edge_from} {{edge_pwl}})
{{side_sources}}
{{hold}}CREPLAY {{output}} 0 {load_cap}
XCELL {{nets}} {{cell}}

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

* probearc {{cell}} disable {{related}} to {{output}} at {{corner}}
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.option num_threads=1
.param vdd={{vdd}} ramp=10p t0=20p v_from=0 v_to={{vdd}}
{{side_params}}

VDD vdd 0 {vdd}
VSS vss 0 0
VIN {{related}} 0 PWL(0 {v_from} {{input_pwl}})
{{side_sources}}
* The output is held at mid-rail, so the load plays no part
VHOLD {{output}} 0 {vdd/2}
XDUT {{ports}} {{cell}}

.control
set noaskquit
{{points}}
quit
.endc
.end

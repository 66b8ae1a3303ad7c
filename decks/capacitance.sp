* probearc {{cell}} input capacitance of {{pin}} at {{corner}}
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.option num_threads=1
.param vdd={{vdd}} ramp=10p t0=20p t1=1n
{{side_params}}

VDD vdd 0 {vdd}
VSS vss 0 0
VIN {{pin}} 0 PWL(0 0 {{rise_edge}} {{fall_edge}})
{{side_sources}}
{{loads}}
XDUT {{ports}} {{cell}}

.control
set noaskquit
{{points}}
quit
.endc
.end

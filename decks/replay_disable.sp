* probearc disable replay of {{cell}} {{related}} to {{output}} at {{corner}}
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.option num_threads=1
.param supply={{vdd}}
.param edge_from=0 edge_to={{vdd}} edge_delay=100p edge_ramp=100p pin_cap=1f
{{side_params}}

VSUPPLY vdd 0 {supply}
VEDGE {{related}} 0 PWL(0 {edge_from} {{edge_pwl}})
{{side_sources}}
* The pin is held at mid-rail, so its capacitor draws no current
VMIDRAIL midrail 0 {supply/2}
VAMMETER midrail {{output}} 0
CPIN {{output}} 0 {pin_cap}
XCELL {{nets}} {{cell}}

.control
set noaskquit
{{points}}
quit
.endc
.end

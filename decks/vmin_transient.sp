* probearc Vmin transient of {{cell}} {{related}} to {{output}} at {{corner}}, {{hold}} s holds
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.option num_threads=1

VDD vdd 0 {{vdd}}
VSS vss 0 0
VRAMP ramp 0 PWL(0 0 {{rise_start}} 0 {{rise_end}} 1 {{fall_start}} 1 {{fall_end}} 0 {{stop}} 0)
B{{related}} {{related}} 0 V = v(vdd) * v(ramp)
{{side_sources}}
XDUT {{ports}} {{cell}}

.control
set noaskquit
{{points}}
quit
.endc
.end

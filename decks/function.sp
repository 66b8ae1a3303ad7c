* probearc {{cell}} function proof of {{output}} at {{corner}}
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.option num_threads=1
.param vdd={{vdd}} rhold=1e12
{{input_params}}

VDD vdd 0 {vdd}
VSS vss 0 0
{{input_sources}}
VHOLD hold 0 {vdd/2}
RHOLD {{output}} hold {rhold}
XDUT {{ports}} {{cell}}

.control
set noaskquit
{{points}}
quit
.endc
.end

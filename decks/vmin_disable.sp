* probearc Vmin disable check of {{cell}} {{related}} to {{output}} at {{corner}}
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.option num_threads=1

VDD vdd 0 {{vdd}}
VSS vss 0 0
* enabled copy, held at the rail that it does not drive
{{enabled}}
* disabled copies, held at ground and at VDD
{{disabled_low}}
{{disabled_high}}

.control
set noaskquit
{{points}}
quit
.endc
.end

* probearc Vmin sample of {{cell}} at {{corner}}, seed {{seed}}, {{section}}
.option seed={{seed}}
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.option num_threads=1

VDD vdd 0 {{vdd}}
VSS vss 0 0
{{probes}}
* two identical nFETs and pFETs on their own supplies
VG gn 0 0
EP gp 0 gn 0 -1
{{pairs}}
.end

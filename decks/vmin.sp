* probearc Vmin judge of {{cell}} at {{corner}}
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.option num_threads=1

VDD vdd 0 {{vdd}}
VSS vss 0 0
{{probes}}
.end

* probearc Vt at |Vds| {{vds}} V, {{section}} at {{corner}}, seed {{seed}}
.option seed={{seed}}
.include {{models}}
.temp {{temperature}}
.option num_threads=1

VG gn 0 0
EP gp 0 gn 0 -1
{{devices}}

.control
set noaskquit
echo probearc begin {{tag}}
dc VG 0 {{vdd}} {{gate_step}}
let echo_gate_last = v(gn)[length(v(gn)) - 1]
echo probearc {{tag}} echo_gate_last = $&echo_gate_last
{{measures}}
echo probearc end {{tag}}
quit
.endc
.end

* probearc {{model}} gate sweeps at {{corner}}
.include {{models}}
.temp {{temperature}}
.option num_threads=1
.param w=1u l=0.13u ng=1 vds=0

VG g 0 0
VD d 0 {vds}
VS s 0 0
XM d g s 0 {{model}} w={w} l={l} ng={ng}

.control
set noaskquit
{{points}}
quit
.endc
.end

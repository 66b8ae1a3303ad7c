* ebufn_2 TE_B falling to Z falling at tt, 25 C, 0.0966 ns slew, external load {{external}}
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option num_threads=1

* 0.0966 ns between 20% and 80% is a 161 ps ramp from rail to rail. With A
* low the enabled driver pulls Z down from VDD, where .ic holds it until the
* transient starts.
VPOWER vdd 0 1.2
VTE te_b 0 PWL(0 1.2 200p 1.2 361p 0)
VA a 0 0
CEXT z 0 {{external}}
XDUT z a te_b vdd 0 sg13g2_ebufn_2
.ic v(z)=1.2

.control
set noaskquit
echo probearc begin hand
tran 0.1p 1.5n 0 0.1p
meas tran te_half when v(te_b)=0.6 fall=1
meas tran z_half when v(z)=0.6 fall=1
let delay = z_half - te_half
let z_start = v(z)[0]
echo probearc hand delay = $&delay
echo probearc hand z_start = $&z_start
echo probearc end hand
quit
.endc
.end

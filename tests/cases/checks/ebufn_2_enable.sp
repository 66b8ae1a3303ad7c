* probearc replay of sg13g2_ebufn_2 TE_B to Z at tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option num_threads=1
.param supply=1.2
.param edge_from=0 edge_to=1.2 edge_delay=25p edge_ramp=100p load_cap=1f
.param side_A=0


VSUPPLY vdd 0 {supply}
VEDGE TE_B 0 PULSE({edge_from} {edge_to} {edge_delay} {edge_ramp} {edge_ramp} 1 2)
VHOLD_A A 0 {side_A}

.param hold_level=0
.ic v(Z)={hold_level}
CREPLAY Z 0 {load_cap}
XCELL Z A TE_B vdd 0 sg13g2_ebufn_2

.control
set noaskquit
echo probearc begin e0
alterparam edge_from = 1.2
alterparam edge_to = 0
alterparam edge_delay = 2.5e-11
alterparam edge_ramp = 1.61e-10
alterparam load_cap = 1e-14
alterparam side_A = 0

alterparam hold_level = 1.2
reset
delete all
stop when time gt 1.86e-10 when v(Z) lt 0.12
tran 6e-13 3.46e-10 0 6e-13
meas tran cross_in_mid when v(TE_B)=0.6 cross=1
meas tran cross_in_low when v(TE_B)=0.24 cross=1
meas tran cross_in_high when v(TE_B)=0.96 cross=1
meas tran cross_out_mid when v(Z)=0.6 cross=1
meas tran cross_out_low when v(Z)=0.24 cross=1
meas tran cross_out_high when v(Z)=0.96 cross=1
let input_span = abs(cross_in_high - cross_in_low)
let delay_span = cross_out_mid - cross_in_mid
let output_span = cross_out_high - cross_out_low
let input_start = v(TE_B)[0]
let output_start = v(Z)[0]
let supply_start = v(vdd)[0]
let load_value = @creplay[capacitance]
let hold_A = v(A)[0]

echo probearc e0 delay = $&delay_span
echo probearc e0 span = $&output_span
echo probearc e0 output_start = $&output_start
echo probearc e0 echo_slew = $&input_span
echo probearc e0 echo_load = $&load_value
echo probearc e0 echo_vdd = $&supply_start
echo probearc e0 echo_input_start = $&input_start
echo probearc e0 echo_side_A = $&hold_A

destroy all
echo probearc end e0
echo probearc begin e1
alterparam edge_from = 1.2
alterparam edge_to = 0
alterparam edge_delay = 2.5e-11
alterparam edge_ramp = 1.61e-10
alterparam load_cap = 1e-14
alterparam side_A = 1.2

alterparam hold_level = 0
reset
delete all
stop when time gt 1.86e-10 when v(Z) gt 1.08
tran 6e-13 3.46e-10 0 6e-13
meas tran cross_in_mid when v(TE_B)=0.6 cross=1
meas tran cross_in_low when v(TE_B)=0.24 cross=1
meas tran cross_in_high when v(TE_B)=0.96 cross=1
meas tran cross_out_mid when v(Z)=0.6 cross=1
meas tran cross_out_low when v(Z)=0.24 cross=1
meas tran cross_out_high when v(Z)=0.96 cross=1
let input_span = abs(cross_in_high - cross_in_low)
let delay_span = cross_out_mid - cross_in_mid
let output_span = cross_out_high - cross_out_low
let input_start = v(TE_B)[0]
let output_start = v(Z)[0]
let supply_start = v(vdd)[0]
let load_value = @creplay[capacitance]
let hold_A = v(A)[0]

echo probearc e1 delay = $&delay_span
echo probearc e1 span = $&output_span
echo probearc e1 output_start = $&output_start
echo probearc e1 echo_slew = $&input_span
echo probearc e1 echo_load = $&load_value
echo probearc e1 echo_vdd = $&supply_start
echo probearc e1 echo_input_start = $&input_start
echo probearc e1 echo_side_A = $&hold_A

destroy all
echo probearc end e1

quit
.endc
.end

* probearc disable replay of sg13g2_ebufn_2 TE_B to Z at tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option num_threads=1
.param supply=1.2
.param edge_from=0 edge_to=1.2 edge_delay=100p edge_ramp=100p pin_cap=1f
.param side_A=0


VSUPPLY vdd 0 {supply}
VEDGE TE_B 0 PULSE({edge_from} {edge_to} {edge_delay} {edge_ramp} {edge_ramp} 1 2)
VHOLD_A A 0 {side_A}

* The pin is held at mid-rail, so its capacitor draws no current
VMIDRAIL midrail 0 {supply/2}
VAMMETER midrail Z 0
CPIN Z 0 {pin_cap}
XCELL Z A TE_B vdd 0 sg13g2_ebufn_2

.control
set noaskquit
echo probearc begin e0
alterparam edge_from = 0
alterparam edge_to = 1.2
alterparam edge_delay = 1e-10
alterparam edge_ramp = 1.61e-10
alterparam pin_cap = 1e-14
alterparam side_A = 0

reset
delete all
tran 6e-13 4.21e-10 0 6e-13
meas tran pin_mean avg i(vammeter) from=2e-11 to=8e-11
meas tran pin_least min i(vammeter) from=2e-11 to=8e-11
meas tran pin_most max i(vammeter) from=2e-11 to=8e-11
let pin_share = i(vammeter) / pin_mean
meas tran edge_mid when v(TE_B)=0.6 cross=1
meas tran edge_low when v(TE_B)=0.24 cross=1
meas tran edge_high when v(TE_B)=0.96 cross=1
meas tran off_tenth when pin_share=0.1 fall=1
meas tran off_upper when pin_share=0.8 fall=1
meas tran off_lower when pin_share=0.2 fall=1
let off_delay = off_tenth - edge_mid
let off_span = off_lower - off_upper
let pin_spread = pin_most - pin_least
let share_last = pin_share[length(pin_share) - 1]
let edge_span = abs(edge_high - edge_low)
let edge_start = v(TE_B)[0]
let supply_start = v(vdd)[0]
let hold_start = v(Z)[0]
let cap_value = @cpin[capacitance]
let hold_A = v(A)[0]

echo probearc e0 delay = $&off_delay
echo probearc e0 span = $&off_span
echo probearc e0 enabled = $&pin_mean
echo probearc e0 enabled_spread = $&pin_spread
echo probearc e0 final_share = $&share_last
echo probearc e0 echo_slew = $&edge_span
echo probearc e0 echo_load = $&cap_value
echo probearc e0 echo_vdd = $&supply_start
echo probearc e0 echo_input_start = $&edge_start
echo probearc e0 echo_hold = $&hold_start
echo probearc e0 echo_side_A = $&hold_A

destroy all
echo probearc end e0
echo probearc begin e1
alterparam edge_from = 0
alterparam edge_to = 1.2
alterparam edge_delay = 1e-10
alterparam edge_ramp = 1.61e-10
alterparam pin_cap = 1e-14
alterparam side_A = 1.2

reset
delete all
tran 6e-13 4.21e-10 0 6e-13
meas tran pin_mean avg i(vammeter) from=2e-11 to=8e-11
meas tran pin_least min i(vammeter) from=2e-11 to=8e-11
meas tran pin_most max i(vammeter) from=2e-11 to=8e-11
let pin_share = i(vammeter) / pin_mean
meas tran edge_mid when v(TE_B)=0.6 cross=1
meas tran edge_low when v(TE_B)=0.24 cross=1
meas tran edge_high when v(TE_B)=0.96 cross=1
meas tran off_tenth when pin_share=0.1 fall=1
meas tran off_upper when pin_share=0.8 fall=1
meas tran off_lower when pin_share=0.2 fall=1
let off_delay = off_tenth - edge_mid
let off_span = off_lower - off_upper
let pin_spread = pin_most - pin_least
let share_last = pin_share[length(pin_share) - 1]
let edge_span = abs(edge_high - edge_low)
let edge_start = v(TE_B)[0]
let supply_start = v(vdd)[0]
let hold_start = v(Z)[0]
let cap_value = @cpin[capacitance]
let hold_A = v(A)[0]

echo probearc e1 delay = $&off_delay
echo probearc e1 span = $&off_span
echo probearc e1 enabled = $&pin_mean
echo probearc e1 enabled_spread = $&pin_spread
echo probearc e1 final_share = $&share_last
echo probearc e1 echo_slew = $&edge_span
echo probearc e1 echo_load = $&cap_value
echo probearc e1 echo_vdd = $&supply_start
echo probearc e1 echo_input_start = $&edge_start
echo probearc e1 echo_hold = $&hold_start
echo probearc e1 echo_side_A = $&hold_A

destroy all
echo probearc end e1

quit
.endc
.end

echo probearc begin {{tag}}
alterparam edge_from = {{from_level}}
alterparam edge_to = {{to_level}}
alterparam edge_delay = {{edge_delay}}
alterparam edge_ramp = {{edge_ramp}}
alterparam pin_cap = {{load}}
{{side_alters}}
reset
delete all
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran pin_mean avg i(vammeter) from={{steady_from}} to={{steady_to}}
meas tran pin_least min i(vammeter) from={{steady_from}} to={{steady_to}}
meas tran pin_most max i(vammeter) from={{steady_from}} to={{steady_to}}
let pin_share = i(vammeter) / pin_mean
meas tran edge_mid when v({{related}})={{in_mid}} cross=1
meas tran edge_low when v({{related}})={{in_low}} cross=1
meas tran edge_high when v({{related}})={{in_high}} cross=1
meas tran off_tenth when pin_share={{tenth_fraction}} fall=1
meas tran off_upper when pin_share={{upper_fraction}} fall=1
meas tran off_lower when pin_share={{lower_fraction}} fall=1
let off_delay = off_tenth - edge_mid
let off_span = off_lower - off_upper
let pin_spread = pin_most - pin_least
let share_last = pin_share[length(pin_share) - 1]
let edge_span = abs(edge_high - edge_low)
let edge_start = v({{related}})[0]
let supply_start = v(vdd)[0]
let hold_start = v({{output}})[0]
let cap_value = @cpin[capacitance]
{{side_lets}}
echo probearc {{tag}} delay = $&off_delay
echo probearc {{tag}} span = $&off_span
echo probearc {{tag}} enabled = $&pin_mean
echo probearc {{tag}} enabled_spread = $&pin_spread
echo probearc {{tag}} final_share = $&share_last
echo probearc {{tag}} echo_slew = $&edge_span
echo probearc {{tag}} echo_load = $&cap_value
echo probearc {{tag}} echo_vdd = $&supply_start
echo probearc {{tag}} echo_input_start = $&edge_start
echo probearc {{tag}} echo_hold = $&hold_start
{{side_prints}}
destroy all
echo probearc end {{tag}}

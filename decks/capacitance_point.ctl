echo probearc begin {{tag}}
alterparam ramp = {{ramp}}
alterparam t1 = {{t1}}
{{side_alters}}
reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran charge_rise integ i(VIN) from={{t_rise_from}} to={{t_rise_to}}
meas tran charge_fall integ i(VIN) from={{t_fall_from}} to={{t_fall_to}}
meas tran charge_rise_threshold integ i(VIN) from={{t_rise_from}} to={{t_rise_threshold}}
meas tran charge_fall_threshold integ i(VIN) from={{t_fall_from}} to={{t_fall_threshold}}
meas tran input_slew trig v({{pin}}) val={{input_slew_from}} rise=1 targ v({{pin}}) val={{input_slew_to}} rise=1
let echo_vdd = v(vdd)[0]
{{side_echoes}}
echo probearc {{tag}} charge_rise = $&charge_rise
echo probearc {{tag}} charge_fall = $&charge_fall
echo probearc {{tag}} charge_rise_threshold = $&charge_rise_threshold
echo probearc {{tag}} charge_fall_threshold = $&charge_fall_threshold
echo probearc {{tag}} echo_slew = $&input_slew
echo probearc {{tag}} echo_vdd = $&echo_vdd
{{side_prints}}
destroy all
echo probearc end {{tag}}

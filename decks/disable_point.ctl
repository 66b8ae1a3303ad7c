echo probearc begin {{tag}}
alterparam ramp = {{ramp}}
alterparam v_from = {{v_from}}
alterparam v_to = {{v_to}}
{{side_alters}}
reset
delete all
tran {{tstep}} {{tstop}} 0 {{tmax}}
let current_share = i(vhold) / i(vhold)[0]
meas tran delay trig v({{related}}) val={{input_mid}} {{input_edge}}=1 targ current_share val={{stop_share}} fall=1
meas tran share_upper when current_share={{upper_share}} fall=1
meas tran share_lower when current_share={{lower_share}} fall=1
meas tran input_slew trig v({{related}}) val={{input_slew_from}} {{input_edge}}=1 targ v({{related}}) val={{input_slew_to}} {{input_edge}}=1
let transition = share_lower - share_upper
let current_enabled = i(vhold)[0]
let share_end = current_share[length(current_share) - 1]
let echo_vdd = v(vdd)[0]
let echo_input_start = v({{related}})[0]
let echo_hold = v({{output}})[0]
{{side_echoes}}
echo probearc {{tag}} delay = $&delay
echo probearc {{tag}} transition = $&transition
echo probearc {{tag}} current_enabled = $&current_enabled
echo probearc {{tag}} share_end = $&share_end
echo probearc {{tag}} echo_slew = $&input_slew
echo probearc {{tag}} echo_vdd = $&echo_vdd
echo probearc {{tag}} echo_input_start = $&echo_input_start
echo probearc {{tag}} echo_hold = $&echo_hold
{{side_prints}}
destroy all
echo probearc end {{tag}}

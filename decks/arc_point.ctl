echo probearc begin {{tag}}
alterparam ramp = {{ramp}}
alterparam load = {{load}}
alterparam v_from = {{v_from}}
alterparam v_to = {{v_to}}
{{side_alters}}
{{hold_alter}}reset
delete all
stop when time > {{t_ramp_end}} when v({{output}}) {{stop_condition}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran delay trig v({{related}}) val={{input_mid}} {{input_edge}}=1 targ v({{output}}) val={{output_mid}} {{output_edge}}=1
meas tran transition trig v({{output}}) val={{transition_from}} {{output_edge}}=1 targ v({{output}}) val={{transition_to}} {{output_edge}}=1
meas tran level_start find v({{output}}) at={{t_start}}
meas tran input_slew trig v({{related}}) val={{input_slew_from}} {{input_edge}}=1 targ v({{related}}) val={{input_slew_to}} {{input_edge}}=1
let level_end = v({{output}})[length(v({{output}})) - 1]
let echo_load = @cload[capacitance]
let echo_vdd = v(vdd)[0]
let echo_input_start = v({{related}})[0]
{{side_echoes}}
echo probearc {{tag}} delay = $&delay
echo probearc {{tag}} transition = $&transition
echo probearc {{tag}} level_start = $&level_start
echo probearc {{tag}} level_end = $&level_end
echo probearc {{tag}} echo_slew = $&input_slew
echo probearc {{tag}} echo_load = $&echo_load
echo probearc {{tag}} echo_vdd = $&echo_vdd
echo probearc {{tag}} echo_input_start = $&echo_input_start
{{side_prints}}
destroy all
delete all
echo probearc drain {{tag}}
tran 1e-12 2e-12 0 1e-12
destroy all
echo probearc end {{tag}}

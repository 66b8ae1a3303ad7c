echo probearc begin {{tag}}
alterparam ramp = {{ramp}}
alterparam load = {{load}}
alterparam t1 = {{t1}}
{{side_alters}}
reset
delete all
stop when time > {{t1}} when v({{output}}) {{stop_condition}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran delay_a trig v({{related}}) val={{input_rise}} rise=1 targ v({{output}}) val={{output_a}} {{edge_a}}=1
meas tran slew_a trig v({{output}}) val={{slew_a_from}} {{edge_a}}=1 targ v({{output}}) val={{slew_a_to}} {{edge_a}}=1
meas tran delay_b trig v({{related}}) val={{input_fall}} fall=1 targ v({{output}}) val={{output_b}} {{edge_b}}=1
meas tran slew_b trig v({{output}}) val={{slew_b_from}} {{edge_b}}=1 targ v({{output}}) val={{slew_b_to}} {{edge_b}}=1
meas tran level_start find v({{output}}) at={{t_start}}
meas tran level_settled find v({{output}}) at={{t_settled}}
meas tran input_slew trig v({{related}}) val={{input_slew_from}} rise=1 targ v({{related}}) val={{input_slew_to}} rise=1
let echo_load = @cload[capacitance]
let echo_vdd = v(vdd)[0]
{{side_echoes}}
echo probearc {{tag}} delay_a = $&delay_a
echo probearc {{tag}} slew_a = $&slew_a
echo probearc {{tag}} delay_b = $&delay_b
echo probearc {{tag}} slew_b = $&slew_b
echo probearc {{tag}} level_start = $&level_start
echo probearc {{tag}} level_settled = $&level_settled
echo probearc {{tag}} echo_slew = $&input_slew
echo probearc {{tag}} echo_load = $&echo_load
echo probearc {{tag}} echo_vdd = $&echo_vdd
{{side_prints}}
destroy all
echo probearc end {{tag}}

echo probearc begin {{tag}}
{{input_alters}}
alterparam rhold = {{held_resistance}}
reset
op
let held_current = i(vhold)
let echo_held_resistance = @rhold[resistance]
echo probearc {{tag}} held_current = $&held_current
echo probearc {{tag}} echo_held_resistance = $&echo_held_resistance
alterparam rhold = {{free_resistance}}
reset
op
let free_level = v({{output}})
let echo_free_resistance = @rhold[resistance]
let echo_vdd = v(vdd)
{{input_echoes}}
echo probearc {{tag}} free_level = $&free_level
echo probearc {{tag}} echo_free_resistance = $&echo_free_resistance
echo probearc {{tag}} echo_vdd = $&echo_vdd
{{input_prints}}
echo probearc end {{tag}}

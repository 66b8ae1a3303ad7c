echo probearc begin {{tag}}
alterparam edge_from = {{from_level}}
alterparam edge_to = {{to_level}}
alterparam edge_delay = {{edge_delay}}
alterparam edge_ramp = {{edge_ramp}}
alterparam load_cap = {{load}}
{{side_alters}}
{{hold_alter}}reset
delete all
{{stop}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran cross_in_mid when v({{related}})={{in_mid}} cross=1
meas tran cross_in_low when v({{related}})={{in_low}} cross=1
meas tran cross_in_high when v({{related}})={{in_high}} cross=1
meas tran cross_out_mid when v({{output}})={{out_mid}} cross=1
meas tran cross_out_low when v({{output}})={{out_low}} cross=1
meas tran cross_out_high when v({{output}})={{out_high}} cross=1
let input_span = abs(cross_in_high - cross_in_low)
let delay_span = cross_out_mid - cross_in_mid
let output_span = cross_out_high - cross_out_low
let input_start = v({{related}})[0]
let output_start = v({{output}})[0]
let supply_start = v(vdd)[0]
let load_value = @creplay[capacitance]
{{side_lets}}
echo probearc {{tag}} delay = $&delay_span
echo probearc {{tag}} span = $&output_span
echo probearc {{tag}} output_start = $&output_start
echo probearc {{tag}} echo_slew = $&input_span
echo probearc {{tag}} echo_load = $&load_value
echo probearc {{tag}} echo_vdd = $&supply_start
echo probearc {{tag}} echo_input_start = $&input_start
{{side_prints}}
destroy all
delete all
echo probearc drain {{tag}}
tran 1e-12 2e-12 0 1e-12
destroy all
echo probearc end {{tag}}

echo probearc begin {{tag}}
alter VDD dc={{vdd}}
tran {{step}} {{stop}} 0 {{step}}
meas tran level_first find v({{output}}) at={{rise_start}}
meas tran level_second find v({{output}}) at={{fall_start}}
meas tran level_third find v({{output}}) at={{last}}
let echo_vdd = v(vdd)[0]
echo probearc {{tag}} level_first = $&level_first
echo probearc {{tag}} level_second = $&level_second
echo probearc {{tag}} level_third = $&level_third
echo probearc {{tag}} echo_vdd = $&echo_vdd
destroy all
echo probearc end {{tag}}

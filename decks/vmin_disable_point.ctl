echo probearc begin {{tag}}
alter VDD dc={{vdd}}
op
let echo_vdd = v(vdd)
let enabled = i(VAE)
let held_low = i(VAL)
let held_high = i(VAH)
echo probearc {{tag}} enabled = $&enabled
echo probearc {{tag}} held_low = $&held_low
echo probearc {{tag}} held_high = $&held_high
echo probearc {{tag}} echo_vdd = $&echo_vdd
destroy all
echo probearc end {{tag}}

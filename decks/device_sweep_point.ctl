echo probearc begin {{tag}}
alterparam w = {{w}}
alterparam l = {{l}}
alterparam ng = {{ng}}
alterparam vds = {{vds}}
reset
dc VG 0 {{gate_stop}} {{gate_step}}
let drain = {{sign}} * i(VD)
let source = -1 * {{sign}} * i(VS)
let points = length(drain)
let echo_vds = v(d)[0]
let echo_gate_first = v(g)[0]
let echo_gate_last = v(g)[points - 1]
let echo_points = points
let isoff = source[0]
echo probearc {{tag}} echo_vds = $&echo_vds
echo probearc {{tag}} echo_gate_first = $&echo_gate_first
echo probearc {{tag}} echo_gate_last = $&echo_gate_last
echo probearc {{tag}} echo_points = $&echo_points
echo probearc {{tag}} isoff = $&isoff

let index = 0
while index lt points
  let value = drain[index]
  echo probearc {{tag}} id_$&index = $&value
  let index = index + 1
end
destroy all
echo probearc end {{tag}}

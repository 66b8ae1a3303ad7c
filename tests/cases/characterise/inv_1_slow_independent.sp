* sg13g2_inv_1 both output edges at a fixed fine step, mos_ss, 96.6 ps slew and 1 fF
.lib cornerMOSlv.lib mos_ss
.include {{netlist}}
.temp {{temperature}}
.option num_threads=1

* The inputs follow the edge given by the test from 100 ps, 161 ps per rail-to-rail
* ramp, which is 96.6 ps between 20% and 80% at a derate of 1
.param supply={{supply}}
VDD vdd 0 {supply}
VSS vss 0 0
VUP aup 0 PWL(0 0 {{up_edge}})
VDOWN adown 0 PWL(0 {supply} {{down_edge}})
CFALL yfall 0 1f
CRISE yrise 0 1f
XFALL yfall aup vdd vss sg13g2_inv_1
XRISE yrise adown vdd vss sg13g2_inv_1

.control
set noaskquit
echo probearc begin single
tran 0.5p 1n 0 0.5p
let mid = 0.5 * v(vdd)[0]
let lower = 0.2 * v(vdd)[0]
let upper = 0.8 * v(vdd)[0]
meas tran up_mid when v(aup)=$&mid rise=1
meas tran fall_mid when v(yfall)=$&mid fall=1
meas tran fall_upper when v(yfall)=$&upper fall=1
meas tran fall_lower when v(yfall)=$&lower fall=1
meas tran down_mid when v(adown)=$&mid fall=1
meas tran rise_mid when v(yrise)=$&mid rise=1
meas tran rise_lower when v(yrise)=$&lower rise=1
meas tran rise_upper when v(yrise)=$&upper rise=1
let cell_fall = fall_mid - up_mid
let fall_transition = fall_lower - fall_upper
let cell_rise = rise_mid - down_mid
let rise_transition = rise_upper - rise_lower
let echo_vdd = v(vdd)[0]
echo probearc single cell_fall = $&cell_fall
echo probearc single fall_transition = $&fall_transition
echo probearc single cell_rise = $&cell_rise
echo probearc single rise_transition = $&rise_transition
echo probearc single echo_vdd = $&echo_vdd
echo probearc end single
quit
.endc
.end

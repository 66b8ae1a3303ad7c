* sg13g2_inv_1 output levels against VDD at ss and 125 C, 50 to 200 mV in 1 mV steps, both input levels
.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.temp 125
.option num_threads=1

VDD vdd 0 0.2
VSS vss 0 0
BLOW alow 0 V = 0
BHIGH ahigh 0 V = v(vdd)
XHIGHOUT yhigh alow vdd vss sg13g2_inv_1
XLOWOUT ylow ahigh vdd vss sg13g2_inv_1

.control
set noaskquit
echo probearc begin sweep
dc VDD 0.05 0.2 0.001
let supply = v(vdd)
let high = v(yhigh)
let low = v(ylow)
let count = length(supply)
echo probearc sweep echo_points = $&count
let index = 0
while index lt count
  let s = supply[index]
  let h = high[index]
  let l = low[index]
  echo probearc sweep vdd_$&index = $&s
  echo probearc sweep high_$&index = $&h
  echo probearc sweep low_$&index = $&l
  let index = index + 1
end
echo probearc end sweep
quit
.endc
.end

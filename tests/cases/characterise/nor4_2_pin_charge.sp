* nor4_2 pin A with B, C and D low and Y loaded with 1 fF, written apart from
* decks/capacitance.sp: each edge has a source of its own, and the crossing of
* the delay threshold is found with `when` on the pin, not computed from the
* ramp. Charge over swing to the 50% crossing, and over the whole settled edge.
* The falling pin first rises and rests 3 ns, as a pin does between edges: the
* nodes inside the pFET stack keep the charge of that rise for longer than the
* transient, so a fall from the DC operating point draws about 2% more.
* A second part drives four such pins from inv_1, and the same inv_1 drives
* a capacitor of four times the capacitance under test of that edge
* ({{load_fall}} F falling, {{load_rise}} F rising), to show the delay that
* the capacitance stands for.
.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25
.option num_threads=1

.param supply=1.2
VDD vdd 0 {supply}
VSS vss 0 0
* The pins follow the driver waveform at 161 ps per rail-to-rail ramp, which
* is 96.6 ps between 20% and 80%, from 100 ps and, falling, from 3.6 ns
VUP aup 0 PWL(0 0 {{up_edge}})
VDOWN adown 0 PWL(0 0 {{up_edge}} {{down_edge}})
CUP yup 0 1f
CDOWN ydown 0 1f
XUP yup aup vss vss vss vdd vss sg13g2_nor4_2
XDOWN ydown adown vss vss vss vdd vss sg13g2_nor4_2

* inv_1 into four A pins, and inv_1 into the capacitor, for each edge of the pins
VDRIVEUP driveup 0 PWL(0 0 100p 0 261p {supply})
XDRIVER1 pinsfall driveup vdd vss sg13g2_inv_1
XDRIVER2 capfall driveup vdd vss sg13g2_inv_1
XL1 y1 pinsfall vss vss vss vdd vss sg13g2_nor4_2
XL2 y2 pinsfall vss vss vss vdd vss sg13g2_nor4_2
XL3 y3 pinsfall vss vss vss vdd vss sg13g2_nor4_2
XL4 y4 pinsfall vss vss vss vdd vss sg13g2_nor4_2
CLFALL capfall 0 {{load_fall}}
VDRIVEDOWN drivedown 0 PWL(0 {supply} 100p {supply} 261p 0)
XDRIVER3 pinsrise drivedown vdd vss sg13g2_inv_1
XDRIVER4 caprise drivedown vdd vss sg13g2_inv_1
XL5 y5 pinsrise vss vss vss vdd vss sg13g2_nor4_2
XL6 y6 pinsrise vss vss vss vdd vss sg13g2_nor4_2
XL7 y7 pinsrise vss vss vss vdd vss sg13g2_nor4_2
XL8 y8 pinsrise vss vss vss vdd vss sg13g2_nor4_2
CLRISE caprise 0 {{load_rise}}

.control
set noaskquit
echo probearc begin charge
tran 0.2p 7n 0 0.2p
meas tran up_mid when v(aup)=0.6 rise=1
meas tran down_mid when v(adown)=0.6 fall=1
meas tran q_up_mid integ i(VUP) from=0 to=up_mid
meas tran q_up integ i(VUP) from=0 to=3.5n
meas tran q_down_mid integ i(VDOWN) from=3.5n to=down_mid
meas tran q_down integ i(VDOWN) from=3.5n to=7n
meas tran driveup_mid when v(driveup)=0.6 rise=1
meas tran pinsfall_mid when v(pinsfall)=0.6 fall=1
meas tran capfall_mid when v(capfall)=0.6 fall=1
meas tran drivedown_mid when v(drivedown)=0.6 fall=1
meas tran pinsrise_mid when v(pinsrise)=0.6 rise=1
meas tran caprise_mid when v(caprise)=0.6 rise=1
let rise_to_threshold = -q_up_mid / 0.6
let rise_swing = -q_up / 1.2
let fall_to_threshold = q_down_mid / 0.6
let fall_swing = q_down / 1.2
let pins_fall_delay = pinsfall_mid - driveup_mid
let cap_fall_delay = capfall_mid - driveup_mid
let pins_rise_delay = pinsrise_mid - drivedown_mid
let cap_rise_delay = caprise_mid - drivedown_mid
echo probearc charge rise_to_threshold = $&rise_to_threshold
echo probearc charge rise_swing = $&rise_swing
echo probearc charge fall_to_threshold = $&fall_to_threshold
echo probearc charge fall_swing = $&fall_swing
echo probearc charge pins_fall_delay = $&pins_fall_delay
echo probearc charge cap_fall_delay = $&cap_fall_delay
echo probearc charge pins_rise_delay = $&pins_rise_delay
echo probearc charge cap_rise_delay = $&cap_rise_delay
echo probearc end charge
quit
.endc
.end

* ebufn_2 TE_B rising to Z at tt, 25 C, 0.0966 ns slew, pins held by 1 nF precharged to 0.6 V
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option num_threads=1

* 0.0966 ns between 20% and 80% is a 161 ps ramp from rail to rail
VPOWER vdd 0 1.2
VTE te_b 0 PWL(0 0 200p 0 361p 1.2)
VLOW a_low 0 0
VHIGH a_high 0 1.2

* A=0 drives Z low (0 to Z), A=1 drives it high (1 to Z)
CLOW held_low 0 1n
CHIGH held_high 0 1n
VMETER_LOW held_low z_low 0
VMETER_HIGH held_high z_high 0
XLOW z_low a_low te_b vdd 0 sg13g2_ebufn_2
XHIGH z_high a_high te_b vdd 0 sg13g2_ebufn_2
.ic v(held_low)=0.6 v(held_high)=0.6

.control
set noaskquit
echo probearc begin hand
tran 0.2p 1.2n 0 0.2p
meas tran on_low find i(vmeter_low) at=150p
meas tran on_high find i(vmeter_high) at=150p
let tenth_low = 0.1 * on_low
let tenth_high = 0.1 * on_high
meas tran te_half when v(te_b)=0.6 rise=1
meas tran off_low when i(vmeter_low)=tenth_low fall=1
meas tran off_high when i(vmeter_high)=tenth_high rise=1
let delay_0z = off_low - te_half
let delay_1z = off_high - te_half
echo probearc hand delay_0z = $&delay_0z
echo probearc hand delay_1z = $&delay_1z
echo probearc hand current_0z = $&on_low
echo probearc hand current_1z = $&on_high
echo probearc end hand
quit
.endc
.end

# Vmin cases

| file | use |
|---|---|
| inv_1_sweep.sp | a deck written by hand that sweeps VDD from 50 to 200 mV in 1 mV steps over two sg13g2_inv_1, one input tied low and one tied high, for the comparison with the bisection in tests/vmin_sweep_test.cpp |
| inv_1_sweep_ss_125C.sp | the same sweep under mos_ss at 125 C, for the bisection at ss_125C, the Vmin condition of slow_1p08V_125C |
| two_outputs.spice | a cell with two outputs (Y = !A, X = A) and its Y stage alone, for tests/vmin_outputs_test.cpp: the readings of one output must never stand for the other's |

* Filler cells only, which tell neither format

.subckt fill_1 VDD VSS
.ends

.subckt fill_2 VDD VSS
.ends

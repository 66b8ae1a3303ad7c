* Behavioural tri-state outputs whose pin current falls linearly with TE_B to a floor share
* Each draws 0.5 mA at a pin held at 0.6 V while TE_B is low.

.subckt disable_floor_11 Z A TE_B VDD VSS
BPULL Z VSS I = 0.5m * V(Z, VSS) / 0.6 * (0.11 + 0.89 * (1 - max(0, min(1, V(TE_B, VSS) / V(VDD, VSS)))))
.ends

.subckt disable_floor_09 Z A TE_B VDD VSS
BPULL Z VSS I = 0.5m * V(Z, VSS) / 0.6 * (0.09 + 0.91 * (1 - max(0, min(1, V(TE_B, VSS) / V(VDD, VSS)))))
.ends

* Pulls the pin high, so the current flows out of the pin
.subckt disable_push_09 Z A TE_B VDD VSS
BPUSH VDD Z I = 0.5m * V(VDD, Z) / 0.6 * (0.09 + 0.91 * (1 - max(0, min(1, V(TE_B, VSS) / V(VDD, VSS)))))
.ends

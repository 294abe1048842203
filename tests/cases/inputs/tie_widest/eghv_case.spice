* eghv_case: a tie cell of 82 sites, the widest cell that fits between two taps
.subckt eghv_case VDD VSS
*.PININFO VDD:B VSS:B
.ends eghv_case

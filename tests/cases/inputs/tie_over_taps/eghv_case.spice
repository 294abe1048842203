* eghv_case: a tie cell of 83 sites does not fit between two taps
.subckt eghv_case VDD VSS
*.PININFO VDD:B VSS:B
.ends eghv_case

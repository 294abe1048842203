* eghv_tap: well and substrate ties
.subckt eghv_tap VDD VSS
*.PININFO VDD:B VSS:B
.ends eghv_tap

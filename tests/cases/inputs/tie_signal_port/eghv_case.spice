* eghv_case: a cell without devices with the signal port A
.subckt eghv_case VDD VSS A
*.PININFO VDD:B VSS:B A:I
.ends eghv_case

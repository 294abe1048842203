* eghv_case: the tap cell's recipe gives sites = 2, as the rule table's tap.sites does
.subckt eghv_case VDD VSS
*.PININFO VDD:B VSS:B
.ends eghv_case

* eghv_case: the tap cell's recipe gives sites = 1, the rule table's tap.sites is 2
.subckt eghv_case VDD VSS
*.PININFO VDD:B VSS:B
.ends eghv_case

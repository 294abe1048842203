* eghv_case: the tap cell's recipe gives sites = 83, the rule table's tap.sites is 1
.subckt eghv_case VDD VSS
*.PININFO VDD:B VSS:B
.ends eghv_case

* probe_nand leakage
* header
.include probe_nand.spice
X1 a b y vdd 0 probe_nand
Vvdd vdd 0 {vdd}
VA a 0 {vdd}
VB b 0 0
.control
op
let leakage = -i(vvdd)
print leakage
.endc
.end

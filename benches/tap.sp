* eghv_tap: DC current and capacitance between the rails
Xtap vdd 0 eghv_tap
Vdd vdd 0 dc {vdd} ac 1

.control
op
let current = abs(i(vdd)) * 1e12
echo "rail_current_pa = $&current"
ac lin 1 1meg 1meg
let capacitance = abs(imag(i(vdd))) / (2 * pi * 1e6) * 1e15
echo "rail_capacitance_ff = $&capacitance"
.endc
.end

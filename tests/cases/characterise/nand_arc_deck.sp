* probe_nand A to Y
* header
.include probe_nand.spice
X1 a b y vdd 0 probe_nand
Vvdd vdd 0 {vdd}
VB b 0 {vdd}
VA a 0 pwl(0 0 0.2n 0 0.6166666666666667n {vdd} 6.449999999999999n {vdd} 6.866666666666666n 0)
Cload y 0 0.05p
.tran 0.01n 12.7500n
.meas tran delay1 trig v(a) val=1.5 rise=1 targ v(y) val=1.5 fall=1
.meas tran slew1 trig v(y) val=2.4000000000000004 fall=1 targ v(y) val=0.6000000000000001 fall=1
.meas tran supply1 integ i(vvdd) from=0.2n to=6.449999999999999n
.meas tran input1 integ i(va) from=0.2n to=6.449999999999999n
.meas tran final1 find v(y) at=6.449999999999999n
.meas tran delay2 trig v(a) val=1.5 fall=1 targ v(y) val=1.5 rise=1
.meas tran slew2 trig v(y) val=0.6000000000000001 rise=1 targ v(y) val=2.4000000000000004 rise=1
.meas tran supply2 integ i(vvdd) from=6.449999999999999n to=12.7n
.meas tran input2 integ i(va) from=6.449999999999999n to=12.7n
.meas tran final2 find v(y) at=12.7n
.end

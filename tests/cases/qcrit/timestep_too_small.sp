* a behavioural source that switches itself off as soon as it turns on, so the transient never converges
V1 a 0 PWL(0 0 1n 0 1.1n 5)
R1 a b 1k
C1 b 0 1f
B1 c 0 V = v(b) > 2 ? (v(c) > 2 ? 0 : 5) : 0
R2 c 0 1k
.tran 1p 3n 0 1p
.meas tran before_s0 find v(b) at=0.5n
.meas tran after_s0 find v(b) at=2.5n
.end

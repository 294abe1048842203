# no pair listed for the latch
says = "hardening.pairs lists no pair for eghv_dlhq_1"

[template]
'eghv_dlhq_1 = [["X1", "X3"], ["X2", "X4"]]' = ''

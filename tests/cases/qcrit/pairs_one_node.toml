# a pair of one node
says = "hardening.pairs.eghv_dlhq_1: expected a list of [net, net] pairs of two nets"

[template]
'eghv_dlhq_1 = [["X1", "X3"], ["X2", "X4"]]' = 'eghv_dlhq_1 = [["X1", "X3"], ["X2"]]'

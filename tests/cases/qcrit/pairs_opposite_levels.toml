# X1 and X2 always hold opposite levels
says = "the pair X1 and X2 holds 1 and 0 with 0 stored"

[template]
'eghv_dlhq_1 = [["X1", "X3"], ["X2", "X4"]]' = 'eghv_dlhq_1 = [["X1", "X2"]]'

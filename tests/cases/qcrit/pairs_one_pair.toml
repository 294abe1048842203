# only X2 and X4, so X1 and X3 are not struck together
strikes = [["X2", "X4"]]

[template]
'eghv_dlhq_1 = [["X1", "X3"], ["X2", "X4"]]' = 'eghv_dlhq_1 = [["X2", "X4"]]'

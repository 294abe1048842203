# a clock node in a pair
says = "GN1 of the pair X1 and GN1 is not one of the storage nodes X1 X2 X3 X4"

[template]
'eghv_dlhq_1 = [["X1", "X3"], ["X2", "X4"]]' = 'eghv_dlhq_1 = [["X1", "GN1"]]'

# the list is not closed
says = "garbled TOML"

[template]
'eghv_dlhq_1 = [["X1", "X3"], ["X2", "X4"]]' = 'eghv_dlhq_1 = [["X1", "X3"], ["X2", "X4"]'

# says: nothing, it is read
[library]
cells = ["eghv_tap", "eghv_inv_1"]

# says: library.cells: eghv_tap is listed twice
[library]
cells = ["eghv_tap", "eghv_inv_1", "eghv_tap"]

# says: library.cells: 'eghv inv_1' is no cell name
[library]
cells = ["eghv inv_1", "eghv_tap"]

# says: library.cells: must be a non-empty list of cell names
[library]
cells = ["eghv_inv_1", 2]

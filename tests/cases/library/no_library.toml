# says: library.cells: no cell list
[[corner]]
name = "tt"
lib = ["lib/eghv_tt.lib"]

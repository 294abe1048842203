# says: library.cells: no cell list
[library]
layout = "build/gds/{cell}.gds"

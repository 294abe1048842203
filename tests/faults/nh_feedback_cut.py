# Deliberate test bug: removes the contact that joins NH to the gate of the parallel pull-up XMP10 in the built
# GDS of eghv_lsup_adapt_1, so that the adaptive pull-up loses its feedback. signoff's lvs must fail on it.
# Run from the root of a copy of the project, after make cells.
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))

import gdstk

from errorguard import layers, template as rules
from errorguard.place import place_row, read_recipe
from errorguard.schematic import read as read_schematic

CELL, DEVICE = "eghv_lsup_adapt_1", "XMP10"
GDS = Path("build/gds") / f"{CELL}.gds"

template = rules.load()
recipe = read_recipe(Path("cells") / f"{CELL}.py")
schematic = read_schematic(Path("cells") / f"{CELL}.spice")
fingers = place_row(schematic, recipe.pmos, "pmos", recipe.path)
gates = [finger.gate_column for finger in fingers if finger.device == DEVICE]
if len(gates) != 1:
    sys.exit(f"nh_feedback_cut: {DEVICE} has {len(gates)} gates in {CELL}, expected one")
x, y = template.x(gates[0]), template.y(template.raw["channel"]["top"])

library = gdstk.read_gds(str(GDS))
cell = next(item for item in library.cells if item.name == CELL)
hits = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layers.Cont
        and polygon.contain((x, y))]
if len(hits) != 1:
    sys.exit(f"nh_feedback_cut: {len(hits)} contacts at ({x}, {y}) in {GDS}, expected one")
cell.remove(hits[0])
library.write_gds(str(GDS))
print(f"nh_feedback_cut: removed the gate contact of {DEVICE} at ({x}, {y}) um from {GDS}")

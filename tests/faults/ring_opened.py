# Deliberate test bug: cuts a gap through the ring column between the first two NMOS groups of eghv_dlhq_1 in its
# built GDS, so that both groups lie in one ptap loop. make hardening must print "ring open".
# Run from the root of a copy of the project, after make cells.
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))

import gdstk

from errorguard import cell as cells, layers, template as rules

CELL = "eghv_dlhq_1"
GDS = Path("build/gds") / f"{CELL}.gds"

template = rules.load()
drawing = cells.build(CELL, template)
ring = template.raw["ring"]["width"]
columns = sorted((shape for shape in drawing.on(layers.Activ) if shape.y0 == 0 and shape.y1 == template.ptap_row
                  and abs(shape.x1 - shape.x0 - ring) < 1e-6), key=lambda shape: shape.x0)
if not columns:
    sys.exit(f"ring_opened: no NMOS ring column in {CELL}")
column = columns[0]

# the gap goes midway along the longest stretch of the column without a contact
edge = template.rule("Cnt.a") / 2 + template.rule("Cnt.c")
stops = sorted([column.y0, column.y1] + [y for shape in drawing.on(layers.Cont) if column.x0 < shape.centre[0] < column.x1
                                        for y in (shape.y0 - template.rule("Cnt.c"), shape.y1 + template.rule("Cnt.c"))])
low, high = max(zip(stops[::2], stops[1::2]), key=lambda stretch: stretch[1] - stretch[0])
gap = template.rule("Act.b")
middle = round((low + high) / 2, 3)
cut = gdstk.rectangle((column.x0 - 0.01, middle - gap / 2), (column.x1 + 0.01, middle + gap / 2))

library = gdstk.read_gds(str(GDS))
cell = next(item for item in library.cells if item.name == CELL)
activ = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layers.Activ]
kept = gdstk.boolean(activ, cut, "not", layer=layers.Activ[0], datatype=layers.Activ[1])
removed = sum(polygon.area() for polygon in activ) - sum(polygon.area() for polygon in kept)
if abs(removed - ring * gap) > 1e-6:
    sys.exit(f"ring_opened: the cut took {removed:.4f} um2 of Activ, expected {ring * gap:.4f}")
cell.remove(*activ)
cell.add(*kept)
library.write_gds(str(GDS))
print(f"ring_opened: cut a {gap} um gap through the ring column at x {column.centre[0]:.2f} um, y {middle - gap / 2:.3f} "
      f"to {middle + gap / 2:.3f} um, in {GDS}")

# Deliberate test bug: adds an n+ diffusion on X3 to the built GDS of eghv_dlhq_1, in the middle NMOS group's ring
# and contacted to X3's trunk, with its corner 1.996 um across and 1.497 um up from the corner of X1's nearest NMOS
# drain, so 2.495 um from it, 0.005 um under hardening.pair_distance. make hardening must print "pair distance".
# Run from the root of a copy of the project, after make cells.
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))

import gdstk

from errorguard import cell as cells, layers, template as rules

CELL, NEAR, ADDED = "eghv_dlhq_1", "X1", "X3"
GDS = Path("build/gds") / f"{CELL}.gds"

# A 3-4-5 triangle of 0.499 um gives 2.495 um exactly on the 1 nm database grid.
ACROSS, UP = 1.996, 1.497
SIDE = 0.30

template = rules.load()
limit = template.raw["hardening"]["pair_distance"]
drawing = cells.build(CELL, template)
drains = [shape for shape in drawing.diffusions if shape.net == NEAR and shape.y1 <= template.ptap_row]
nearest = max(drains, key=lambda shape: (shape.x1, shape.y1))
x0, y0 = round(nearest.x1 + ACROSS, 3), round(nearest.y1 + UP, 3)
piece = (x0, y0, round(x0 + SIDE, 3), round(y0 + SIDE, 3))
centre = ((piece[0] + piece[2]) / 2, (piece[1] + piece[3]) / 2)
trunks = [shape for shape in drawing.on(layers.Metal1) if shape.net == ADDED and shape.x0 < centre[0] < shape.x1
          and shape.y1 < centre[1] and shape.x1 - shape.x0 > shape.y1 - shape.y0]
if not trunks:
    sys.exit(f"pair_distance: no Metal1 trunk of {ADDED} under x {centre[0]:.3f} um in {CELL}")
trunk = max(trunks, key=lambda shape: shape.y1)
half = template.rule("Cnt.a") / 2 + template.rule("M1.c1")
strap = (centre[0] - half, trunk.y0, centre[0] + half, centre[1] + half)


def distance(first, second):
    """Edge to edge in nm, exact for these grid points."""
    across = max(round((first[0] - second[2]) * 1000), round((second[0] - first[2]) * 1000), 0)
    up = max(round((first[1] - second[3]) * 1000), round((second[1] - first[3]) * 1000), 0)
    return (across * across + up * up) ** 0.5


def clear(box, shapes, space):
    return all(distance(box, (shape.x0, shape.y0, shape.x1, shape.y1)) >= space * 1000 for shape in shapes)


# The piece keeps Act.b from other Activ, poly and implants. Its strap comes within M1.b of X1's trunk above it,
# which the kit's DRC would flag, but touches no other net, so only the pair's distance changes.
others = [shape for shape in drawing.shapes if shape.layer in (layers.Activ, layers.GatPoly, layers.pSD, layers.NWell)]
metal = [shape for shape in drawing.on(layers.Metal1) if shape.net != ADDED]
if not clear(piece, others, template.rule("Act.b")) or not clear(strap, metal, 0.005):
    sys.exit(f"pair_distance: the {ADDED} piece at ({x0}, {y0}) um would touch other shapes of {CELL}")
least = min(distance(piece, (shape.x0, shape.y0, shape.x1, shape.y1)) for shape in drains)
if round(least) != round((limit - 0.005) * 1000):
    sys.exit(f"pair_distance: the {ADDED} piece lies {least / 1000:.4f} um from {NEAR}, not {limit - 0.005:.3f} um")

library = gdstk.read_gds(str(GDS))
cell = next(item for item in library.cells if item.name == CELL)
cell.add(gdstk.rectangle(piece[:2], piece[2:], *layers.Activ))
cell.add(gdstk.rectangle((centre[0] - template.rule("Cnt.a") / 2, centre[1] - template.rule("Cnt.a") / 2),
                         (centre[0] + template.rule("Cnt.a") / 2, centre[1] + template.rule("Cnt.a") / 2), *layers.Cont))
cell.add(gdstk.rectangle(strap[:2], strap[2:], *layers.Metal1))
library.write_gds(str(GDS))
print(f"pair_distance: added an {ADDED} diffusion at ({x0}, {y0}) um, {least / 1000:.3f} um from the {NEAR} drain "
      f"at ({nearest.x1}, {nearest.y1}) um, in {GDS}")

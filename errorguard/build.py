"""Build the GDS and LEF views of the row cells: python -m errorguard.build [CELL ...]."""

import argparse
import sys
from pathlib import Path

from errorguard import cell, template as rules
from errorguard.route import Unrouted
from errorguard.schematic import read as read_schematic
from errorguard.views import gds, lef, write

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("eghv_inv_1", "eghv_tap")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--out", default=ROOT / "build", type=Path)
    parser.add_argument("--rules", default=rules.DEFAULT, type=Path)
    args = parser.parse_args(argv)

    template = rules.load(args.rules)
    write(lef.site(template), args.out / "lef" / "eghv_site.lef")
    failed = False
    for name in args.cells:
        try:
            drawing = cell.build(name, template)
        except Unrouted as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed = True
            continue
        schematic = read_schematic(cell.CELLS / f"{name}.spice")
        gds.write(drawing, args.out / "gds" / f"{name}.gds")
        tap = name == template.raw["tap"]["cell"]
        write(lef.macro(drawing, template, schematic, tap), args.out / "lef" / f"{name}.lef")
        print(f"{name}: {drawing.width:.2f} x {drawing.height:.2f} um, {drawing.width * drawing.height:.2f} um2")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

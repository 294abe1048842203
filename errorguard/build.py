"""Build the GDS and LEF views of the row cells: python -m errorguard.build [CELL ...]."""

import argparse
import sys
from pathlib import Path

from errorguard import cell, template as rules
from errorguard.errors import InputError, shown
from errorguard.route import Unrouted
from errorguard.views import gds, lef, write

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("eghv_inv_1", "eghv_tap", "eghv_lsup_adapt_1", "eghv_dlhq_1", "eghv_lgcp_1")


def views(out, name):
    """Files under out that a build of cell name made, directly or through the later steps.

    They are removed before the cell is drawn, so that a cell that is refused leaves none of them looking current.
    The Liberty holds every cell and goes too when any cell fails.
    """
    return [out / "gds" / f"{name}.gds", out / "lef" / f"{name}.lef", out / "verilog" / f"{name}.v",
            out / "extracted" / f"{name}.spice"]


def _remove(paths):
    for path in paths:
        path.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--out", default=ROOT / "build", type=Path)
    parser.add_argument("--rules", default=rules.DEFAULT, type=Path)
    parser.add_argument("--folder", default=cell.CELLS, type=Path, help="folder of the schematics and recipes")
    args = parser.parse_args(argv)
    libraries = sorted((args.out / "lib").glob("eghv_*.lib"))

    try:
        template = rules.load(args.rules)
        cell.check_references(template, args.folder)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        _remove([args.out / "lef" / "eghv_site.lef", *libraries]
                + [path for name in args.cells for path in views(args.out, name)])
        return 1
    write(lef.site(template), args.out / "lef" / "eghv_site.lef")

    failed = []
    for name in args.cells:
        _remove(views(args.out, name))
        try:
            drawing = cell.build(name, template, args.folder)
        except InputError as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        except Unrouted as error:
            print(f"{name}: {error}, placed by {shown(args.folder / (name + '.py'))} in the channel of "
                  f"{shown(args.rules)}", file=sys.stderr)
            failed.append(name)
            continue
        schematic = cell.read_schematic(args.folder / f"{name}.spice")
        gds.write(drawing, args.out / "gds" / f"{name}.gds")
        tap = name == template.raw["tap"]["cell"]
        write(lef.macro(drawing, template, schematic, tap), args.out / "lef" / f"{name}.lef")
        print(f"{name}: {drawing.width:.2f} x {drawing.height:.2f} um, {drawing.width * drawing.height:.2f} um2")
    if failed:
        _remove(libraries)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Sizing runs of eghv_lsup_adapt_1 on its schematic: python doc/shifter_sizing.py [--runs DIR]

Each variant sets the widths of some devices of cells/eghv_lsup_adapt_1.spice and runs the lsup_adapt bench on it at
every corner. The last table draws the first and the final sizing with the generator, extracts both with signoff
extract in a scratch copy of the project, and runs the bench on the extracted netlists. The tables in
doc/shifters.rst are this script's output.
"""

import argparse
import contextlib
import io
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from errorguard import build  # noqa: E402
from errorguard.benches import lsup  # noqa: E402
from errorguard.characterise import ngspice  # noqa: E402

SCHEMATIC = ngspice.ROOT / "cells" / "eghv_lsup_adapt_1.spice"

# the sizing before the layout, from which each step moves one group of devices
START = {"XMN2": (3.60, 3), "XMN3": (3.60, 3), "XMP2": (0.70, 1), "XMP3": (0.70, 1), "XMP4": (0.70, 1),
         "XMP5": (0.70, 1), "XMP10": (0.70, 1), "XMP11": (0.70, 1), "XMN8": (1.00, 1), "XMP8": (1.00, 1)}
STEPS = [
    ("pull-downs XMN2 and XMN3", [(f"w={w:.2f} ng={n}", {"XMN2": (w, n), "XMN3": (w, n)})
                                  for w, n in ((1.20, 1), (2.40, 2), (3.60, 3))]),
    ("current limiters and cross-coupled pull-ups XMP2 to XMP5",
     [(f"w={w:.2f}", {name: (w, 1) for name in ("XMP2", "XMP3", "XMP4", "XMP5")}) for w in (0.50, 0.70, 1.00)]),
    ("output inverter XMN8 and XMP8", [(f"w={n:.2f} and {p:.2f}", {"XMN8": (n, 1), "XMP8": (p, 1)})
                                       for n, p in ((1.00, 1.00), (1.27, 0.70))]),
]
FINAL = {"XMP2": (1.00, 1), "XMP3": (1.00, 1), "XMP4": (1.00, 1), "XMP5": (1.00, 1), "XMN8": (1.27, 1),
         "XMP8": (0.70, 1)}


def extracted(text, folder):
    """The variant's layout, extracted as signoff extracts the library's cells."""
    project = folder / "project"
    shutil.rmtree(project, ignore_errors=True)
    for name in ("cells", "signoff", "lef", "lib", "verilog"):
        shutil.copytree(ngspice.ROOT / name, project / name)
    (project / "cells" / SCHEMATIC.name).write_text(text)
    with contextlib.redirect_stdout(io.StringIO()):
        code = build.main([lsup.ADAPT.name, "--out", str(project / "build"), "--folder", str(project / "cells")])
    if code != 0:
        raise SystemExit("shifter_sizing: the variant does not build")
    shutil.copy(project / "build" / "lef" / f"{lsup.ADAPT.name}.lef", project / "lef")
    done = subprocess.run(["signoff", "extract", "signoff/hvrows.toml", lsup.ADAPT.name], cwd=project,
                          capture_output=True, text=True)
    netlist = project / "build" / "extracted" / SCHEMATIC.name
    if done.returncode != 0 or not netlist.is_file():
        raise SystemExit(f"shifter_sizing: signoff extract failed in {project}: {done.stdout}{done.stderr}")
    return netlist


def variant(text, sizes):
    for name, (width, fingers) in sizes.items():
        pattern = re.compile(rf"^({name}\s.*?\sw=)\S+(\s.*?\sng=)\d+", re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(rf"\g<1>{width:.2f}u\g<2>{fingers}", text)
        if count != 1:
            raise SystemExit(f"shifter_sizing: {name} is not once in {SCHEMATIC}")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ngspice.ROOT / "build" / "sizing")
    args = parser.parse_args()
    text = SCHEMATIC.read_text()
    corners = ngspice.corners()
    if variant(text, {**START, **FINAL}) != text:
        raise SystemExit(f"shifter_sizing: the final sizes here differ from {SCHEMATIC}")

    layout = ("first and final sizing, extracted from their layouts",
              [("first", START), ("final", {**START, **FINAL})])
    for title, changes in STEPS + [layout]:
        print(title)
        print()
        rows = []
        for number, (label, change) in enumerate(changes):
            sizes = {**START, **change}
            folder = args.runs / re.sub(r"\W+", "_", title)[:24] / str(number)
            folder.mkdir(parents=True, exist_ok=True)
            if (title, changes) == layout:
                netlist = extracted(variant(text, sizes), folder)
            else:
                netlist = folder / "eghv_lsup_adapt_1.spice"
                netlist.write_text(variant(text, sizes))
            figures = []
            for corner in corners:
                header = folder / f"{corner.name}.header.spice"
                header.write_text(ngspice.header(corner))
                setup = lsup.Setup(header, netlist, folder / corner.name, corner.vdd, float(corner.params["vddl"]))
                outcome = lsup.measure(lsup.ADAPT, setup)
                result = outcome.figures
                lowest = f"{result['lowest_vddl_v']:.3f}" + (" (bound)" if outcome.note else "")
                figures += [f"{result['delay_rise_ns']:.2f}", f"{result['delay_fall_ns']:.2f}", lowest]
            rows.append([label] + figures)
        header = ["size (um)"] + [f"{corner.name} {what}" for corner in corners
                                              for what in ("rise ns", "fall ns", "lowest VDDL V")]
        widths = [max(len(row[at]) for row in [header] + rows) for at in range(len(header))]
        rule = "  ".join("=" * width for width in widths)
        print(rule)
        print("  ".join(value.ljust(width) for value, width in zip(header, widths)).rstrip())
        print(rule)
        for row in rows:
            print("  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip())
        print(rule)
        print()


if __name__ == "__main__":
    main()

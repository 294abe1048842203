"""Output stage sizing runs of eghv_lgcp_1 on its schematic: python doc/lgcp_sizing.py [--runs DIR] [--workers N]

Each variant sets the width of one device of cells/eghv_lgcp_1.spice, and the critical charge runner strikes GN and
GCLK wherever GCLK is low, with the extracted eghv_dlhq_1 as the load, at tt and ss. The table in doc/hardening.rst
is this script's output.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from errorguard import qcrit  # noqa: E402
from errorguard.characterise import ngspice  # noqa: E402
from template_tables import table  # noqa: E402

SCHEMATIC = ngspice.ROOT / "cells" / "eghv_lgcp_1.spice"
LOAD = ngspice.ROOT / "build" / "extracted" / "eghv_dlhq_1.spice"
CELL = qcrit.CELLS["eghv_lgcp_1"]
DRAWN = {"XMP8": (4.0, 2), "XMN15": (2.0, 2)}
VARIANTS = [
    ("as drawn", {}),
    ("CLK PMOS XMP8 1 um", {"XMP8": (1.0, 1)}),
    ("CLK PMOS XMP8 2 um", {"XMP8": (2.0, 1)}),
    ("GCLK NMOS XMN15 1 um", {"XMN15": (1.0, 1)}),
]

# GN and GCLK, each in the two phases where GCLK is low
COLUMNS = [("GN, CLK high", "GN", "closed"), ("GN, CLK low", "GN", "open"), ("GCLK, CLK high", "GCLK", "closed"),
           ("GCLK, CLK low", "GCLK", "open")]
CORNERS = ("tt", "ss")


def variant(text, sizes):
    for name, (width, fingers) in sizes.items():
        pattern = re.compile(rf"^({name}\s.*?\sw=)\S+(\s.*?\sng=)\d+", re.MULTILINE)
        text, count = pattern.subn(rf"\g<1>{width:.1f}u\g<2>{fingers}", text)
        if count != 1:
            raise SystemExit(f"lgcp_sizing: {name} is not once in {SCHEMATIC}")
    return text


def charge(figures):
    """The least figure over the load's two bits, marked where it is a bound."""
    least = min(figures, key=lambda figure: figure.fc)
    return {"no upset": f"> {qcrit.HIGH_FC:g}", "upset": f"< {qcrit.LOW_FC:g}"}.get(least.bound, f"{least.fc:.0f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ngspice.ROOT / "build" / "sizing" / "lgcp")
    parser.add_argument("--workers", type=int, default=ngspice.workers())
    args = parser.parse_args()
    text = SCHEMATIC.read_text()
    if variant(text, DRAWN) != text:
        raise SystemExit(f"lgcp_sizing: the drawn sizes here differ from {SCHEMATIC}")
    if not LOAD.is_file():
        raise SystemExit(f"lgcp_sizing: no {LOAD}; make extract writes it")

    rows, runs = [], 0
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        for number, (label, sizes) in enumerate(VARIANTS):
            folder = args.runs / str(number)
            folder.mkdir(parents=True, exist_ok=True)
            netlist = folder / SCHEMATIC.name
            netlist.write_text(variant(text, sizes))
            setups = qcrit.corner_setups(CELL, CORNERS, netlist, folder, LOAD)
            cell = qcrit.find_nodes(CELL, netlist, LOAD)
            state = qcrit.states(cell, setups, ngspice.run, pool)
            jobs = {}
            for corner in CORNERS:
                for scenario in qcrit.scenarios(cell):
                    for strike in qcrit.strikes(cell, {scenario: state[corner, scenario]}, pairs=[]):
                        if strike.kind == "output":
                            jobs[corner, strike] = pool.submit(qcrit.critical, cell, setups[corner], strike,
                                                               state[corner, scenario], ngspice.run)
            found = {key: job.result() for key, job in jobs.items()}
            runs += sum(figure.runs for figure in found.values()) + len(state)
            row = [label]
            for corner in CORNERS:
                for _, node, phase in COLUMNS:
                    row.append(charge([figure for (where, strike), figure in found.items() if where == corner
                                       and strike.nodes == (node,) and strike.phase == phase]))
            rows.append(row)
    print(table(["variant"] + [f"{corner} {title}" for corner in CORNERS for title, _, _ in COLUMNS], rows))
    print(f"lgcp_sizing: {runs} ngspice runs", file=sys.stderr)


if __name__ == "__main__":
    main()

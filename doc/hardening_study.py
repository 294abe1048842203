"""Critical charge of eghv_dlhq_1 on its extracted netlist: python doc/hardening_study.py [--runs DIR]

Every storage and clock node is struck with both stored bits, and every pair of storage nodes that holds the same
level is struck at once, at each corner. The tables in doc/hardening.rst are this script's output, and the runs
and time go to stderr.
"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from errorguard import qcrit  # noqa: E402
from errorguard.characterise import ngspice  # noqa: E402

CELL = qcrit.CELLS["eghv_dlhq_1"]
NETLIST = ngspice.ROOT / "build" / "extracted" / f"{CELL.name}.spice"


def table(header, rows):
    widths = [max(len(row[at]) for row in [header] + rows) for at in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(value.ljust(width) for value, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule, ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ngspice.ROOT / "build" / "qcrit" / "study")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    args = parser.parse_args()
    corners = [corner.name for corner in ngspice.corners()]

    started, before = time.monotonic(), dict(ngspice.counts)
    try:
        latch = qcrit.find_nodes(CELL, args.netlist)
        rows = qcrit.study(latch, qcrit.corner_setups(latch, corners, args.netlist, args.runs))
    except (qcrit.QcritError, ngspice.SimulationError) as error:
        raise SystemExit(f"hardening_study: {error}")
    qcrit.write_table(latch, rows, args.runs / "qcrit.csv")
    found = {(row.corner, row.strike.kind, row.strike.nodes, row.strike.stored): row for row in rows}

    def cell(corner, kind, nodes, stored):
        row = found[corner, kind, nodes, stored]
        return str(row.figure) if row.figure.bound else f"{row.figure.fc:.0f} fC"

    print("single strikes, latch closed and D opposite to the stored bit")
    print()
    singles = [[node, kind, str(stored)] + [cell(corner, kind, (node,), stored) for corner in corners]
               for kind, nodes in (("storage", latch.storage), ("clock", latch.clock)) for node in nodes
               for stored in (0, 1)]
    print(table(["node", "kind", "stored"] + corners, singles))

    print("pairs of storage nodes at the same level, charge split equally, total charge")
    print()
    pairs = sorted({(row.strike.nodes, row.strike.stored) for row in rows if row.strike.kind == "pair"})
    lines = []
    for nodes, stored in pairs:
        levels = {found[key].levels for key in found if key[1:] == ("pair", nodes, stored)}
        line = [" and ".join(nodes), str(stored), " or ".join(str(level[0]) for level in sorted(levels))]
        for corner in corners:
            row = found.get((corner, "pair", nodes, stored))
            line += ["not at one level", ""] if row is None else [cell(corner, "pair", nodes, stored),
                                                                  "yes" if row.sharing else "no"]
        lines.append(line)
    print(table(["pair", "stored", "level"] + [f"{corner} {what}" for corner in corners for what in ("joint", "listed")],
                lines))

    listed = sorted({row.strike.nodes for row in rows if row.sharing})
    print("charge-sharing pairs: " + (", ".join(" and ".join(nodes) for nodes in listed) or "none"))
    simulated, reused = (ngspice.counts[kind] - before[kind] for kind in ("simulated", "reused"))
    print(f"hardening_study: {len(rows)} strikes, {simulated + reused} ngspice runs ({simulated} simulated, {reused} "
          f"reused) on {ngspice.workers()} workers in {time.monotonic() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
